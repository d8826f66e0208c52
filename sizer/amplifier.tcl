#==============================================================================
# amplifier.tcl   TIA amplifier A0 sizing, predictions and netlist
#==============================================================================

namespace eval amplifier {
    variable k  1.380649e-23
    variable pi [expr {acos(-1)}]

    # unit devices of the current mirrors, 10 uA each at the reference
    variable n_unit {nfet_01v8 2 1}
    variable p_unit {pfet_01v8_lvt 16 2}

    # mirror of the folded cascode, long for low 1/f noise
    variable n_mirror {nfet_01v8 8 2}

    # output units, 10 uA each at the quiescent point
    variable n_out  {nfet_01v8_lvt 4 0.5}
    variable p_out  {pfet_01v8_lvt 4 0.5}

    # tail-gate filter: triode segments with their gates on VDD, and MOS
    # capacitor units from the tail gate to VSS
    variable filter_r {nfet_01v8_lvt 0.42 20}
    variable filter_c {nfet_01v8_lvt 10 10}

    # filter parts measured so far, by corner name
    variable measured
}

#------------------------------------------------------------------------------
# Kit helpers
#------------------------------------------------------------------------------

# res_high_po of width w: body at the sheet resistance plus one head
proc amplifier::res_high_po {w l {corner nom}} {
    set rs   [kit::corner_value parameters_res_$corner.spice sw_sky130_fd_pr__res_high_po_rs]
    set head [kit::corner_value parameters_res_$corner.spice sw_poly_head_res]
    set weff [expr {$w - 0.001}]
    expr {$rs * ($l + 0.247) / $weff + 345.8312 * $head / ($weff + 0.1558)}
}

proc amplifier::res_high_po_length {w r} {
    set rs   [kit::corner_value parameters_res_nom.spice sw_sky130_fd_pr__res_high_po_rs]
    set head [kit::corner_value parameters_res_nom.spice sw_poly_head_res]
    set weff [expr {$w - 0.001}]
    set l [expr {($r - 345.8312 * $head / ($weff + 0.1558)) * $weff / $rs - 0.247}]
    if {$l < 0.5} {
        error "a res_high_po of $r Ohm at w = $w um would be shorter than 0.5 um"
    }
    return $l
}

proc amplifier::mim {side {corner nom}} {
    lassign [kit::mim $corner] ca dw
    expr {$ca * ($side + $dw) * ($side + $dw)}
}

# A width on the 0.01 um grid, split into fingers of at most 10 um, their
# count a whole multiple of the given one
proc amplifier::fingers {width {multiple 1}} {
    set nf [expr {max(1, int(ceil($width / 10.0 / $multiple - 1e-9))) * $multiple}]
    set finger [expr {round($width / $nf * 100.0) / 100.0}]
    list [format %.2f [expr {$finger * $nf}]] $nf
}

#------------------------------------------------------------------------------
# Tail-gate filter
#------------------------------------------------------------------------------

# Resistance of one filter segment and capacitance of one unit at a corner
# of the specification, from ngspice. The segment's source sits on the
# reference diode, so its body effect is the one in the cell, and the
# tables, taken at V_SB = 0, can't give it. The segment carries no DC
# current, so 1 A of AC current into its far end reads its resistance.
proc amplifier::filter_parts {targets corner folder} {
    variable measured
    variable n_unit
    variable filter_r
    variable filter_c
    set key [list [dict get $corner name] [file normalize $folder]]
    if {[info exists measured($key)]} {
        return $measured($key)
    }
    set prefix sky130_fd_pr__
    lassign $n_unit nu nu_w nu_l
    lassign $filter_r rd rw rl
    lassign $filter_c cd cw cl
    set i_ref [targets::positive $targets amp.i_ref]

    set lines [list "tail-gate filter parts at [dict get $corner name]"]
    lappend lines {*}[spice::model_lines $corner] ".temp [dict get $corner temp]" \
        "vdd vdd 0 [dict get $corner vdd]" \
        "ir  vdd ibr dc $i_ref" "xbr ibr ibr 0 0 $prefix$nu w=$nu_w l=$nu_l" \
        "xr  ibr vdd far 0 $prefix$rd w=$rw l=$rl" "it  0 far dc 0 ac 1" \
        "ic  vdd ibc dc $i_ref" "xbc ibc ibc 0 0 $prefix$nu w=$nu_w l=$nu_l" \
        "ec  top mid ibc 0 1" "vc  mid 0 dc 0" \
        "xc  0 top 0 0 $prefix$cd w=$cw l=$cl" \
        .control op "let v_gate = v(ibr)" "print v_gate" \
        "ac lin 1 1 1" "let r_seg = real(v(far) - v(ibr))" "print r_seg" \
        "alter vc ac = 1" "alter it ac = 0" "ac lin 1 100k 100k" \
        "let c_unit = abs(imag(i(vc))) / (2 * pi * 100k)" "print c_unit" .endc .end
    set log [spice::run [file join $folder [dict get $corner name]] filter [join $lines \n]]
    set parts [spice::values $log {v_gate r_seg c_unit}]
    dict for {name value} $parts {
        if {$value <= 0} {
            error "the tail-gate filter reads $name = $value at [dict get $corner name]"
        }
    }
    set measured($key) $parts
}

# Segments and capacitor units for the corner frequency and capacitance of
# the targets at tt, amp.tail_* for A0 and aux.tail_* for OA_1 and OA_2,
# whose reference diode is the same unit
proc amplifier::filter_size {targets tt folder {prefix amp}} {
    variable pi
    set parts [filter_parts $targets $tt $folder]
    set f_c [targets::positive $targets $prefix.tail_fc]
    set c_target [targets::positive $targets $prefix.tail_c]
    set m [expr {max(1, int(round($c_target / [dict get $parts c_unit])))}]
    set c [expr {$m * [dict get $parts c_unit]}]
    set n [expr {max(1, int(round(1.0 / (2.0 * $pi * $f_c * $c * [dict get $parts r_seg]))))}]
    list $n $m
}

# Node voltages of A0 at a corner from an ngspice operating point, with
# IBIAS at scale times the reference and the inputs at VDD/2. The tables
# hold no body effect, which moves the cascode's V_SG and with it the
# sources' V_SD by tens of mV, where their g_ds changes fast.
proc amplifier::voltages {targets sizes corner scale folder} {
    variable measured
    set key [list voltages [dict get $corner name] $scale [file normalize $folder]]
    if {[info exists measured($key)]} {
        return $measured($key)
    }
    set amp [dict filter $sizes key amp.*]
    if {[dict get $amp amp.cm_side] <= 0} {
        dict set amp amp.cm_side 10
    }
    set vdd [dict get $corner vdd]
    set lines [list "A0 operating point at [dict get $corner name]" {*}[spice::model_lines $corner] \
        ".temp [dict get $corner temp]" [netlist $amp] \
        "vdd vdd 0 $vdd" "vref vref 0 [expr {$vdd / 2.0}]" \
        "iref vdd ibias dc [expr {$scale * [targets::positive $targets amp.i_ref]}]" \
        "rfb out vg 1g" "xamp vg vref out ibias vdd 0 tia_amp" \
        .control op "let v_d1 = v(xamp.d1)" "let v_t1 = v(xamp.t1)" "let v_f1 = v(xamp.f1)" "let v_t2 = v(xamp.t2)" \
        "print v_d1 v_t1 v_f1 v_t2" .endc .end]
    set run [file join $folder op_[dict get $corner name]_[format %.4f $scale]]
    set measured($key) [spice::values [spice::run $run op [join $lines \n]] {v_d1 v_t1 v_f1 v_t2}]
}

# Netlist lines of a tail-gate filter from IBIAS to TG
proc amplifier::filter_lines {n_filter m_filter} {
    variable filter_r
    variable filter_c
    set prefix sky130_fd_pr__
    lassign $filter_r rd rw rl
    lassign $filter_c cd cw cl
    set lines {}
    for {set i 1} {$i <= $n_filter} {incr i} {
        set from [expr {$i == 1 ? "IBIAS" : "TF[expr {$i - 1}]"}]
        set to [expr {$i == $n_filter ? "TG" : "TF$i"}]
        lappend lines [format "%-5s %-5s VDD   %-5s VSS %s" XRF$i $from $to "$prefix$rd w=$rw l=$rl"]
    }
    lappend lines "XCT   VSS   TG    VSS   VSS [kit::units "$prefix$cd w=$cw l=$cl" $m_filter]"
    join $lines \n
}

#------------------------------------------------------------------------------
# Input pair and loads
#------------------------------------------------------------------------------

# C_in = C_gg/2 + C_gd (1 + A1/2) + C_gb, with A1 = gm R_L of the same width
proc amplifier::input_capacitance {table length width i_pair r_load} {
    set id_w [expr {$i_pair / $width}]
    set gm [expr {[gmid::at_id_w $table $length $id_w gm_id] * $i_pair}]
    set a1 [expr {$gm * $r_load}]
    set cgg [gmid::at_id_w $table $length $id_w cgg_w]
    set cgd [gmid::at_id_w $table $length $id_w cgd_w]
    set cgb [gmid::at_id_w $table $length $id_w cgb_w]
    dict create c_in [expr {$width * ($cgg / 2.0 + $cgd * (1.0 + $a1 / 2.0) + $cgb)}] \
        gm $gm a1 $a1 id_w $id_w c_gd [expr {$width * $cgd}]
}

# Bisection on the width, since C_in rises with W at a fixed current.
proc amplifier::pair_width {table length i_pair r_load c_target} {
    set low 20.0
    set high 2000.0
    foreach bound [list $low $high] {
        set value [dict get [input_capacitance $table $length $bound $i_pair $r_load] c_in]
        lappend ends $value
    }
    if {$c_target < [lindex $ends 0] || $c_target > [lindex $ends 1]} {
        error "an input capacitance of $c_target F needs a pair width outside $low to $high um"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [input_capacitance $table $length $middle $i_pair $r_load] c_in] < $c_target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

#------------------------------------------------------------------------------
# Sizing
#------------------------------------------------------------------------------

proc amplifier::tables {corner} {
    set tables [dict create]
    foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
        dict set tables $device [gmid::load [file join $::sizer_root gmid tables $device.$corner.txt]]
    }
    return $tables
}

proc amplifier::size {targets tt folder} {
    variable pi
    variable p_unit
    set tables [tables tt_27]
    foreach name {i_ref i_pair l_pair c_in v_load w_load i_fold l_fold gm_id_fold i_cascode i_out gbw c_f} {
        set $name [targets::positive $targets amp.$name]
    }
    foreach name {i_pair i_fold i_cascode i_out} {
        set ratio [expr {[set $name] / $i_ref}]
        if {abs($ratio - round($ratio)) > 1e-6 * $ratio} {
            error "amp.$name must be a whole multiple of amp.i_ref"
        }
    }

    # input pair, capacitively matched
    set r_target [expr {$v_load / $i_pair}]
    set l_load [expr {round([res_high_po_length $w_load $r_target] * 100.0) / 100.0}]
    set r_load [res_high_po $w_load $l_load]
    set lvt [dict get $tables nfet_01v8_lvt]
    set width [pair_width $lvt $l_pair $i_pair $r_load $c_in]

    # The layout splits each side into four equal units, two in each of
    # its ABBA rows, so the fingers come in fours.
    lassign [fingers $width 4] w_pair nf_pair

    # folded cascode
    set id_w_fold [gmid::at_gm_id $lvt $l_fold $gm_id_fold id_w]
    lassign [fingers [expr {$i_fold / $id_w_fold}]] w_fold nf_fold

    set sizes [dict create \
        amp.w_pair    $w_pair \
        amp.nf_pair   $nf_pair \
        amp.l_pair    [format %g $l_pair] \
        amp.w_load    [format %g $w_load] \
        amp.l_load    [format %.2f $l_load] \
        amp.w_fold    $w_fold \
        amp.nf_fold   $nf_fold \
        amp.l_fold    [format %g $l_fold] \
        amp.m_tail1   [expr {round(2 * $i_pair / $i_ref)}] \
        amp.m_tail2   [expr {round(2 * $i_fold / $i_ref)}] \
        amp.m_source  [expr {round(($i_fold + $i_cascode) / $i_ref)}] \
        amp.m_cascode [expr {round($i_cascode / $i_ref)}] \
        amp.m_out     [expr {round($i_out / $i_ref)}] \
        amp.m_float   [expr {max(1, round($i_cascode / (2.0 * $i_ref)))}] \
        amp.cm_side   0 \
        amp.cf_side   [format %.2f [kit::mim_side $c_f]]]

    # tail-gate filter
    lassign [filter_size $targets $tt $folder] n_filter m_filter
    dict set sizes amp.n_filter $n_filter
    dict set sizes amp.m_filter $m_filter

    # Miller capacitors from the target GBW, split between GP and GN
    set model [stages $targets $sizes tt_27 nom nom 1.0 [dict get $tt vdd] [voltages $targets $sizes $tt 1.0 $folder]]
    set c_m [expr {[dict get $model a1] * [dict get $model gm2_eff] / (2.0 * $pi * $gbw)}]
    dict set sizes amp.cm_side [format %.2f [kit::mim_side [expr {$c_m / 2.0}]]]
    return $sizes
}

#------------------------------------------------------------------------------
# Predictions
#------------------------------------------------------------------------------

# Small-signal figures of the three stages from the tables of one device
# corner, with the load resistors and MIM capacitors at their own corners.
# Every current follows the reference, which scale multiplies, because the
# bias cell's output moves over the corners. Output conductances are taken
# at each device's own V_DS: from the node voltages of an operating point
# where one is given (see amplifier::voltages), else from the tables' V_GS.
proc amplifier::stages {targets sizes corner res cap {scale 1.0} {vdd 1.8} {voltages {}}} {
    variable pi
    variable k
    variable p_unit
    variable n_mirror
    variable n_out
    variable p_out
    dict for {name value} $sizes {
        set [string map {amp. ""} $name] $value
    }
    foreach name {i_ref i_pair i_fold i_cascode i_out c_f c_load} {
        set $name [targets::positive $targets amp.$name]
    }
    foreach name {i_ref i_pair i_fold i_cascode i_out} {
        set $name [expr {$scale * [set $name]}]
    }
    set tables [tables $corner]
    set lvt  [dict get $tables nfet_01v8_lvt]
    set nfet [dict get $tables nfet_01v8]
    set plvt [dict get $tables pfet_01v8_lvt]
    set temp [dict get {tt_27 27 ss_85 85 ff_85 85 ss_0 0} $corner]

    # stage 1, the common source below VREF_F by the pair's V_GS
    set r_load [res_high_po $w_load $l_load $res]
    set id_w1 [expr {$i_pair / $w_pair}]
    set gm1 [expr {[gmid::at_id_w $lvt $l_pair $id_w1 gm_id] * $i_pair}]
    if {[dict size $voltages] > 0} {
        set v_d1 [dict get $voltages v_d1]
        set v_t1 [dict get $voltages v_t1]
    } else {
        set v_d1 [expr {$vdd - $i_pair * $r_load}]
        set v_t1 [expr {$vdd / 2.0 - [gmid::at_id_w $lvt $l_pair $id_w1 vgs_v]}]
    }
    set gds1 [expr {$gm1 / [gmid::gm_gds_at $lvt $l_pair $id_w1 [expr {$v_d1 - $v_t1}]]}]
    set r_out1 [expr {1.0 / (1.0 / $r_load + $gds1)}]
    set a1 [expr {$gm1 * $r_out1}]
    set cgd1 [expr {$w_pair * [gmid::at_id_w $lvt $l_pair $id_w1 cgd_w]}]
    set c_in [expr {$w_pair * ([gmid::at_id_w $lvt $l_pair $id_w1 cgg_w] / 2.0 \
        + [gmid::at_id_w $lvt $l_pair $id_w1 cgd_w] * (1.0 + $a1 / 2.0) \
        + [gmid::at_id_w $lvt $l_pair $id_w1 cgb_w])}]

    # Stage 2, with the share of the signal current that the cascode takes
    # from the folding node. The cascode's gate sits a diode's V_SG (XPC,
    # a sixth of a unit at i_ref) below VDD, so the sources' V_SD is that
    # V_SG less the cascode's own.
    set id_w2 [expr {$i_fold / $w_fold}]
    set gm2 [expr {[gmid::at_id_w $lvt $l_fold $id_w2 gm_id] * $i_fold}]
    lassign $p_unit - pu_w pu_l
    set id_w_source [expr {($i_fold + $i_cascode) / ($m_source * $pu_w)}]
    set gm_source [expr {[gmid::at_id_w $plvt $pu_l $id_w_source gm_id] * ($i_fold + $i_cascode)}]
    set id_w_cascode [expr {$i_cascode / ($m_cascode * $pu_w)}]
    set gm_cascode [expr {[gmid::at_id_w $plvt $pu_l $id_w_cascode gm_id] * $i_cascode}]
    if {[dict size $voltages] > 0} {
        set v_sd_source [expr {$vdd - [dict get $voltages v_f1]}]
        set v_ds_fold [expr {[dict get $voltages v_f1] - [dict get $voltages v_t2]}]
    } else {
        set v_sd_source [expr {[gmid::at_id_w $plvt $pu_l [expr {6.0 * $i_ref / $pu_w}] vgs_v] \
            - [gmid::at_id_w $plvt $pu_l $id_w_cascode vgs_v]}]
        set v_ds_fold [expr {$vdd - $v_sd_source - ($v_d1 - [gmid::at_id_w $lvt $l_fold $id_w2 vgs_v])}]
    }
    set gds_source [expr {$gm_source / [gmid::gm_gds_at $plvt $pu_l $id_w_source $v_sd_source]}]
    set gds_fold [expr {$gm2 / [gmid::gm_gds_at $lvt $l_fold $id_w2 $v_ds_fold]}]
    set share [expr {$gm_cascode / ($gm_cascode + $gds_source + $gds_fold)}]
    set gm2_eff [expr {$gm2 * $share}]

    # node capacitances
    set c_d1 [expr {$w_pair * ([gmid::at_id_w $lvt $l_pair $id_w1 cdb_w] + [gmid::at_id_w $lvt $l_pair $id_w1 cgd_w]) \
        + $w_fold * [gmid::at_id_w $lvt $l_fold $id_w2 cgg_w]}]
    lassign $n_out - no_w no_l
    lassign $p_out - po_w po_l
    set id_w_n [expr {$i_ref / $no_w}]
    set id_w_p [expr {$i_ref / $po_w}]
    set gm_out [expr {[gmid::at_id_w $lvt $no_l $id_w_n gm_id] * $i_out + [gmid::at_id_w $plvt $po_l $id_w_p gm_id] * $i_out}]
    set c_gates [expr {$m_out * ($no_w * [gmid::at_id_w $lvt $no_l $id_w_n cgg_w] + $po_w * [gmid::at_id_w $plvt $po_l $id_w_p cgg_w])}]
    set c_m [expr {2.0 * [mim $cm_side $cap]}]
    set c_feedback [mim $cf_side $cap]
    set c_out [expr {$c_load + $c_feedback}]

    # mirror node X1 and folding nodes
    lassign $n_mirror - nm_w nm_l
    set id_w_mirror [expr {$i_cascode / ($m_cascode * $nm_w)}]
    set gm_mirror [expr {[gmid::at_id_w $nfet $nm_l $id_w_mirror gm_id] * $i_cascode}]
    set c_x1 [expr {2.0 * $m_cascode * $nm_w * [gmid::at_id_w $nfet $nm_l $id_w_mirror cgg_w] \
        + $m_cascode * $pu_w * [gmid::at_id_w $plvt $pu_l $id_w_cascode cdb_w]}]
    set c_fold [expr {$m_source * $pu_w * ([gmid::at_id_w $plvt $pu_l $id_w_source cdb_w] + [gmid::at_id_w $plvt $pu_l $id_w_source cgd_w]) \
        + $m_cascode * $pu_w * [gmid::at_id_w $plvt $pu_l $id_w_cascode cgg_w] \
        + $w_fold * ([gmid::at_id_w $lvt $l_fold $id_w2 cdb_w] + [gmid::at_id_w $lvt $l_fold $id_w2 cgd_w])}]
    set p_mirror [expr {$gm_mirror / (2.0 * $pi * $c_x1)}]
    set p_fold [expr {$gm_cascode / (2.0 * $pi * $c_fold)}]

    # poles
    set p1 [expr {1.0 / (2.0 * $pi * $r_out1 * $c_d1)}]
    set pole_out [expr {$gm_out * $c_m / (2.0 * $pi * ($c_gates * $c_out + $c_m * ($c_gates + $c_out)))}]
    set gbw [expr {$a1 * $gm2_eff / (2.0 * $pi * $c_m)}]

    # input noise: pair, loads and stage 2 referred through A1
    set results [dict create a1 $a1 gm1 $gm1 gm2 $gm2 gm2_eff $gm2_eff share $share c_in $c_in \
        v_sd_source $v_sd_source v_ds_fold $v_ds_fold v_ds_pair [expr {$v_d1 - $v_t1}] \
        c_m $c_m c_f $c_feedback r_load $r_load p1 $p1 p_out $pole_out p_mirror $p_mirror p_fold $p_fold \
        gbw $gbw gm_out $gm_out]
    set kt4 [expr {4.0 * $k * ($temp + 273.15)}]
    foreach f {100k 500k} {
        set pair [gmid::input_noise $lvt $l_pair $id_w1 $f $temp $gm1 [expr {$w_pair * $l_pair}]]
        set load [expr {$kt4 / ($r_load * $gm1 * $gm1)}]
        set fold [gmid::input_noise $lvt $l_fold $id_w2 $f $temp $gm2 [expr {$w_fold * $l_fold}]]
        set source [expr {pow($gm_source / $gm2, 2) \
            * [gmid::input_noise $plvt $pu_l $id_w_source $f $temp $gm_source [expr {$m_source * $pu_w * $pu_l}]]}]
        set mirror [expr {pow($gm_mirror / $gm2, 2) \
            * [gmid::input_noise $nfet $nm_l $id_w_mirror $f $temp $gm_mirror [expr {$m_cascode * $nm_w * $nm_l}]]}]
        set second [expr {2.0 * ($fold + $source + $mirror) / ($a1 * $a1)}]
        dict set results en_$f [expr {sqrt(2.0 * ($pair + $load) + $second)}]
    }
    return $results
}

# Crossover and phase margin of the TIA loop, beta = C_F / C_VG, with the
# amplifier as an integrator, the stage-1, output and folding-node poles, and
# the mirror pole, which only the mirrored half of the signal passes, so it
# comes with a zero at twice its frequency.
proc amplifier::loop_gain {model beta f} {
    set ratio [expr {$f / [dict get $model p_mirror]}]
    set magnitude [expr {$beta * [dict get $model gbw] / $f * sqrt(1.0 + pow($ratio / 2.0, 2)) / sqrt(1.0 + pow($ratio, 2))}]
    set lag [expr {atan($ratio) - atan($ratio / 2.0)}]
    foreach pole {p1 p_out p_fold} {
        set magnitude [expr {$magnitude / sqrt(1.0 + pow($f / [dict get $model $pole], 2))}]
        set lag [expr {$lag + atan($f / [dict get $model $pole])}]
    }
    list $magnitude $lag
}

# Loop gain T at f, or the closed loop T / (1 + T), in magnitude
proc amplifier::response {model beta f kind} {
    variable pi
    lassign [loop_gain $model $beta $f] magnitude lag
    if {$kind eq "open"} {
        return $magnitude
    }
    set phase [expr {-$pi / 2.0 - $lag}]
    expr {$magnitude / hypot(1.0 + $magnitude * cos($phase), $magnitude * sin($phase))}
}

# Frequency where a response falls through a level, by bisection on a log
# scale from 1 kHz to 10 GHz
proc amplifier::falls_to {model beta kind level} {
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 80} {incr step} {
        set f [expr {sqrt($low * $high)}]
        if {[response $model $beta $f $kind] > $level} {
            set low $f
        } else {
            set high $f
        }
    }
    expr {sqrt($low * $high)}
}

proc amplifier::tia_loop {model c_vg} {
    variable pi
    set beta [expr {[dict get $model c_f] / ($c_vg + [dict get $model c_f])}]
    set f_c [falls_to $model $beta open 1.0]
    set pm [expr {90.0 - [lindex [loop_gain $model $beta $f_c] 1] * 180.0 / $pi}]
    dict create beta $beta f_c $f_c pm $pm
}

# Input-referred current noise of A0 in the TIA configuration, VG loaded by
# c_ext and closed through C_F, fed by the bias cell. Four paths add:
#   - the amplifier's own input noise times w C_VG, with C_VG = c_ext + C_in + C_F;
#   - tail noise, which moves the common source by i_t / 2 gm. It pushes
#     (C_gs + A1 C_gd) v_s into VG, and the same share moves VREF_F against
#     its own capacitance, which VG then follows, so the two cancel in part;
#   - reference diode, bias current and filter resistor noise on the tail
#     gate, through the filter;
#   - the VREF_F pseudo-resistor's noise on its capacitor.
# The res_xhigh_po bodies of the bias cell are noiseless in ngspice, so their
# noise is kept apart as the hand part: the VREF divider through the VREF_F
# filter and the reference resistor through the tail-gate filter.
proc amplifier::tia_noise {targets sizes corner c_ext folder} {
    variable pi
    variable k
    variable n_unit
    variable filter_r
    dict for {name value} $sizes {
        if {[string match amp.* $name]} {
            set [string range $name 4 end] $value
        }
    }
    set temp [dict get $corner temp]
    set table_corner [dict get $corner process]_[format %g $temp]
    set bias [bias::predict $targets $sizes $corner]
    set scale [expr {[dict get $bias i_a0] / [targets::positive $targets amp.i_ref]}]
    set model [stages $targets $sizes $table_corner [dict get $corner res] [dict get $corner cap] $scale \
        [dict get $corner vdd] [voltages $targets $sizes $corner $scale $folder]]
    set tables [tables $table_corner]
    set lvt  [dict get $tables nfet_01v8_lvt]
    set nfet [dict get $tables [lindex $n_unit 0]]
    set plvt [dict get $tables pfet_01v8_lvt]
    set kt4 [expr {4.0 * $k * ($temp + 273.15)}]
    set i_ref [expr {$scale * [targets::positive $targets amp.i_ref]}]
    set i_pair [expr {$scale * [targets::positive $targets amp.i_pair]}]

    # input pair and the capacitance on both inputs
    set gm1 [dict get $model gm1]
    set a1 [dict get $model a1]
    set id_w1 [expr {$i_pair / $w_pair}]
    set c_gg [expr {$w_pair * [gmid::at_id_w $lvt $l_pair $id_w1 cgg_w]}]
    set c_gd [expr {$w_pair * [gmid::at_id_w $lvt $l_pair $id_w1 cgd_w]}]
    set c_gb [expr {$w_pair * [gmid::at_id_w $lvt $l_pair $id_w1 cgb_w]}]
    set c_couple [expr {$c_gg - $c_gd - $c_gb + $a1 * $c_gd}]
    set c_vg [expr {$c_ext + [dict get $model c_in] + [dict get $model c_f]}]
    set c_ref [expr {[bias::filter_capacitance $sizes] + $c_gg}]
    set balance [expr {abs(1.0 - $c_vg / $c_ref)}]

    # sink units and bias-cell devices
    lassign $n_unit - nu_w nu_l
    set id_w_unit [expr {$i_ref / $nu_w}]
    set gm_unit [expr {[gmid::at_id_w $nfet $nu_l $id_w_unit gm_id] * $i_ref}]
    lassign [bias::core_unit] - bp_w bp_l
    set i_core [dict get $bias i_ref]
    set id_w_core [expr {$i_core / $bp_w}]
    set gm_core [expr {[gmid::at_id_w $plvt $bp_l $id_w_core gm_id] * $i_core}]
    set m_out [dict get $sizes bias.m_out]
    set r_ref [bias::res_xhigh_po [dict get $sizes bias.w_res] [dict get $sizes bias.l_rref] [dict get $corner res] $temp]
    set r_div [bias::res_xhigh_po [dict get $sizes bias.w_res] [dict get $sizes bias.l_div] [dict get $corner res] $temp]
    set tau_ref [dict get $bias tau_filt]
    set tau_copy [dict get $bias tau_filt1]

    set filter [filter_parts $targets $corner $folder]
    set r_filter [expr {$n_filter * [dict get $filter r_seg]}]
    set c_filter [expr {$m_filter * [dict get $filter c_unit] + $m_tail1 * $nu_w * [gmid::at_id_w $nfet $nu_l $id_w_unit cgg_w]}]

    set result [dict create c_vg $c_vg c_couple $c_couple c_ref $c_ref r_filter $r_filter c_filter $c_filter \
        f_tail [expr {1.0 / (2.0 * $pi * $r_filter * $c_filter)}]]
    foreach {name f} {100k 1e5 500k 5e5} {
        set w [expr {2.0 * $pi * $f}]
        set unit [expr {$gm_unit * $gm_unit * [gmid::input_noise $nfet $nu_l $id_w_unit $name $temp $gm_unit [expr {$nu_w * $nu_l}]]}]
        set core [expr {$gm_core * $gm_core * [gmid::input_noise $plvt $bp_l $id_w_core $name $temp $gm_core [expr {$bp_w * $bp_l}]]}]

        # The four core devices of the beta multiplier are taken as equal
        # sources at the mirror gate, a rough figure that the tail-gate
        # filter makes small.
        set bias_current [expr {$m_out * $core + 4.0 * $m_out * $m_out * $core}]
        set hand_current [expr {$m_out * $m_out * $kt4 / $r_ref}]
        set through [expr {1.0 + pow($w * $r_filter * $c_filter, 2)}]
        set v_gate [expr {(($unit + $bias_current) / pow($gm_unit, 2) + $kt4 * $r_filter) / $through}]
        set v_hand [expr {$hand_current / pow($gm_unit, 2) / $through}]
        set i_tail [expr {$m_tail1 * $unit + pow($m_tail1 * $gm_unit, 2) * $v_gate}]
        set i_hand [expr {pow($m_tail1 * $gm_unit, 2) * $v_hand}]

        set to_input [expr {pow($w * $c_couple * $balance / (2.0 * $gm1), 2)}]
        set own [expr {pow([dict get $model en_$name] * $w * $c_vg, 2)}]
        set tail [expr {$i_tail * $to_input}]

        # The current noise of the VREF_F pseudo-resistor, and of the one
        # from VREF_F to OA_1's copy VREF_F1, flows into VREF_F's capacitor
        # and reaches VG as a current, flat over frequency.
        set g_ref [expr {[bias::filter_capacitance $sizes] / $tau_ref + [bias::filter_capacitance $sizes bias.cf1_m] / $tau_copy}]
        set reference [expr {$kt4 * $g_ref * pow($c_vg / $c_ref, 2)}]
        set divider [expr {$kt4 * $r_div / 2.0 / (1.0 + pow($w * $tau_ref, 2)) * pow($w * $c_vg, 2)}]
        set hand [expr {$i_hand * $to_input + $divider}]
        dict set result own_$name  [expr {sqrt($own)}]
        dict set result tail_$name [expr {sqrt($tail)}]
        dict set result ref_$name  [expr {sqrt($reference)}]
        dict set result in_$name   [expr {sqrt($own + $tail + $reference)}]
        dict set result hand_$name [expr {sqrt($hand)}]
        dict set result all_$name  [expr {sqrt($own + $tail + $reference + $hand)}]
    }
    return $result
}

# Closed-loop -3 dB bandwidth of the TIA, where |T / (1 + T)| falls to
# 1/sqrt(2) of its low-frequency value, with T the loop gain of tia_loop
proc amplifier::tia_bandwidth {model c_vg} {
    set beta [expr {[dict get $model c_f] / ($c_vg + [dict get $model c_f])}]
    falls_to $model $beta closed [expr {sqrt(0.5)}]
}

proc amplifier::supply {targets sizes} {
    foreach name {i_ref i_pair i_fold i_cascode i_out} {
        set $name [targets::positive $targets amp.$name]
    }
    expr {2.0 * $i_pair + 2.0 * ($i_fold + $i_cascode) + $i_out + 6.0 * $i_ref}
}

# gate area of every device and the MIM and resistor areas, times 3 for
# wiring and spacing
proc amplifier::area {sizes} {
    variable filter_r
    variable filter_c
    variable n_unit
    variable p_unit
    variable n_mirror
    variable n_out
    variable p_out
    dict for {name value} $sizes {
        set [string map {amp. ""} $name] $value
    }
    set unit_n [expr {[lindex $n_unit 1] * [lindex $n_unit 2]}]
    set unit_p [expr {[lindex $p_unit 1] * [lindex $p_unit 2]}]
    set devices [expr {2 * $w_pair * $l_pair + 2 * $w_fold * $l_fold \
        + $unit_n * ($m_tail1 + $m_tail2 + 8 + 2 * $m_cascode) \
        + $unit_p * (4 + 2 * $m_source + 2 * $m_cascode) \
        + 2 * $m_cascode * [lindex $n_mirror 1] * [lindex $n_mirror 2] \
        + ($m_out + $m_float + 2) * ([lindex $n_out 1] * [lindex $n_out 2] + [lindex $p_out 1] * [lindex $p_out 2])}]
    set passives [expr {2 * pow($cm_side, 2) + pow($cf_side, 2) + 2 * $w_load * $l_load \
        + $n_filter * [lindex $filter_r 1] * [lindex $filter_r 2] + $m_filter * [lindex $filter_c 1] * [lindex $filter_c 2]}]
    expr {3.0 * ($devices + $passives)}
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

proc amplifier::netlist {sizes} {
    variable filter_r
    variable filter_c
    variable n_unit
    variable p_unit
    variable n_out
    variable p_out
    variable n_mirror
    dict for {name value} $sizes {
        set [string map {amp. ""} $name] $value
    }
    set prefix sky130_fd_pr__
    lassign $n_unit nu nu_w nu_l
    lassign $p_unit pu pu_w pu_l
    lassign $n_out no no_w no_l
    lassign $p_out po po_w po_l
    set nu "$prefix$nu w=$nu_w l=$nu_l"
    set pu "$prefix$pu w=$pu_w l=$pu_l"
    set nc "$prefix[lindex $n_unit 0] w=[format %g [expr {$nu_w / 4.0}]] l=$nu_l"
    set pc "$prefix[lindex $p_unit 0] w=[format %.2f [expr {$pu_w / 6.0}]] l=$pu_l"
    set no "$prefix$no w=$no_w l=$no_l"
    set nm "$prefix[lindex $n_mirror 0] w=[lindex $n_mirror 1] l=[lindex $n_mirror 2]"
    set po "$prefix$po w=$po_w l=$po_l"
    set pair "${prefix}nfet_01v8_lvt w=$w_pair l=$l_pair nf=$nf_pair"
    set fold "${prefix}nfet_01v8_lvt w=$w_fold l=$l_fold nf=$nf_fold"
    set load "${prefix}res_high_po w=$w_load l=$l_load"
    set miller "${prefix}cap_mim_m3_1 w=$cm_side l=$cm_side"
    set filter [filter_lines $n_filter $m_filter]

    return [string trimleft [subst {
*==============================================================================
* tia_amp.spice   TIA amplifier A0 with C_F, written by the sizer
*==============================================================================

.subckt tia_amp VG VREF_F OUT IBIAS VDD VSS

* reference and nMOS sinks
XB0   IBIAS IBIAS VSS   VSS $nu
XT1   T1    TG    VSS   VSS [kit::units $nu $m_tail1]
XT2   T2    IBIAS VSS   VSS [kit::units $nu $m_tail2]
XSP   VBP   IBIAS VSS   VSS $nu
XSC   VBPC  IBIAS VSS   VSS $nu
XSB   VBPAB IBIAS VSS   VSS $nu

* pMOS bias and sources
XPD   VBP   VBP   VDD   VDD $pu
XPC   VBPC  VBPC  VDD   VDD $pc
XPS   VBNC  VBP   VDD   VDD $pu
XPSB  VBNAB VBP   VDD   VDD $pu
XNC   VBNC  VBNC  VSS   VSS $nc

* Tail-gate filter. The noise of the reference diode and of the bias
* current, mirrored 1:$m_tail1, would move the common source and reach VG
* through the gate capacitance of the VG-side input.
$filter

* input pair, VG inverting
XM1   D1    VG     T1   VSS $pair
XM2   D2    VREF_F T1   VSS $pair
XR1   VDD   D1     VSS  $load
XR2   VDD   D2     VSS  $load

* folded cascode
XM3   F1    D2    T2    VSS $fold
XM4   F2    D1    T2    VSS $fold
XM5   F1    VBP   VDD   VDD [kit::units $pu $m_source]
XM6   F2    VBP   VDD   VDD [kit::units $pu $m_source]
XM7   X1    VBPC  F1    VDD [kit::units $pu $m_cascode]
XM8   GP    VBPC  F2    VDD [kit::units $pu $m_cascode]
XM9   X1    VBNC  Y1    VSS [kit::units $nu $m_cascode]
XM10  GN    VBNC  Y2    VSS [kit::units $nu $m_cascode]
XM11  Y1    X1    VSS   VSS [kit::units $nm $m_cascode]
XM12  Y2    X1    VSS   VSS [kit::units $nm $m_cascode]

* class-AB control and its replica stacks
XMFP  GN    VBPAB GP    VDD [kit::units $po $m_float]
XMFN  GP    VBNAB GN    VSS [kit::units $no $m_float]
XPB1  PA    PA    VDD   VDD $po
XPB2  VBPAB VBPAB PA    VDD $po
XNB2  VBNAB VBNAB NA    VSS $no
XNB1  NA    NA    VSS   VSS $no

* output stage
XMPO  OUT   GP    VDD   VDD [kit::units $po $m_out]
XMNO  OUT   GN    VSS   VSS [kit::units $no $m_out]

* Miller capacitors and C_F, top plates first
XCM1  GP    OUT   $miller
XCM2  GN    OUT   $miller
XCF   VG    OUT   ${prefix}cap_mim_m3_1 w=$cf_side l=$cf_side

.ends tia_amp
}]]
}
