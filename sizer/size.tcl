#!/usr/bin/env tclsh
#==============================================================================
# size.tcl   channel sizer entry point
#==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set ::sizer_root [file dirname $here]
foreach part {targets spice kit gmid compare servo pseudo_resistor amplifier aux bias bank} {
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

proc sizer::report_text {targets pr} {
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
    join $lines \n
}

# A0 predictions at every corner, with IBIAS at the reference as in the
# open-loop bench and the stages' V_DS from an operating point
proc sizer::amplifier_report {targets sizes corners folder} {
    lassign [c_ext_bounds $targets $sizes] c_other_min c_other_max
    set lines [list "# TIA amplifier A0, predictions" \
        [format "# %-22s %-10s %-10s %-10s %-10s %s" figure {*}[dict keys $corners] unit]]
    set columns {}
    dict for {name corner} $corners {
        set model [corner_model $targets $sizes $corner $folder]
        set c_in [dict get $model c_in]
        set low  [amplifier::tia_loop $model [expr {$c_other_min + $c_in}]]
        set high [amplifier::tia_loop $model [expr {$c_other_max + $c_in}]]
        lappend columns [list \
            gm_pair_ms      [expr {[dict get $model gm1] * 1e3}] \
            a1              [dict get $model a1] \
            c_in_pf         [expr {$c_in * 1e12}] \
            c_m_pf          [expr {[dict get $model c_m] * 1e12}] \
            gm_fold_ms      [expr {[dict get $model gm2_eff] * 1e3}] \
            v_sd_source_v   [dict get $model v_sd_source] \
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
    set units {mS - pF pF mS V MHz MHz MHz MHz MHz MHz deg MHz deg nV/rtHz nV/rtHz}
    set index 0
    foreach unit $units {
        set row [list [lindex [lindex $columns 0] [expr {2 * $index}]]]
        foreach column $columns {
            lappend row [lindex $column [expr {2 * $index + 1}]]
        }
        lappend lines [format "  %-22s %-10.4g %-10.4g %-10.4g %-10.4g %s" {*}$row $unit]
        incr index
    }
    lappend lines [format "  %-22s %-10.4g %-10s %-10s %-10s %s" supply_ma [expr {[amplifier::supply $targets $sizes] * 1e3}] - - - mA]
    lappend lines [format "  %-22s %-10.0f %-10s %-10s %-10s %s" area_um2 [amplifier::area $sizes] - - - um2]
    join $lines \n
}

# A0's model at a corner of the specification, IBIAS at the reference
proc sizer::corner_model {targets sizes corner folder} {
    set table_corner [dict get $corner process]_[format %g [dict get $corner temp]]
    amplifier::stages $targets $sizes $table_corner [dict get $corner res] [dict get $corner cap] 1.0 \
        [dict get $corner vdd] [amplifier::voltages $targets $sizes $corner 1.0 $folder]
}

# Predictions against ngspice at every corner: gm, GBW and C_in of A0 and
# gm and GBW of OA_1 and OA_2. The simulated figures come from the open-loop and
# input-capacitance benches, run here on the netlists being written.
proc sizer::prediction_report {targets sizes corners texts folder} {
    file mkdir [file join $folder netlist]
    foreach name {tia_amp aux_amp} {
        set handle [open [file join $folder netlist $name.spice] w]
        puts $handle [dict get $texts $name.spice]
        close $handle
    }
    set tia [file join $folder netlist tia_amp.spice]
    set aux [file join $folder netlist aux_amp.spice]
    set lines [list "# predictions against ngspice at every corner; ngspice runs bench/tia_open.sp," \
        "# bench/tia_cin.sp and bench/aux_open.sp at the corner on these netlists, IBIAS" \
        "# of every amplifier at its 10 uA reference; error is predicted over simulated less 1" \
        [format "# %-8s %-14s %-12s %-12s %s" corner figure predicted ngspice error]]
    dict for {name corner} $corners {
        set run [file join $folder $name]
        set open [spice::values [spice::bench bench/tia_open.sp [list $tia] $corner [file join $run tia_open]] {gm_pair gbw_hz}]
        set cin [spice::values [spice::bench bench/tia_cin.sp [list $tia] $corner [file join $run tia_cin]] c_vg_pf]
        set oas [spice::values [spice::bench bench/aux_open.sp [list $aux] $corner [file join $run aux_open]] \
            {gbw_oa1 gbw_oa2 gm_pair_oa1 gm_pair_oa2}]
        set model [corner_model $targets $sizes $corner [file join $folder op]]
        set table_corner [dict get $corner process]_[format %g [dict get $corner temp]]
        set oa1 [aux::predict $targets $sizes aux1 $table_corner [dict get $corner res] [dict get $corner cap] [dict get $corner vdd]]
        set oa2 [aux::predict $targets $sizes aux2 $table_corner [dict get $corner res] [dict get $corner cap] [dict get $corner vdd]]
        foreach {figure predicted simulated scale} [list \
            a0_gm_ms    [dict get $model gm1] [dict get $open gm_pair] 1e3 \
            a0_gbw_mhz  [dict get $model gbw] [dict get $open gbw_hz] 1e-6 \
            a0_cin_pf   [expr {[dict get $model c_in] + [dict get $model c_f]}] [expr {[dict get $cin c_vg_pf] * 1e-12}] 1e12 \
            oa1_gm_us   [dict get $oa1 gm1] [dict get $oas gm_pair_oa1] 1e6 \
            oa1_gbw_mhz [dict get $oa1 gbw] [dict get $oas gbw_oa1] 1e-6 \
            oa2_gm_us   [dict get $oa2 gm1] [dict get $oas gm_pair_oa2] 1e6 \
            oa2_gbw_mhz [dict get $oa2 gbw] [dict get $oas gbw_oa2] 1e-6] {
            lappend lines [format "  %-8s %-14s %-12.4g %-12.4g %+.3f" $name $figure [expr {$predicted * $scale}] \
                [expr {$simulated * $scale}] [compare::error_of $predicted $simulated]]
        }
    }
    join $lines \n
}

# A0 noise in the TIA configuration at every corner, VG loaded at its
# smallest and largest, with the bias cell's current at the corner. The
# hand part is the res_xhigh_po noise that ngspice leaves out.
proc sizer::tia_noise_report {targets sizes corners folder} {
    lassign [c_ext_bounds $targets $sizes] c_min c_max
    set lines [list "# A0 input current noise in the TIA configuration, predictions" \
        "# c_ext is C_VG outside A0 and C_F; in_* is what ngspice can show, hand_500k" \
        "# the res_xhigh_po noise it leaves out, all_500k both" \
        [format "# %-8s %-8s %-10s %-10s %-10s %-10s %-10s %-10s %s" corner c_ext_pf in_100k in_500k own_500k tail_500k hand_500k all_500k f_tail_khz]]
    dict for {name corner} $corners {
        foreach c_ext [list $c_min $c_max] {
            set noise [amplifier::tia_noise $targets $sizes $corner $c_ext $folder]
            set row [list $name [expr {$c_ext * 1e12}]]
            foreach key {in_100k in_500k own_500k tail_500k hand_500k all_500k} {
                lappend row [expr {[dict get $noise $key] * 1e15}]
            }
            lappend row [expr {[dict get $noise f_tail] / 1e3}]
            lappend lines [format "  %-8s %-8.3f %-10.2f %-10.2f %-10.2f %-10.2f %-10.2f %-10.2f %.1f" {*}$row]
        }
    }
    lappend lines "# noise in fA/rtHz, f_tail the tail-gate filter's corner"
    join $lines \n
}

# C_VG outside A0 and C_F: stray, C_Z and wiring, with the smallest C_E and
# the bank with every group clear, or the largest C_E and every group set.
# The bank's part is its own capacitance on VG at tt, switches included.
proc sizer::c_ext_bounds {targets sizes} {
    set c_z [expr {[dict get $sizes servo.cz_m] * [amplifier::mim [dict get $sizes servo.cz_side]]}]
    set common [expr {[targets::number $targets amp.c_stray] + $c_z + [targets::number $targets amp.c_wiring]}]
    list [expr {$common + [targets::number $targets amp.c_e_min] + [dict get $sizes bank.c_off_tt] * 1e-15}] \
        [expr {$common + [targets::number $targets amp.c_e_max] + [dict get $sizes bank.c_on_tt] * 1e-15}]
}

# OA_1 and OA_2 predictions at the typical and slow corners, and the ripple
# that OA_1 leaves on RA over the stimulus band
proc sizer::aux_report {targets sizes corners} {
    set heads {}
    foreach variant {oa1 oa2} {
        foreach name [dict keys $corners] {
            lappend heads ${variant}_$name
        }
    }
    set lines [list "# auxiliary amplifiers OA_1 (aux_amp_oa1) and OA_2 (aux_amp_oa2), predictions" \
        [format "# %-16s %s unit" figure [join [lmap head $heads {format %-10s $head}] " "]]]
    set columns {}
    foreach variant {aux1 aux2} {
        dict for {name corner} $corners {
            set table_corner [dict get $corner process]_[format %g [dict get $corner temp]]
            set model [aux::predict $targets $sizes $variant $table_corner [dict get $corner res] [dict get $corner cap] [dict get $corner vdd]]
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
    set index 0
    foreach unit $units {
        set row [list [lindex [lindex $columns 0] [expr {2 * $index}]]]
        foreach column $columns {
            lappend row [format %-10.4g [lindex $column [expr {2 * $index + 1}]]]
        }
        lappend lines [format "  %-16s %s %s" [lindex $row 0] [join [lrange $row 1 end] " "] $unit]
        incr index
    }

    # common-centroid units of the layout
    foreach variant {aux1 aux2} name {OA_1 OA_2} {
        set nf [dict get $sizes $variant.nf_pair]
        lappend lines [format "# %s: pair in 4 units a side of %d fingers of %.2f um, mirror in 4 units a side of %.2f um" \
            $name [expr {$nf / 4}] [expr {[dict get $sizes $variant.w_pair] / $nf}] [expr {[dict get $sizes $variant.w_mirror] / 4.0}]]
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
        i_det_ua      i_det    1e6 uA
        ma_ratio      ma_ratio 1   -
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

# Supply detector and its delay at the corners of the specification, each
# at its own supply, predicted and from bench/detector.sp on the cell
proc sizer::detector_report {targets sizes corners folder} {
    file mkdir $folder
    set netlist [file join $folder bias.spice]
    set handle [open $netlist w]
    puts $handle [bias::netlist $sizes]
    close $handle
    set lines [list "# supply detector at each corner's own supply, predicted and from" \
        "# bench/detector.sp, a 1 ms ramp; error is predicted over simulated less 1" \
        [format "# %-8s %-14s %-12s %-12s %s" corner figure predicted ngspice error]]
    dict for {name corner} $corners {
        set model [bias::predict $targets $sizes $corner]
        set bench [spice::values [spice::bench bench/detector.sp [list $netlist] $corner [file join $folder $name]] \
            {v_det_v t_delay_us i_det_ua}]
        foreach {figure predicted simulated} [list \
            v_det_v    [dict get $model v_det]             [dict get $bench v_det_v] \
            t_delay_us [expr {[dict get $model t_delay] * 1e6}] [dict get $bench t_delay_us] \
            i_det_ua   [expr {[dict get $model i_det] * 1e6}]   [dict get $bench i_det_ua]] {
            lappend lines [format "  %-8s %-14s %-12.4g %-12.4g %+.3f" $name $figure $predicted $simulated \
                [compare::error_of $predicted $simulated]]
        }
        foreach {figure key scale} {tau_filt_ms tau_filt 1e3 tau_filt1_ms tau_filt1 1e3} {
            lappend lines [format "  %-8s %-14s %-12.4g" $name $figure [expr {[dict get $model $key] * $scale}]]
        }
    }
    join $lines \n
}

#------------------------------------------------------------------------------
# Channel
#------------------------------------------------------------------------------

proc sizer::channel_netlist {} {
    string trimleft {
*==============================================================================
* channel.spice   readout channel of the cells, written by the sizer
*==============================================================================

.subckt channel VDD VSS VG OUT CMP CODE0 CODE1 CODE2 CODE3 VREF

* references and bias currents
XBIAS  VDD VSS VREF VREF_F VREF_F1 IB_A0 IB_OA1 IB_OA2 VGA bias

* TIA with C_F, and the servo's path from OUT back to VG
XAMP   VG VREF_F OUT IB_A0 VDD VSS tia_amp
XSERVO OUT VINT VREF_F VREF_F1 VGA IB_OA1 IB_OA2 VDD VSS servo
XPR    VINT VG VDD VSS pseudo_resistor

* compensation bank on VG, driven from CMP
XBANK  VG CMP CODE0 CODE1 CODE2 CODE3 VDD VSS comp_bank

.ends channel
}
}

#------------------------------------------------------------------------------
# Servo
#------------------------------------------------------------------------------

# loop parts at every corner, with the largest C_VG on the TIA
proc sizer::servo_parts {targets sizes corners gm_id folder} {
    set c_max [lindex [c_ext_bounds $targets $sizes] 1]
    set parts [dict create]
    dict for {name corner} $corners {
        if {![dict exists $gm_id $name]} {
            error "the pseudo-resistor sweep has no gm/ID at corner $name"
        }
        dict set parts $name [servo::corner_parts $targets $sizes $corner [dict get $gm_id $name] $c_max $folder]
    }
    return $parts
}

proc sizer::servo_report {targets sizes corners parts folder} {
    foreach name {cz_side cz_m c1_side c1_m n} {
        set $name [dict get $sizes servo.$name]
    }
    set i_dc [targets::positive $targets servo.i_dc]
    set lines [list "# servo loop at I_DC = $i_dc A, C_Z = [format %.1f [expr {$cz_m * [amplifier::mim $cz_side] * 1e15}]] fF, C1 = [format %.3f [expr {$c1_m * [amplifier::mim $c1_side] * 1e12}]] pF, N = $n" \
        "# f_cl by equation 2 of the reference, f_c and pm with the poles of the TIA," \
        "# OA_2 and C_RA across M_a, pm_two_pole without them" \
        [format "# %-8s %-9s %-9s %-7s %-10s %-10s %-10s %-8s %s" corner r1_kohm r_pr_mohm n_slope f_cl_khz f_z_khz f_c_khz pm_deg pm_two_pole]]
    dict for {name part} $parts {
        set loop [servo::corner_loop $part $n $cz_side $cz_m $c1_side $c1_m]
        set temp [dict get [dict get $corners $name] temp]
        set f_cl [servo::f_cl [dict get $loop c_z] [dict get $loop c1] $n [dict get $loop r1] [dict get $loop c_f]]
        set f_z [servo::f_z $i_dc [dict get $loop c_z] [dict get $part n_slope] $temp]
        lassign [servo::margin $loop] f_c pm
        lappend lines [format "  %-8s %-9.1f %-9.2f %-7.3f %-10.2f %-10.2f %-10.2f %-8.1f %.1f" $name \
            [expr {[dict get $loop r1] / 1e3}] [expr {[dict get $part r_pr] / 1e6}] [dict get $part n_slope] \
            [expr {$f_cl / 1e3}] [expr {$f_z / 1e3}] [expr {$f_c / 1e3}] $pm [servo::pm_est $f_cl $f_z]]
    }

    # offset budget at tt, and its trade against the OA offsets and R(M_a)
    set tt [dict get $corners tt]
    set ratio [expr {1.0 / [dict get [bias::predict $targets $sizes $tt] ma_ratio]}]
    set sigma1 [dict get [aux::predict $targets $sizes aux1 tt_27 nom nom] offset]
    set sigma2 [dict get [aux::predict $targets $sizes aux2 tt_27 nom nom] offset]
    set sigma [servo::offset_sigma $sigma1 $sigma2 $ratio]
    if {$sigma > [targets::positive $targets servo.offset]} {
        error "the output offset sigma at tt is [format %.2f [expr {$sigma * 1e3}]] mV, above the servo.offset target"
    }
    lappend lines "" "# output offset at tt: V_os1 (1 + R1/R(M_a)) - V_os2 R1/R(M_a)" \
        "# OA_1 and OA_2 both take VREF_F, so the difference between VREF and VREF_F" \
        "# never enters the offset multiplied by R1/R(M_a), and OA_2 never sees the" \
        "# divider's thermal noise" \
        [format "  sigma_oa1_mv %.3f  sigma_oa2_mv %.3f  r1_over_r_ma %.3f  sigma_out_mv %.3f" \
            [expr {$sigma1 * 1e3}] [expr {$sigma2 * 1e3}] $ratio [expr {$sigma * 1e3}]] \
        "" "# sigma_out in mV against R(M_a)/R1 and the sigma of each OA" \
        [format "# %-12s %-8s %-8s %-8s %s" r_ma_over_r1 oa_1.0mv oa_0.75mv oa_0.55mv oa_0.45mv]
    foreach share {0.25 0.333 0.42 0.5} {
        set row [list $share]
        foreach each {1.0e-3 0.75e-3 0.55e-3 0.45e-3} {
            lappend row [expr {[servo::offset_sigma $each $each [expr {1.0 / $share}]] * 1e3}]
        }
        lappend lines [format "  %-12s %-8.2f %-8.2f %-8.2f %.2f" {*}$row]
    }

    # VGA: the gates of N + 1 units and the bias cell's own capacitor, held
    # by the replica's output resistance. RS moves with the stimulus, and the
    # share that reaches VGA through the units' gates is shown at the band
    # edges. M_a and M_b share both nodes, so their ratio stays N.
    set vgs [dict get [bias::predict $targets $sizes $tt] vgs_ma]
    set lvt [gmid::load [file join $::sizer_root gmid tables nfet_01v8_lvt.tt_27.txt]]
    set c_units [expr {($n + 1) * [dict get $sizes bias.ma_w] * [gmid::at_vgs $lvt [dict get $sizes bias.ma_l] $vgs cgg_w]}]
    set c_vga [expr {$c_units + [bias::inversion_capacitance] * pow([dict get $sizes bias.cg_side], 2)}]
    set r_vga [bias::vga_resistance $sizes $tt [file join $folder vga]]
    lappend lines "" "# VGA at tt: N + 1 unit gates [format %.0f [expr {$c_units * 1e15}]] fF of [format %.0f [expr {$c_vga * 1e15}]] fF in all, driven through [format %.2f [expr {$r_vga / 1e6}]] MOhm" \
        [format "# %-10s %s" f_hz vga_over_rs]
    foreach f {1e5 5e5 1e7} {
        set x [expr {2.0 * acos(-1) * $f * $r_vga * $c_vga}]
        lappend lines [format "  %-10.3g %.3f" $f [expr {$c_units / $c_vga * $x / hypot(1.0, $x)}]]
    }

    # noise that the servo puts on VG at 500 kHz
    lappend lines "" "# servo noise on VG at 500 kHz in fA/rtHz; r1_hand is the res_xhigh_po" \
        "# noise that ngspice leaves out" \
        [format "# %-8s %-8s %-8s %-8s %s" corner oa2 m_b r1_hand total]
    dict for {name part} $parts {
        set corner [dict get $corners $name]
        set table_corner [dict get $corner process]_[format %g [dict get $corner temp]]
        set loop [servo::corner_loop $part $n $cz_side $cz_m $c1_side $c1_m]
        set en [dict get [aux::predict $targets $sizes aux2 $table_corner [dict get $corner res] [dict get $corner cap]] en_500k]
        set noise [servo::noise $loop $en [expr {$n * [dict get $part r_ma]}] [dict get $corner temp] 5e5]
        lappend lines [format "  %-8s %-8.2f %-8.2f %-8.2f %.2f" $name [expr {[dict get $noise oa2] * 1e15}] \
            [expr {[dict get $noise mb] * 1e15}] [expr {[dict get $noise hand] * 1e15}] [expr {[dict get $noise total] * 1e15}]]
    }
    join $lines \n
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
    set fit [bank::read_fit [file join $::sizer_root [targets::word $targets bank.fit]]]

    set pr [pseudo_resistor::size $targets $corners [file join $run_folder pseudo_resistor]]
    lassign [dict get $pr best] width length
    set sizes [dict create \
        pseudo_resistor.w    [format %.3g $width] \
        pseudo_resistor.l    [format %.3g $length] \
        pseudo_resistor.nf   1]

    set amp [amplifier::size $targets [spice::corner $corners tt] [file join $run_folder amplifier]]
    lassign [amplifier::filter_size $targets [spice::corner $corners tt] [file join $run_folder amplifier] aux] n_filter m_filter
    set aux [dict merge [aux::size $targets aux1] [aux::size $targets aux2] \
        [dict create aux.n_filter $n_filter aux.m_filter $m_filter]]
    set bias [bias::size $targets]
    lassign [kit::mim_units [targets::positive $targets servo.c_ra]] cra_side cra_m
    set bank [bank::size $targets $corners $fit [file join $run_folder bank]]
    set vg_tt [dict get $bank vg tt]
    set sizes [dict merge $sizes $amp $aux $bias [dict get $bank sizes] [dict create \
        bank.c_off_tt [format %.1f [expr {[dict get $vg_tt c_off] * 1e15}]] \
        bank.c_on_tt  [format %.1f [expr {[dict get $vg_tt c_on] * 1e15}]] servo.cra_side $cra_side servo.cra_m $cra_m \
        servo.cz_side 0 servo.cz_m 1]]

    # servo, with C_Z drawn as one square in the pseudo-resistor cell
    set parts [servo_parts $targets $sizes $corners [dict get $pr gm_id] [file join $run_folder amplifier]]
    set sizes [dict merge $sizes [servo::size $targets $parts]]
    if {[dict get $sizes servo.cz_m] != 1} {
        error "C_Z needs [dict get $sizes servo.cz_m] MIM units, and the pseudo-resistor cell draws one"
    }
    set cz_side [dict get $sizes servo.cz_side]
    dict set sizes pseudo_resistor.cz_w $cz_side
    dict set sizes pseudo_resistor.cz_l $cz_side
    set parts [servo_parts $targets $sizes $corners [dict get $pr gm_id] [file join $run_folder amplifier]]

    set texts [dict create \
        tia_amp.spice [amplifier::netlist $amp] \
        aux_amp.spice [aux::netlist $aux]]
    set files [dict create \
        sizes.tcl             [sizes_text $sizes] \
        pseudo_resistor.spice [pseudo_resistor::netlist $width $length $cz_side] \
        tia_amp.spice         [dict get $texts tia_amp.spice] \
        aux_amp.spice         [dict get $texts aux_amp.spice] \
        bias.spice            [bias::netlist $bias] \
        servo.spice           [servo::netlist $sizes] \
        comp_bank.spice       [bank::netlist [dict get $bank sizes]] \
        channel.spice         [channel_netlist] \
        report.txt            [join [list [report_text $targets $pr] [servo_report $targets $sizes $corners $parts [file join $run_folder servo]] \
                                  [amplifier_report $targets $sizes $corners [file join $run_folder amplifier]] \
                                  [tia_noise_report $targets $sizes $corners [file join $run_folder amplifier]] \
                                  [aux_report $targets $sizes $corners] \
                                  [prediction_report $targets $sizes $corners $texts [file join $run_folder predictions]] \
                                  [bias_report $targets $sizes] [detector_report $targets $sizes $corners [file join $run_folder detector]] \
                                  [bank::report $bank]] \n\n]]

    # mult beside m on every parallel device
    dict for {name text} $files {
        if {[file extension $name] ne ".spice"} {
            continue
        }
        set misses [kit::unit_mismatches $text]
        if {[llength $misses] > 0} {
            error "$name has mult unequal to m on: [join $misses {; }]"
        }
    }
    write_all $output $files
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizer::main $argv} message]} {
        puts stderr "size.tcl: $message"
        exit 1
    }
}
