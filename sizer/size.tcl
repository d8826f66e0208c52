#!/usr/bin/env tclsh
#==============================================================================
# size.tcl   channel sizer entry point
#==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set ::sizer_root [file dirname $here]
foreach part {targets spice kit gmid servo pseudo_resistor amplifier aux bias bank} {
    source [file join $here $part.tcl]
}

namespace eval sizer {}

#------------------------------------------------------------------------------
# Output files
#------------------------------------------------------------------------------

proc sizer::sizes_text {sizes} {
    set lines [list \
        "#==============================================================================" \
        "# sizes.tcl   device sizes written by the sizer" \
        "#==============================================================================" ""]
    dict for {name value} $sizes {
        lappend lines [format "%-24s %s" $name $value]
    }
    join $lines \n
}

proc sizer::report_text {targets pr servo_rows} {
    set lines [list \
        "#==============================================================================" \
        "# report.txt   sizer predictions, written by the sizer" \
        "#==============================================================================" "" \
        "# pseudo-resistor candidates at [dict get $pr i_max] A" \
        [format "# %-6s %-6s %-7s %-9s %-10s %s" w_um l_um corner v_v gmid_ratio noise_ratio]]
    foreach row [dict get $pr rows] {
        lassign $row width length corner voltage inversion noise
        lappend lines [format "  %-6s %-6s %-7s %-9.4f %-10.3f %.3f" $width $length $corner $voltage $inversion $noise]
    }
    lassign [dict get $pr best] width length voltage inversion nr_min nr_max
    lappend lines "" "# chosen, worst over corners" \
        [format "pseudo_resistor  w = %s um  l = %s um  |V| = %.4f V  gm/ID ratio = %.3f  noise ratio %.3f to %.3f" \
        $width $length $voltage $inversion $nr_min $nr_max]

    lappend lines "" "# servo at I_DC = [targets::number $targets servo.i_dc] A, n = [targets::number $targets servo.n_slope]" \
        [format "# %-8s %-8s %-12s %-12s %s" corner temp_c f_cl_hz f_z_hz pm_deg]
    foreach row $servo_rows {
        lappend lines [format "  %-8s %-8s %-12.4g %-12.4g %.1f" {*}$row]
    }
    join $lines \n
}

# A0 predictions at the typical and slow corners
proc sizer::amplifier_report {targets sizes} {
    set c_other_min [expr {[targets::number $targets amp.c_stray] + [targets::number $targets servo.cz] \
        + [targets::number $targets amp.c_e_min] + [targets::number $targets amp.c_wiring]}]
    set c_other_max [expr {$c_other_min - [targets::number $targets amp.c_e_min] \
        + [targets::number $targets amp.c_e_max] + [targets::number $targets amp.c_bank]}]
    set lines [list "# TIA amplifier A0, predictions" \
        [format "# %-22s %-12s %-12s %s" figure tt slow unit]]
    set columns {}
    foreach {corner res cap} {tt_27 nom nom ss_85 high low} {
        set model [amplifier::stages $targets $sizes $corner $res $cap]
        set c_in [dict get $model c_in]
        set low  [amplifier::tia_loop $model [expr {$c_other_min + $c_in}]]
        set high [amplifier::tia_loop $model [expr {$c_other_max + $c_in}]]
        lappend columns [list \
            gm_pair_ms      [expr {[dict get $model gm1] * 1e3}] \
            a1              [dict get $model a1] \
            c_in_pf         [expr {$c_in * 1e12}] \
            c_m_pf          [expr {[dict get $model c_m] * 1e12}] \
            gm_fold_ms      [expr {[dict get $model gm2_eff] * 1e3}] \
            gbw_mhz         [expr {[dict get $model gbw] / 1e6}] \
            p1_mhz          [expr {[dict get $model p1] / 1e6}] \
            p_out_mhz       [expr {[dict get $model p_out] / 1e6}] \
            p_mirror_mhz    [expr {[dict get $model p_mirror] / 1e6}] \
            p_fold_mhz      [expr {[dict get $model p_fold] / 1e6}] \
            f_c_cvg_min_mhz [expr {[dict get $low f_c] / 1e6}] \
            pm_cvg_min_deg  [dict get $low pm] \
            f_c_cvg_max_mhz [expr {[dict get $high f_c] / 1e6}] \
            pm_cvg_max_deg  [dict get $high pm] \
            en_100k_nv      [expr {[dict get $model en_100k] * 1e9}] \
            en_500k_nv      [expr {[dict get $model en_500k] * 1e9}]]
    }
    set units {mS - pF pF mS MHz MHz MHz MHz MHz MHz deg MHz deg nV/rtHz nV/rtHz}
    foreach {name typical} [lindex $columns 0] {name slow} [lindex $columns 1] unit $units {
        lappend lines [format "  %-22s %-12.4g %-12.4g %s" $name $typical $slow $unit]
    }
    lappend lines [format "  %-22s %-12.4g %-12s %s" supply_ma [expr {[amplifier::supply $targets $sizes] * 1e3}] - mA]
    lappend lines [format "  %-22s %-12.0f %-12s %s" area_um2 [amplifier::area $sizes] - um2]
    join $lines \n
}

# OA_1 and OA_2 predictions at the typical and slow corners, and the ripple
# that OA_1 leaves on RA over the stimulus band
proc sizer::aux_report {targets sizes} {
    set lines [list "# auxiliary amplifiers OA_1 (aux_amp_oa1) and OA_2 (aux_amp_oa2), predictions" \
        [format "# %-16s %-11s %-11s %-11s %-11s %s" figure oa1_tt oa1_slow oa2_tt oa2_slow unit]]
    set columns {}
    foreach variant {aux1 aux2} {
        foreach {corner res cap} {tt_27 nom nom ss_85 high low} {
            set model [aux::predict $targets $sizes $variant $corner $res $cap]
            lappend columns [list \
                gm_pair_us     [expr {[dict get $model gm1] * 1e6}] \
                c_c_pf         [expr {[dict get $model c_c] * 1e12}] \
                gbw_mhz        [expr {[dict get $model gbw] / 1e6}] \
                p_mirror_mhz   [expr {[dict get $model p_mirror] / 1e6}] \
                p_out_mhz      [expr {[dict get $model p_out] / 1e6}] \
                pm_deg         [dict get $model pm] \
                en_500k_nv     [expr {[dict get $model en_500k] * 1e9}] \
                offset_sigma_mv [expr {[dict get $model offset] * 1e3}] \
                c_in_pf        [expr {[dict get $model c_in] * 1e12}] \
                supply_ua      [expr {[dict get $model supply] * 1e6}]]
        }
    }
    set units {uS pF MHz MHz MHz deg nV/rtHz mV pF uA}
    foreach {name a} [lindex $columns 0] {- b} [lindex $columns 1] {- c} [lindex $columns 2] {- d} [lindex $columns 3] unit $units {
        lappend lines [format "  %-16s %-11.4g %-11.4g %-11.4g %-11.4g %s" $name $a $b $c $d $unit]
    }

    # ripple on RA at R(M_a) = R1/4 and R1/2
    set r1 [targets::positive $targets servo.r1]
    set c_ra [targets::positive $targets servo.c_ra]
    set v_out [targets::positive $targets aux1.v_out]
    set target [targets::positive $targets aux1.ripple]
    lappend lines "" "# ripple on RA, 0.4 V peak on OUT, 100 kHz to 10 MHz, C_RA = $c_ra F from RA to RS" \
        [format "# %-8s %-10s %-12s %-12s %s" corner r_ma_ohm f_u_hz worst_mv at_hz]
    foreach {corner res cap} {tt_27 nom nom ss_85 high low} {
        set model [aux::predict $targets $sizes aux1 $corner $res $cap]
        foreach share {0.25 0.5} {
            lassign [aux::worst_ripple $v_out $r1 [expr {$share * $r1}] $c_ra [dict get $model c_in] [dict get $model gbw] 1e5 1e7] worst where
            if {$worst > $target} {
                error "OA_1 leaves [format %.1f [expr {$worst * 1e3}]] mV on RA at [format %.3g $where] Hz, above the $target V target"
            }
            lappend lines [format "  %-8s %-10.4g %-12.4g %-12.2f %.3g" $corner [expr {$share * $r1}] [dict get $model gbw] [expr {$worst * 1e3}] $where]
        }
    }
    join $lines \n
}

# Bias currents and the supply current of the cells built so far, at tt and
# at ff, 85 C, low res and 1.8 V. The amplifiers' own currents follow their
# reference, and the current they draw through IBIAS is the bias cell's.
proc sizer::channel_supply {targets sizes bias} {
    set scale [expr {[dict get $bias i_a0] / [targets::positive $targets amp.i_ref]}]
    set amplifiers [expr {[amplifier::supply $targets $sizes] - [targets::positive $targets amp.i_ref]}]
    foreach variant {aux1 aux2} {
        set amplifiers [expr {$amplifiers + [dict get [aux::predict $targets $sizes $variant tt_27 nom nom] supply] \
            - [targets::positive $targets aux.i_ref]}]
    }
    expr {$scale * $amplifiers + [dict get $bias idd]}
}

proc sizer::bias_report {targets sizes} {
    set vdd [targets::positive $targets bias.vdd]
    set tt   [dict create name tt process tt vdd $vdd temp 27 res nom cap nom]
    set fast [dict create name fast_1v8 process ff vdd $vdd temp 85 res low cap high]
    set columns [list [bias::predict $targets $sizes $tt] [bias::predict $targets $sizes $fast] \
        [bias::predict $targets $sizes $fast 1]]
    set lines [list "# bias cell and supply, predictions; fast is ff, 85 C, low res, 1.8 V" \
        "# ngspice drops the temperature coefficient of res_xhigh_po, so the last" \
        "# column adds it back as the kit's model card gives it" \
        [format "# %-18s %-10s %-10s %-12s %s" figure tt fast fast_kit_tc unit]]
    foreach {name key scale unit} {
        i_ref_ua      i_ref    1e6 uA
        i_a0_ua       i_a0     1e6 uA
        i_oa1_ua      i_oa1    1e6 uA
        i_oa2_ua      i_oa2    1e6 uA
        i_div_ua      i_div    1e6 uA
        i_pullup_ua   i_pullup 1e6 uA
        i_unit_na     i_unit   1e9 nA
        bias_own_ua   idd_own  1e6 uA
        ma_ratio      ma_ratio 1   -
        t_por_us      t_por    1e6 us
    } {
        set row [list $name]
        foreach column $columns {
            lappend row [expr {[dict get $column $key] * $scale}]
        }
        lappend lines [format "  %-18s %-10.4g %-10.4g %-12.4g %s" {*}$row $unit]
    }
    set row [list channel_supply_ma]
    foreach column $columns {
        lappend row [expr {[channel_supply $targets $sizes $column] * 1e3}]
    }
    lappend lines [format "  %-18s %-10.4g %-10.4g %-12.4g %s" {*}$row mA]
    join $lines \n
}

#------------------------------------------------------------------------------
# Servo figures at each corner temperature
#------------------------------------------------------------------------------

proc sizer::servo_rows {targets corners} {
    foreach name {cz c1 n r1 cf i_dc n_slope} {
        set $name [targets::positive $targets servo.$name]
    }
    set f_cl [servo::f_cl $cz $c1 $n $r1 $cf]
    set pm_min [targets::positive $targets servo.pm_min]
    set rows {}
    dict for {name corner} $corners {
        set temp [dict get $corner temp]
        set f_z [servo::f_z $i_dc $cz $n_slope $temp]
        set pm [servo::pm_est $f_cl $f_z]
        if {$pm < $pm_min} {
            error "servo phase margin estimate at corner $name is [format %.1f $pm] deg, below the $pm_min deg target"
        }
        lappend rows [list $name $temp $f_cl $f_z $pm]
    }
    return $rows
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc sizer::write_all {folder files} {
    set stage [file join $folder .sizer-[pid]]
    file mkdir $stage
    try {
        dict for {name text} $files {
            set handle [open [file join $stage $name] w]
            puts $handle $text
            close $handle
        }
        dict for {name text} $files {
            file rename -force [file join $stage $name] [file join $folder $name]
        }
    } finally {
        file delete -force $stage
    }
}

proc sizer::main {argv} {
    if {[llength $argv] != 4} {
        error "usage: size.tcl TARGETS LIMITS OUTPUT_FOLDER RUN_FOLDER"
    }
    lassign $argv target_file limits_file output run_folder
    if {![file isdirectory $output]} {
        error "output folder $output does not exist"
    }

    set targets [targets::read $target_file]
    set corners [spice::corners $limits_file]
    set servo_rows [servo_rows $targets $corners]

    set pr [pseudo_resistor::size $targets $corners [file join $run_folder pseudo_resistor]]
    lassign [dict get $pr best] width length
    set cz_side [kit::mim_side [targets::positive $targets servo.cz]]

    set sizes [dict create \
        pseudo_resistor.w    [format %.3g $width] \
        pseudo_resistor.l    [format %.3g $length] \
        pseudo_resistor.nf   1 \
        pseudo_resistor.cz_w [format %.2f $cz_side] \
        pseudo_resistor.cz_l [format %.2f $cz_side]]

    set amp [amplifier::size $targets]
    set aux [dict merge [aux::size $targets aux1] [aux::size $targets aux2]]
    set bias [bias::size $targets]
    set bank [bank::size $targets $corners [file join $run_folder bank]]
    set sizes [dict merge $sizes $amp $aux $bias [dict get $bank sizes]]

    write_all $output [dict create \
        sizes.tcl             [sizes_text $sizes] \
        pseudo_resistor.spice [pseudo_resistor::netlist $width $length $cz_side] \
        tia_amp.spice         [amplifier::netlist $amp] \
        aux_amp.spice         [aux::netlist $aux] \
        bias.spice            [bias::netlist $bias] \
        comp_bank.spice       [bank::netlist [dict get $bank sizes]] \
        report.txt            [join [list [report_text $targets $pr $servo_rows] [amplifier_report $targets $amp] \
                                  [aux_report $targets $aux] [bias_report $targets $sizes] [bank::report $bank]] \n\n]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizer::main $argv} message]} {
        puts stderr "size.tcl: $message"
        exit 1
    }
}
