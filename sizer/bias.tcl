#==============================================================================
# bias.tcl   bias cell sizing, predictions and netlist
#==============================================================================

namespace eval bias {
    variable k  1.380649e-23
    variable q  1.602176634e-19

    # Core, output and divider-stack devices are drawn 10 um wide, the width
    # of the gm/ID tables, because narrow lvt devices carry up to a quarter
    # less current than the tables give.
    variable w_core   10
    variable p_unit   {pfet_01v8_lvt 10 2}
    variable stack    10

    # low-current line, ratios only
    variable p_low    {pfet_01v8_lvt 1 4}
    variable n_low    {nfet_01v8_lvt 1 4}

    # Supply detector, a pMOS and an nMOS diode in series from VDD to VSS,
    # whose nMOS is mirrored against one unit of the low-current line. Two
    # units in series charge the timing capacitor, about half a unit.
    variable det_p    {pfet_01v8 1 4}
    variable det_n    {nfet_01v8 1 4}
    variable reset    {nfet_01v8 0.42 1}

    # start-up, power-on pulse and VREF_F switch
    variable pullup   {pfet_01v8 0.42 20}
    variable kick     {nfet_01v8 1 1}
    variable inv_n    {nfet_01v8 0.42 1}
    variable inv_p    {pfet_01v8_lvt 0.42 1}
    variable switch_n {nfet_01v8_lvt 1 0.5}
    variable switch_p {pfet_01v8_lvt 2 0.5}

    # VREF_F and VREF_F1 pseudo-resistor length and MOS capacitor
    variable pr_l     1
    variable c_l      10

    # Inversion capacitance of the thin oxide at VDD/2, about 0.9 of
    # eps_ox / t_ox for t_ox = 4.148 nm in the kit's models.
    variable c_inv    7.5e-15

    # IBIAS diode of every amplifier
    variable load     {nfet_01v8 2 1}

    # V_DS of the gm/ID tables
    variable vds_table 0.9

    # tables and curves read so far
    variable loaded
    variable curves
}

#------------------------------------------------------------------------------
# Kit helpers
#------------------------------------------------------------------------------

# res_xhigh_po of width w and length l (um) at a res corner and temperature,
# from the kit's body and head equations. ngspice drops the temperature
# coefficients of the body, whose value depends on its own voltage, and
# keeps those of the heads, so body_tc = 0 gives the simulated resistance
# and 1 the one the kit's model card describes.
proc bias::res_xhigh_po {w l {corner nom} {temp 27} {body_tc 0}} {
    set rs   [kit::corner_value parameters_res_$corner.spice sw_sky130_fd_pr__res_xhigh_po_rs]
    set head [kit::corner_value parameters_res_$corner.spice sw_poly_head_res]
    set leff [expr {$l - 0.0592}]
    set weff [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0.0)}]
    set dt   [expr {$temp - 25.0}]
    set tc1  [expr {$body_tc ? -1.47e-3 - 5e-7 * $rs : 0.0}]
    set tc2  [expr {$body_tc ? 2.7e-6 : 0.0}]
    set body [expr {$rs * $leff / $weff * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt)}]
    set end  [expr {188.2 / ($weff + 1.41) * $head * (1.0 - 4.3e-4 * $dt - 1.3e-5 * $dt * $dt)}]
    expr {$body + 2.0 * $end}
}

# length for a resistance at the nominal corner and 27 C
proc bias::res_length {w r} {
    set low 0.5
    set high 2000.0
    if {$r <= [res_xhigh_po $w $low] || $r >= [res_xhigh_po $w $high]} {
        error "a res_xhigh_po of $r Ohm at w = $w um needs a length outside $low to $high um"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[res_xhigh_po $w $middle] < $r} {
            set low $middle
        } else {
            set high $middle
        }
    }
    format %.2f [expr {($low + $high) / 2.0}]
}

#------------------------------------------------------------------------------
# Table helpers
#------------------------------------------------------------------------------

# tables of one device corner, named process_temperature, read once
proc bias::tables {corner} {
    variable loaded
    set name [dict get $corner process]_[format %g [dict get $corner temp]]
    set tables [dict create]
    foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        set path [file join $::sizer_root gmid tables $device.$name.txt]
        if {![info exists loaded($path)]} {
            set loaded($path) [gmid::load $path]
        }
        dict set tables $device $loaded($path)
    }
    return $tables
}

# Columns of one length, with the logarithms of I_D/W and g_ch/W. Currents
# are interpolated on a log scale, because I_D/W nearly doubles from row to
# row in weak inversion.
proc bias::curve {table length} {
    variable curves
    set key [list [dict get $table file] $length]
    if {[info exists curves($key)]} {
        return $curves($key)
    }
    set curve [dict create]
    foreach name [dict get $table columns] {
        dict set curve $name {}
    }
    foreach row [gmid::rows $table $length] {
        foreach name [dict get $table columns] value $row {
            dict lappend curve $name $value
        }
    }
    dict set curve ln_id [lmap value [dict get $curve id_w] {expr {log($value)}}]
    dict set curve ln_gch [lmap value [dict get $curve gch_w] {expr {log($value)}}]
    foreach name {vgs_v ln_id} {
        set previous ""
        foreach value [dict get $curve $name] {
            if {$previous ne "" && $value <= $previous} {
                error "$name of [dict get $table file] does not rise with V_GS at L = $length um"
            }
            set previous $value
        }
    }
    dict set curve file [dict get $table file]
    dict set curve length $length
    set curves($key) $curve
}

# linear interpolation on a rising axis
proc bias::lookup {curve axis name x} {
    set xs [dict get $curve $axis]
    set ys [dict get $curve $name]
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs $low] || $x > [lindex $xs $high]} {
        error "$name by $axis: $x lies outside [dict get $curve file] at L = [dict get $curve length] um"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    foreach index [list $low $high] {
        if {[lindex $ys $index] eq $gmid::marker} {
            error "$name by $axis: no value at $x in [dict get $curve file] at L = [dict get $curve length] um,\
                because a bracketing row is marked $gmid::marker"
        }
    }
    set x0 [lindex $xs $low]
    set y0 [lindex $ys $low]
    expr {$y0 + ([lindex $ys $high] - $y0) * ($x - $x0) / ([lindex $xs $high] - $x0)}
}

proc bias::at_current {table length id_w name} {
    lookup [curve $table $length] ln_id $name [expr {log($id_w)}]
}

proc bias::at_gate {table length vgs name} {
    set curve [curve $table $length]
    if {$name in {id_w gch_w}} {
        return [expr {exp([lookup $curve vgs_v [string map {id_w ln_id gch_w ln_gch} $name] $vgs])}]
    }
    lookup $curve vgs_v $name $vgs
}

# V_GS at a current density and a V_DS other than the table's, shifted by
# the drain's pull, dV_DS / (gm/gds)
proc bias::vgs_at {table length id_w vds} {
    variable vds_table
    set vgs [at_current $table $length $id_w vgs_v]
    expr {$vgs + ($vds_table - $vds) / [at_current $table $length $id_w gm_gds]}
}

# current gain of a mirror output whose V_DS is dv above its diode's
proc bias::pull {table length id_w dv} {
    expr {1.0 + $dv * [at_current $table $length $id_w gm_id] / [at_current $table $length $id_w gm_gds]}
}

# I_D/W at V_GS, carried on as a straight line past the last row. Only
# the start-up pull-up uses it, whose V_SG is the supply, up to 1.98 V.
proc bias::current_beyond {table length vgs} {
    set curve [curve $table $length]
    set x [dict get $curve vgs_v]
    set y [dict get $curve id_w]
    if {$vgs <= [lindex $x end]} {
        return [at_gate $table $length $vgs id_w]
    }
    set slope [expr {([lindex $y end] - [lindex $y end-1]) / ([lindex $x end] - [lindex $x end-1])}]
    expr {[lindex $y end] + $slope * ($vgs - [lindex $x end])}
}

# slope factor n from the weak-inversion plateau, gm/ID = 1 / (n V_T)
proc bias::slope {table length temp} {
    variable k
    variable q
    set peak [tcl::mathfunc::max {*}[dict get [curve $table $length] gm_id]]
    expr {$q / ($k * ($temp + 273.15) * $peak)}
}

# Drain current at a small V_DS with the body on the source, as the forward
# current less the reverse one, I(V_GS) - I(V_GS - n V_DS), scaled to the
# table's own current at V_DS = 10 mV. The small-signal conductance at
# V_DS = 0 follows the same way. Returns both.
proc bias::triode {table length width vgs vds temp} {
    set n [slope $table $length $temp]
    set forward [at_gate $table $length $vgs id_w]
    set scale [expr {0.01 * [at_gate $table $length $vgs gch_w] / ($forward - [at_gate $table $length [expr {$vgs - 0.01 * $n}] id_w])}]
    set current [expr {$width * $scale * ($forward - [at_gate $table $length [expr {$vgs - $n * $vds}] id_w])}]
    set conductance [expr {$width * $scale * $n * [at_gate $table $length $vgs gm_id] * $forward}]
    list $current $conductance
}

#------------------------------------------------------------------------------
# Core
#------------------------------------------------------------------------------

# The beta multiplier with its drain voltages. I2 flows in the PMOS diode
# and the degenerated device N2, I1 in the NMOS diode N1. N2 sits in its
# own p-well on its source, so the tables hold without body effect.
proc bias::core {tables sizes vdd r_ref} {
    variable w_core
    variable p_unit
    variable vds_table
    dict for {name value} $sizes {
        set [string map {bias. ""} $name] $value
    }
    set nlvt [dict get $tables nfet_01v8_lvt]
    set plvt [dict get $tables [lindex $p_unit 0]]
    lassign $p_unit - p_w p_l
    set w1 [expr {$m_n1 * $w_core}]
    set w2 [expr {$m_n2 * $w_core}]

    set low 1e-8
    set high 1e-4
    for {set step 0} {$step < 60} {incr step} {
        set i2 [expr {sqrt($low * $high)}]
        set vsg [at_current $plvt $p_l [expr {$i2 / $p_w}] vgs_v]
        set vgs1 $vds_table
        for {set pass 0} {$pass < 3} {incr pass} {
            set i1 [expr {$i2 * [pull $plvt $p_l [expr {$i2 / $p_w}] [expr {$vdd - $vgs1 - $vsg}]]}]
            set vgs1 [vgs_at $nlvt $l_ref [expr {$i1 / $w1}] $vgs1]
        }
        set vgs2 [vgs_at $nlvt $l_ref [expr {$i2 / $w2}] [expr {$vdd - $vsg - $i2 * $r_ref}]]
        if {$vgs1 - $vgs2 > $i2 * $r_ref} {
            set low $i2
        } else {
            set high $i2
        }
    }
    dict create i1 $i1 i2 $i2 vgs1 $vgs1 vsg $vsg
}

# each output into the IBIAS diode of an amplifier
proc bias::output {tables sizes vdd core} {
    variable p_unit
    variable load
    lassign $p_unit - p_w p_l
    lassign $load device load_w load_l
    set plvt [dict get $tables [lindex $p_unit 0]]
    set i2 [dict get $core i2]
    set m [dict get $sizes bias.m_out]
    set i_out [expr {$m * $i2}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set v_load [at_current [dict get $tables $device] $load_l [expr {$i_out / $load_w}] vgs_v]
        set dv [expr {$vdd - $v_load - [dict get $core vsg]}]
        set i_out [expr {$m * $i2 * [pull $plvt $p_l [expr {$i2 / $p_w}] $dv]}]
    }
    return $i_out
}

#------------------------------------------------------------------------------
# Replica of M_a
#------------------------------------------------------------------------------

# The stack of core units is taken as one device ten times as long, whose
# drain voltage barely matters, so it carries a tenth of a unit's current.
# The loop holds the replica's V_DS at the drop of R_x, which is drawn as
# R1, and its current at one unit of the low-current line.
proc bias::replica {targets tables sizes vdd temp res i1 body_tc} {
    variable stack
    variable p_low
    dict for {name value} $sizes {
        set [string map {bias. ""} $name] $value
    }
    set n [targets::positive $targets servo.n]
    set lvt  [dict get $tables nfet_01v8_lvt]
    set plvt [dict get $tables [lindex $p_low 0]]
    lassign $p_low - low_w low_l

    set i_stack [expr {$i1 / $m_n1 / $stack}]
    set i_unit [expr {$i_stack / $m_low}]
    set id_w [expr {$i_unit / $low_w}]
    set vsg [at_current $plvt $low_l $id_w vgs_v]
    set r_x [expr {$n_r1 * [res_xhigh_po $w_res $l_r1 $res $temp $body_tc]}]
    set vref [expr {$vdd / 2.0}]
    set vds [expr {$m_x * $r_x * $i_unit * [pull $plvt $low_l $id_w [expr {$vdd - $vref - $vsg}]]}]

    set vgs 0.4
    for {set pass 0} {$pass < 2} {incr pass} {
        set i_rep [expr {$i_unit * [pull $plvt $low_l $id_w [expr {$vdd - $vref - $vgs - $vsg}]]}]
        set low [expr {2.0 * $vds + 0.01}]
        set high 1.2
        if {[lindex [triode $lvt $ma_l $ma_w $high $vds $temp] 0] < $i_rep} {
            error "the replica can't carry [format %.3g $i_rep] A at V_DS = [format %.4f $vds] V"
        }
        for {set step 0} {$step < 40} {incr step} {
            set vgs [expr {($low + $high) / 2.0}]
            if {[lindex [triode $lvt $ma_l $ma_w $vgs $vds $temp] 0] < $i_rep} {
                set low $vgs
            } else {
                set high $vgs
            }
        }
    }
    set r_unit [expr {1.0 / [lindex [triode $lvt $ma_l $ma_w $vgs $vds $temp] 1]}]
    dict create i_stack $i_stack i_unit $i_unit i_rep $i_rep vds_rep $vds vgs_ma $vgs \
        r_ma [expr {$r_unit / $n}] r1 $r_x ma_ratio [expr {$r_unit / ($n * $r_x)}]
}

#------------------------------------------------------------------------------
# Supply detector
#------------------------------------------------------------------------------

# V_SG of the pMOS diode and V_GS of the nMOS diode at one current
proc bias::stack_voltage {tables current} {
    variable det_p
    variable det_n
    lassign $det_p p_device p_w p_l
    lassign $det_n n_device n_w n_l
    expr {[at_current [dict get $tables $p_device] $p_l [expr {$current / $p_w}] vgs_v] \
        + [at_current [dict get $tables $n_device] $n_l [expr {$current / $n_w}] vgs_v]}
}

# The detector trips where the stack's current, mirrored k times, equals
# the pull-up unit of the low-current line, whose V_SD is then about half
# of VDD. Returns the threshold and the stack's current at vdd.
proc bias::detector {tables k vdd i_unit} {
    variable p_low
    variable det_p
    variable det_n
    lassign $p_low device low_w low_l
    set plvt [dict get $tables $device]
    set id_w [expr {$i_unit / $low_w}]
    set vsg [at_current $plvt $low_l $id_w vgs_v]
    set v_det $vdd
    for {set pass 0} {$pass < 3} {incr pass} {
        set i_pullup [expr {$i_unit * [pull $plvt $low_l $id_w [expr {$v_det / 2.0 - $vsg}]]}]
        set v_det [stack_voltage $tables [expr {$i_pullup / $k}]]
    }

    # stack current at vdd, bisected within the rows of both tables
    set low 0
    set high 0
    foreach spec [list $det_p $det_n] {
        lassign $spec name width length
        set currents [dict get [curve [dict get $tables $name] $length] id_w]
        set low [expr {max($low, [lindex $currents 0] * $width)}]
        set high [expr {$high == 0 ? [lindex $currents end] * $width : min($high, [lindex $currents end] * $width)}]
    }
    if {[stack_voltage $tables $high] < $vdd} {
        error "the detector's stack takes more current at [format %.2f $vdd] V than its tables hold"
    }
    for {set step 0} {$step < 60} {incr step} {
        set i_det [expr {sqrt($low * $high)}]
        if {[stack_voltage $tables $i_det] < $vdd} {
            set low $i_det
        } else {
            set high $i_det
        }
    }
    dict create v_det $v_det i_det $i_det
}

# table corners as gmid/corners.txt names them, each a dict of process and
# temperature
proc bias::table_corners {} {
    set path [file join $::sizer_root gmid corners.txt]
    if {![file readable $path]} {
        error "table corners file $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set corners {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(tt|ss|ff|sf|fs)\s+(-?[0-9.]+)\s} "$line " -> name process temp]} {
            error "$path:$number: can't read '$line'"
        }
        lappend corners [dict create name $name process $process temp $temp]
    }
    return $corners
}

#------------------------------------------------------------------------------
# Predictions
#------------------------------------------------------------------------------

# Figures of the cell at one corner. With body_tc = 0 the resistors are
# taken as ngspice simulates them, and with 1 as the kit's model card
# describes them, falling about 0.25 % per kelvin.
proc bias::predict {targets sizes corner {body_tc 0}} {
    variable pullup
    variable c_l
    variable c_inv
    foreach key {process vdd temp res cap} {
        if {![dict exists $corner $key]} {
            error "a corner without $key can't be predicted"
        }
    }
    set vdd  [dict get $corner vdd]
    set temp [dict get $corner temp]
    set res  [dict get $corner res]
    set tables [tables $corner]
    dict for {name value} $sizes {
        set [string map {bias. ""} $name] $value
    }

    set core [core $tables $sizes $vdd [res_xhigh_po $w_res $l_rref $res $temp $body_tc]]
    set i1 [dict get $core i1]
    set i2 [dict get $core i2]
    set i_out [output $tables $sizes $vdd $core]
    set replica [replica $targets $tables $sizes $vdd $temp $res $i1 $body_tc]
    set i_unit [dict get $replica i_unit]

    # supply of the cell itself, without its outputs
    set i_div [expr {$vdd / (2.0 * [res_xhigh_po $w_res $l_div $res $temp $body_tc])}]
    # The pull-up is scaled from the 4 um rows as 1/L. Its narrow width
    # leaves the figure about a quarter low, a percent of the supply.
    lassign $pullup device pu_w pu_l
    set i_pullup [expr {[current_beyond [dict get $tables $device] 4 $vdd] * $pu_w * 4.0 / $pu_l}]
    set detector [detector $tables $det_k $vdd $i_unit]
    set i_line [expr {[dict get $replica i_stack] + ($m_x + 3) * $i_unit}]
    set idd_own [expr {$i1 + $i2 + 2.0 * $i_div + $i_pullup + $i_line + [dict get $detector i_det]}]

    # delay after the threshold, until the timing capacitor reaches VDD/2
    lassign [kit::mim [dict get $corner cap]] ca dw
    set t_delay [expr {$ct_m * $ca * pow($ct_side + $dw, 2) * $vdd / 2.0 / ($i_unit / 2.0)}]

    # VREF_F and VREF_F1 filters, both pseudo-resistor devices at zero bias
    set g_w [at_gate [dict get $tables nfet_01v8_lvt] $pr_l 0 gch_w]
    set tau [expr {$c_inv * $cf_w * $c_l * $cf_m / (2.0 * $pr_w * $g_w)}]
    set tau1 [expr {$c_inv * $cf_w * $c_l * $cf1_m / (2.0 * $pr1_w * $g_w)}]

    dict create \
        i_ref    $i2 \
        i_a0     $i_out \
        i_oa1    $i_out \
        i_oa2    $i_out \
        i_div    $i_div \
        i_pullup $i_pullup \
        i_unit   $i_unit \
        i_rep    [dict get $replica i_rep] \
        idd_own  $idd_own \
        idd      [expr {$idd_own + 3.0 * $i_out}] \
        vref     [expr {$vdd / 2.0}] \
        vds_rep  [dict get $replica vds_rep] \
        r_ma     [dict get $replica r_ma] \
        r1       [dict get $replica r1] \
        ma_ratio [dict get $replica ma_ratio] \
        vgs_ma   [dict get $replica vgs_ma] \
        v_det    [dict get $detector v_det] \
        i_det    [dict get $detector i_det] \
        t_delay  $t_delay \
        tau_filt $tau \
        tau_filt1 $tau1
}

# Netlist lines of count equal resistor segments in series from one node to
# another, the inner nodes named by a prefix, as R1 and its replica are drawn
proc bias::segments {name from to inner count card} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        set left [expr {$i == 1 ? $from : "$inner[expr {$i - 1}]"}]
        set right [expr {$i == $count ? $to : "$inner$i"}]
        lappend lines [format "%-5s %-5s %-5s VSS       %s" $name$i $left $right $card]
    }
    join $lines \n
}

# MOS capacitance of the VREF_F filter
proc bias::filter_capacitance {sizes {count bias.cf_m}} {
    variable c_inv
    variable c_l
    expr {$c_inv * [dict get $sizes bias.cf_w] * $c_l * [dict get $sizes $count]}
}

# inversion capacitance of the thin oxide per um2
proc bias::inversion_capacitance {} {
    variable c_inv
    return $c_inv
}

# Small-signal resistance at VGA at 10 Hz, from ngspice on the cell with its
# outputs into reference diodes
proc bias::vga_resistance {sizes corner folder} {
    variable load
    lassign $load device load_w load_l
    set card "sky130_fd_pr__$device w=$load_w l=$load_l"
    set lines [list "VGA output resistance" {*}[spice::model_lines $corner] ".temp [dict get $corner temp]" \
        [bias::netlist $sizes] "vdd vdd 0 [dict get $corner vdd]" \
        "xbias vdd 0 vref vref_f vref_f1 ib0 ib1 ib2 vga bias" \
        "x0 ib0 ib0 0 0 $card" "x1 ib1 ib1 0 0 $card" "x2 ib2 ib2 0 0 $card" \
        "iac 0 vga dc 0 ac 1" .control op "ac lin 1 10 10" "let r_vga = mag(v(vga))" "print r_vga" .endc .end]
    dict get [spice::values [spice::run $folder vga [join $lines \n]] r_vga] r_vga
}

# pMOS unit of the core and outputs
proc bias::core_unit {} {
    variable p_unit
    return $p_unit
}

#------------------------------------------------------------------------------
# Sizing
#------------------------------------------------------------------------------

proc bias::whole {value message} {
    if {abs($value - round($value)) > 1e-6 * abs($value) || round($value) < 1} {
        error $message
    }
    expr {int(round($value))}
}

proc bias::size {targets} {
    variable w_core
    variable stack
    variable pr_l
    variable c_l
    variable c_inv
    foreach name {vdd i_ref i_out l_ref gm_id_ref k_ref w_res i_div i_unit ma_w ma_l ma_ratio c_filt tau_filt
        c_filt1 tau_filt1 v_det t_delay c_vga} {
        set $name [targets::positive $targets bias.$name]
    }
    set r1 [targets::positive $targets servo.r1]
    set n_r1 [whole [targets::positive $targets servo.r1_segments] "servo.r1_segments must be a whole number"]
    set k_ref [whole $k_ref "bias.k_ref must be a whole number, got $k_ref"]
    set m_out [whole [expr {$i_out / $i_ref}] "bias.i_out must be a whole multiple of bias.i_ref"]
    set tt [dict create name tt process tt vdd $vdd temp 27 res nom cap nom]
    set tables [tables $tt]
    set lvt [dict get $tables nfet_01v8_lvt]

    # core devices from gm/ID, in units of the table width
    set w1 [expr {$i_ref / [gmid::at_gm_id $lvt $l_ref $gm_id_ref id_w]}]
    set m_n1 [expr {max(1, int(round($w1 / $w_core)))}]
    set m_low [expr {max(1, int(round($i_ref / $m_n1 / $stack / $i_unit)))}]
    set cf_m [expr {max(1, int(round($c_filt / ($c_inv * $w_core * $c_l))))}]
    set cf1_m [expr {max(1, int(round($c_filt1 / ($c_inv * $w_core * $c_l))))}]

    set sizes [dict create \
        bias.l_ref    [format %g $l_ref] \
        bias.m_n1     $m_n1 \
        bias.m_n2     [expr {$k_ref * $m_n1}] \
        bias.w_res    [format %g $w_res] \
        bias.l_rref   0 \
        bias.m_out    $m_out \
        bias.l_div    [res_length $w_res [expr {$vdd / 2.0 / $i_div}]] \
        bias.m_low    $m_low \
        bias.ma_w     [format %g $ma_w] \
        bias.ma_l     [format %g $ma_l] \
        bias.l_r1     [res_length $w_res [expr {$r1 / $n_r1}]] \
        bias.n_r1     $n_r1 \
        bias.m_x      2 \
        bias.pr_w     0 \
        bias.pr_l     [format %g $pr_l] \
        bias.cf_w     $w_core \
        bias.cf_m     $cf_m \
        bias.pr1_w    0 \
        bias.cf1_m    $cf1_m \
        bias.cg_side  [format %.2f [expr {sqrt($c_vga / $c_inv)}]] \
        bias.det_k    1 \
        bias.ct_side  0 \
        bias.ct_m     1]

    # reference resistor for the output current at tt
    set low  [res_xhigh_po $w_res 0.6]
    set high [res_xhigh_po $w_res 400]
    for {set step 0} {$step < 40} {incr step} {
        set r_ref [expr {sqrt($low * $high)}]
        if {[output $tables $sizes $vdd [core $tables $sizes $vdd $r_ref]] > $i_out} {
            set low $r_ref
        } else {
            set high $r_ref
        }
    }
    dict set sizes bias.l_rref [res_length $w_res $r_ref]

    # Units through R_x for R(M_a) / R1 nearest the target at tt. The ratio
    # rises with V_DS of the replica, so the search stops past the target.
    set i1 [dict get [core $tables $sizes $vdd [res_xhigh_po $w_res [dict get $sizes bias.l_rref]]] i1]
    set best ""
    for {set m_x 2} {$m_x <= 60} {incr m_x} {
        dict set sizes bias.m_x $m_x
        set replica [replica $targets $tables $sizes $vdd 27 nom $i1 0]
        set miss [expr {abs(log([dict get $replica ma_ratio] / $ma_ratio))}]
        if {$best eq "" || $miss < [lindex $best 1]} {
            set best [list $m_x $miss $replica]
        }
        if {[dict get $replica ma_ratio] > $ma_ratio} {
            break
        }
    }
    if {[lindex $best 1] > log(1.1)} {
        error "no count of replica units gives R(M_a) / R1 within 10 % of $ma_ratio"
    }
    lassign $best m_x - replica
    dict set sizes bias.m_x $m_x

    # VREF_F and VREF_F1 pseudo-resistors for the filters' time constants
    # at tt
    set g_w [at_gate $lvt $pr_l 0 gch_w]
    foreach {name count tau} [list pr_w $cf_m $tau_filt pr1_w $cf1_m $tau_filt1] {
        set c_f [expr {$c_inv * $w_core * $c_l * $count}]
        dict set sizes bias.$name [format %.2f [expr {max(0.42, $c_f / (2.0 * $tau * $g_w))}]]
    }

    # Detector mirror for the highest threshold that stays at or below
    # bias.v_det at every corner of the tables, where a larger mirror
    # lowers the threshold.
    set worst ""
    for {set k 1} {$k <= 16} {incr k} {
        dict set sizes bias.det_k $k
        set worst 0.0
        foreach table [table_corners] {
            set corner [dict merge {vdd 1.8 res nom cap nom} $table]
            set worst [expr {max($worst, [dict get [predict $targets $sizes $corner] v_det])}]
        }
        if {$worst <= $v_det} {
            break
        }
    }
    if {$worst > $v_det} {
        error "no detector mirror up to 16 keeps the threshold at or below $v_det V, the worst is [format %.3f $worst] V"
    }

    # timing capacitor, charged by half a unit until VDD/2
    set c_t [expr {$t_delay * [dict get $replica i_unit] / 2.0 / ($vdd / 2.0)}]
    lassign [kit::mim_units $c_t] ct_side ct_m
    dict set sizes bias.ct_side $ct_side
    dict set sizes bias.ct_m $ct_m
    return $sizes
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

proc bias::netlist {sizes} {
    variable w_core
    variable p_unit
    variable p_low
    variable n_low
    variable stack
    variable det_p
    variable det_n
    variable reset
    variable pullup
    variable kick
    variable inv_n
    variable inv_p
    variable switch_n
    variable switch_p
    variable c_l
    dict for {name value} $sizes {
        set [string map {bias. ""} $name] $value
    }
    set prefix sky130_fd_pr__
    foreach name {p_unit p_low n_low det_p det_n reset pullup kick inv_n inv_p switch_n switch_p} {
        lassign [set $name] device width length
        set card($name) "$prefix$device w=$width l=$length"
    }
    set core "${prefix}nfet_01v8_lvt w=$w_core l=$l_ref"
    set unit "${prefix}nfet_01v8_lvt w=$ma_w l=$ma_l"
    set res  "${prefix}res_xhigh_po w=$w_res"
    set mos  "${prefix}nfet_01v8"

    set lines {}
    for {set i 1} {$i <= $stack} {incr i} {
        set top [expr {$i == 1 ? "VL" : "DV[expr {$i - 1}]"}]
        set bottom [expr {$i == $stack ? "VSS" : "DV$i"}]
        lappend lines [format "%-5s %-5s VN    %-5s VSS %s" XDV$i $top $bottom $core]
    }
    set divider [join $lines \n]

    # R_x in the segments of R1
    set r_x [segments XRX VX VC RX $n_r1 "$res l=$l_r1"]

    return [string trimleft [subst {
*==============================================================================
* bias.spice   bias cell, written by the sizer
*==============================================================================

.subckt bias VDD VSS VREF VREF_F VREF_F1 IB_A0 IB_OA1 IB_OA2 VGA

* beta multiplier, N2 in its own p-well on NR
XN1   VN    VN    VSS   VSS [kit::units $core $m_n1]
XN2   VP    VN    NR    NR  [kit::units $core $m_n2]
XRR   NR    VSS   VSS       $res l=$l_rref
XP1   VP    VP    VDD   VDD $card(p_unit)
XP2   VN    VP    VDD   VDD $card(p_unit)

* outputs to the amplifiers
XIA0  IB_A0  VP   VDD   VDD [kit::units $card(p_unit) $m_out]
XIO1  IB_OA1 VP   VDD   VDD [kit::units $card(p_unit) $m_out]
XIO2  IB_OA2 VP   VDD   VDD [kit::units $card(p_unit) $m_out]

* start-up
XSP   SU    VSS   VDD   VDD $card(pullup)
XSD   SU    VN    VSS   VSS $core
XST   VP    SU    VSS   VSS $card(kick)

* VREF divider and its copy for the replica
XRD1  VDD   VREF  VSS       $res l=$l_div
XRD2  VREF  VSS   VSS       $res l=$l_div
XRC1  VDD   VC    VSS       $res l=$l_div
XRC2  VC    VSS   VSS       $res l=$l_div

* low-current line
$divider
XPL   VL    VL    VDD   VDD [kit::units $card(p_low) $m_low]

* replica of M_a, all in one p-well on VC
XPY   VGA   VL    VDD   VDD $card(p_low)
XPG   GF    VL    VDD   VDD $card(p_low)
XPX   VX    VL    VDD   VDD [kit::units $card(p_low) [expr {$m_x - 1}]]
$r_x
XMG   GF    GF    VX    VC  $unit
XMF   VGA   GF    VD    VC  $unit
XMR   VD    VGA   VC    VC  $unit
XCG   VSS   VGA   VSS   VSS $mos w=$cg_side l=$cg_side

* return of the replica current from VC
XPK   K2    VL    VDD   VDD $card(p_low)
XNK2  K2    K2    K1    VSS $card(n_low)
XNK1  K1    K1    VSS   VSS $card(n_low)
XNS2  VC    K2    KS    VSS [kit::units $card(n_low) [expr {$m_x + 1}]]
XNS1  KS    K1    VSS   VSS [kit::units $card(n_low) [expr {$m_x + 1}]]

* Supply detector. DY falls once VDD passes the V_GS of both diodes, where
* the mirror of the stack outweighs one unit of the low-current line.
XDP   DA    DA    VDD   VDD $card(det_p)
XDN   DA    DA    VSS   VSS $card(det_n)
XDM   DY    DA    VSS   VSS [kit::units $card(det_n) $det_k]
XDU   DY    VL    VDD   VDD $card(p_low)

* Delay, which starts when DY falls and holds VREF_F and VREF_F1 on VREF
* until A0 and the servo have settled. DY resets the timing capacitor
* whenever VDD is below the threshold.
XPT1  PM    VL    VDD   VDD $card(p_low)
XPT2  PT    VL    PM    VDD $card(p_low)
XCT   PT    VSS   [kit::units "${prefix}cap_mim_m3_1 w=$ct_side l=$ct_side" $ct_m]
XRS   PT    DY    VSS   VSS $card(reset)
XI1P  POR   PT    VDD   VDD $card(inv_p)
XI1N  POR   PT    VSS   VSS $card(inv_n)
XI2P  PORB  POR   VDD   VDD $card(inv_p)
XI2N  PORB  POR   VSS   VSS $card(inv_n)

* VREF_F filter, pseudo-resistor in deep n-well, shorted during the delay
XSWN  VREF  POR   VREF_F VSS $card(switch_n)
XSWP  VREF  PORB  VREF_F VDD $card(switch_p)
XPRA  VREF  VREF  VREF_F VREF_F ${prefix}nfet_01v8_lvt w=$pr_w l=$pr_l
XPRB  VREF_F VREF_F VREF VREF   ${prefix}nfet_01v8_lvt w=$pr_w l=$pr_l
XCF   VSS   VREF_F VSS  VSS [kit::units "$mos w=$cf_w l=$c_l" $cf_m]

* OA_1's own copy, VREF_F1, filtered again from VREF_F, so that OA_1 puts
* no ripple of RA on A0's reference
XSWN1 VREF  POR   VREF_F1 VSS $card(switch_n)
XSWP1 VREF  PORB  VREF_F1 VDD $card(switch_p)
XPRC  VREF_F VREF_F VREF_F1 VREF_F1 ${prefix}nfet_01v8_lvt w=$pr1_w l=$pr_l
XPRD  VREF_F1 VREF_F1 VREF_F VREF_F ${prefix}nfet_01v8_lvt w=$pr1_w l=$pr_l
XCF1  VSS   VREF_F1 VSS  VSS [kit::units "$mos w=$cf_w l=$c_l" $cf1_m]

.ends bias
}]]
}
