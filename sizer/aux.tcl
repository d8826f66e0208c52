#==============================================================================
# aux.tcl   two-stage Miller amplifier OA_1 and OA_2
#==============================================================================

namespace eval aux {
    variable pi [expr {acos(-1)}]
    variable k  1.380649e-23

    # Reference diode and sinks, 10 uA each, long for less 1/f noise in the
    # tail, whose noise reaches VREF_F through the pair
    variable n_unit {nfet_01v8 8 4}
}

#------------------------------------------------------------------------------
# Ripple on RA
#------------------------------------------------------------------------------

# RA carries the error of OA_1 when OUT moves by v_out through R1. M_a and
# the capacitor C_RA from RA to RS are OA_1's feedback, so with an
# integrator A = f_u / jf the node equation at RA gives
#   v_ra = v_out / R1 / (1/R1 + (1 + A) (1/R_Ma + j w C_RA) + j w C_in).
proc aux::ripple {v_out r1 r_ma c_ra c_in f_u f} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    # 1 + A = 1 - j f_u / f
    set a_re 1.0
    set a_im [expr {-$f_u / $f}]
    set y_re [expr {1.0 / $r_ma}]
    set y_im [expr {$w * $c_ra}]
    set re [expr {1.0 / $r1 + $a_re * $y_re - $a_im * $y_im}]
    set im [expr {$a_re * $y_im + $a_im * $y_re + $w * $c_in}]
    expr {$v_out / $r1 / hypot($re, $im)}
}

# Greatest ripple over the band, on a log grid of 20 points a decade, and
# the frequency where it lies.
proc aux::worst_ripple {v_out r1 r_ma c_ra c_in f_u f_low f_high} {
    set worst 0.0
    set where $f_low
    set steps [expr {int(ceil(20 * log10($f_high / $f_low)))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set f [expr {$f_low * pow($f_high / $f_low, double($i) / $steps)}]
        set value [ripple $v_out $r1 $r_ma $c_ra $c_in $f_u $f]
        if {$value > $worst} {
            set worst $value
            set where $f
        }
    }
    list $worst $where
}

#------------------------------------------------------------------------------
# Mismatch
#------------------------------------------------------------------------------

# Pelgrom coefficient of a device's threshold, in V um, from the kit
proc aux::pelgrom {device} {
    set text [kit::parameter_file models_global.spice]
    if {![regexp [format {(?n)^\+?\s*sw_mm_vth0_sky130_fd_pr__%s\s*=\s*([-+0-9.eE]+)} $device] $text -> value]} {
        error "the kit gives no threshold mismatch for $device"
    }
    expr {double($value)}
}

# Input offset sigma of the pair and its mirror load
proc aux::offset_sigma {a_pair w_pair l_pair a_mirror w_mirror l_mirror ratio} {
    expr {sqrt(2.0 * $a_pair * $a_pair / ($w_pair * $l_pair) \
        + 2.0 * $a_mirror * $a_mirror / ($w_mirror * $l_mirror) * $ratio * $ratio)}
}

#------------------------------------------------------------------------------
# Sizing
#------------------------------------------------------------------------------

# Sizes of one variant, from the shared aux.* targets and the variant's own
# (aux1.* for OA_1, aux2.* for OA_2). Every key starts with the variant.
proc aux::size {targets variant} {
    variable pi
    foreach name {i_ref l_pair l_mirror gm_id_mirror l_drive offset f_u} {
        set $name [targets::positive $targets aux.$name]
    }
    foreach name {i_pair i_out} {
        set $name [targets::positive $targets $variant.$name]
        set ratio [expr {[set $name] / $i_ref}]
        if {abs($ratio - round($ratio)) > 1e-6 * $ratio} {
            error "$variant.$name must be a whole multiple of aux.i_ref"
        }
    }
    set lvt  [gmid::load [file join $::sizer_root gmid tables nfet_01v8_lvt.tt_27.txt]]
    set plvt [gmid::load [file join $::sizer_root gmid tables pfet_01v8_lvt.tt_27.txt]]
    set a_pair [pelgrom nfet_01v8_lvt]
    set a_mirror [pelgrom pfet_01v8_lvt]

    # Mirror load in strong inversion, for its share of the offset. The
    # layout splits each side into four equal units, so the width comes in
    # steps of 0.04 um.
    set id_w_mirror [gmid::at_gm_id $plvt $l_mirror $gm_id_mirror id_w]
    set w_mirror [format %.2f [expr {round($i_pair / $id_w_mirror / 0.04) * 0.04}]]
    set mirror_term [expr {2.0 * $a_mirror * $a_mirror / ($w_mirror * $l_mirror)}]

    # Pair width from the offset target, gm/ID following the width. A wider
    # pair sits deeper in weak inversion, which shrinks the mirror's share,
    # so a width with no room left is doubled before it is given up.
    set width 10.0
    for {set step 0} {$step < 40} {incr step} {
        set gm_id [gmid::at_id_w $lvt $l_pair [expr {$i_pair / $width}] gm_id]
        set ratio [expr {$gm_id_mirror / $gm_id}]
        set room [expr {$offset * $offset - $mirror_term * $ratio * $ratio}]
        if {$room <= 0} {
            if {$width > 2000.0} {
                error "the mirror alone exceeds an offset sigma of $offset V; lengthen aux.l_mirror"
            }
            set width [expr {2.0 * $width}]
            continue
        }
        set width [expr {max(1.0, 2.0 * $a_pair * $a_pair / ($l_pair * $room))}]
    }
    # four units a side in the common-centroid rows of the layout
    lassign [amplifier::fingers $width 4] w_pair nf_pair
    set gm1 [expr {[gmid::at_id_w $lvt $l_pair [expr {$i_pair / $w_pair}] gm_id] * $i_pair}]

    # Miller capacitor from the unity-gain frequency
    set c_c [expr {$gm1 / (2.0 * $pi * $f_u)}]

    # output device at the mirror's V_SG, so stage 1 balances at tt
    set vsg [gmid::at_id_w $plvt $l_mirror [expr {$i_pair / $w_mirror}] vgs_v]
    set id_w_drive [gmid::at_vgs $plvt $l_drive $vsg id_w]
    lassign [amplifier::fingers [expr {$i_out / $id_w_drive}]] w_drive nf_drive
    set gm6 [expr {[gmid::at_id_w $plvt $l_drive [expr {$i_out / $w_drive}] gm_id] * $i_out}]

    # nulling resistor of 1.5 / gm6 puts a left-half-plane zero near the
    # output pole
    set l_zero [expr {round([amplifier::res_high_po_length 1.41 [expr {1.5 / $gm6}]] * 100.0) / 100.0}]

    dict create \
        $variant.w_pair   $w_pair \
        $variant.nf_pair  $nf_pair \
        $variant.l_pair   [format %g $l_pair] \
        $variant.w_mirror [format %g $w_mirror] \
        $variant.l_mirror [format %g $l_mirror] \
        $variant.w_drive  $w_drive \
        $variant.nf_drive $nf_drive \
        $variant.l_drive  [format %g $l_drive] \
        $variant.m_tail   [expr {round(2 * $i_pair / $i_ref)}] \
        $variant.m_out    [expr {round($i_out / $i_ref)}] \
        $variant.l_zero   [format %.2f $l_zero] \
        $variant.cc_side  [lindex [kit::mim_units $c_c] 0] \
        $variant.cc_m     [lindex [kit::mim_units $c_c] 1]
}

#------------------------------------------------------------------------------
# Predictions
#------------------------------------------------------------------------------

proc aux::predict {targets sizes variant corner res cap {vdd 1.8}} {
    variable pi
    variable k
    variable n_unit
    dict for {name value} $sizes {
        if {[string match $variant.* $name]} {
            set [string range $name [string length $variant.] end] $value
        }
    }
    set i_pair [targets::positive $targets $variant.i_pair]
    set i_out [targets::positive $targets $variant.i_out]
    set c_load [targets::positive $targets $variant.c_load]
    set lvt  [gmid::load [file join $::sizer_root gmid tables nfet_01v8_lvt.$corner.txt]]
    set plvt [gmid::load [file join $::sizer_root gmid tables pfet_01v8_lvt.$corner.txt]]
    set nfet [gmid::load [file join $::sizer_root gmid tables [lindex $n_unit 0].$corner.txt]]
    set temp [dict get {tt_27 27 ss_85 85 ff_85 85 ss_0 0} $corner]

    # The tail sits at the pair's common source, below its diode's V_DS,
    # so it carries less than its share of the reference.
    lassign $n_unit - nu_w nu_l
    set i_ref [targets::positive $targets aux.i_ref]
    set id_w_unit [expr {$i_ref / $nu_w}]
    set v_diode [gmid::at_id_w $nfet $nu_l $id_w_unit vgs_v]
    set v_tail [expr {$vdd / 2.0 - [gmid::at_id_w $lvt $l_pair [expr {$i_pair / $w_pair}] vgs_v]}]
    set i_pair [expr {$i_pair * (1.0 + ($v_tail - $v_diode) * [gmid::at_id_w $nfet $nu_l $id_w_unit gm_id] \
        / [gmid::gm_gds_at $nfet $nu_l $id_w_unit [expr {max($v_tail, 0.1)}]])}]

    set id_w1 [expr {$i_pair / $w_pair}]
    set id_w3 [expr {$i_pair / $w_mirror}]
    set id_w6 [expr {$i_out / $w_drive}]
    set gm1 [expr {[gmid::at_id_w $lvt $l_pair $id_w1 gm_id] * $i_pair}]
    set gm3 [expr {[gmid::at_id_w $plvt $l_mirror $id_w3 gm_id] * $i_pair}]
    set gm6 [expr {[gmid::at_id_w $plvt $l_drive $id_w6 gm_id] * $i_out}]
    set c_c [expr {$cc_m * [amplifier::mim $cc_side $cap]}]

    # poles: mirror node, output with pole splitting, nulling zero
    set c_a [expr {2.0 * $w_mirror * [gmid::at_id_w $plvt $l_mirror $id_w3 cgg_w] \
        + $w_pair * [gmid::at_id_w $lvt $l_pair $id_w1 cdb_w]}]
    set c_b [expr {$w_drive * [gmid::at_id_w $plvt $l_drive $id_w6 cgg_w] \
        + $w_mirror * [gmid::at_id_w $plvt $l_mirror $id_w3 cdb_w] \
        + $w_pair * [gmid::at_id_w $lvt $l_pair $id_w1 cdb_w]}]
    set f_u [expr {$gm1 / (2.0 * $pi * $c_c)}]
    set p_mirror [expr {$gm3 / (2.0 * $pi * $c_a)}]
    set p_out [expr {$gm6 * $c_c / (2.0 * $pi * ($c_b * $c_load + $c_c * ($c_b + $c_load)))}]
    set r_zero [amplifier::res_high_po 1.41 $l_zero $res]
    set zero [expr {1.0 / (2.0 * $pi * $c_c * ($r_zero - 1.0 / $gm6))}]

    # phase margin as a unity-gain follower
    set lag [expr {atan($f_u / $p_out) + atan($f_u / $p_mirror) - atan($f_u / (2.0 * $p_mirror)) - atan($f_u / $zero)}]
    set pm [expr {90.0 - $lag * 180.0 / $pi}]

    # input noise of the pair and its mirror
    set kt4 [expr {4.0 * $k * ($temp + 273.15)}]
    # input capacitance at INN, whose drain is the mirror diode
    set c_in [expr {$w_pair * ([gmid::at_id_w $lvt $l_pair $id_w1 cgg_w] / 2.0 \
        + [gmid::at_id_w $lvt $l_pair $id_w1 cgd_w] * (1.0 + $gm1 / $gm3))}]

    set result [dict create gm1 $gm1 gm6 $gm6 c_c $c_c c_in $c_in gbw $f_u p_mirror $p_mirror p_out $p_out zero $zero pm $pm \
        offset [offset_sigma [pelgrom nfet_01v8_lvt] $w_pair $l_pair [pelgrom pfet_01v8_lvt] $w_mirror $l_mirror [expr {$gm3 / $gm1}]] \
        supply [expr {2.0 * $i_pair + $i_out + [targets::positive $targets aux.i_ref]}]]
    foreach f {100k 500k} {
        set pair [gmid::input_noise $lvt $l_pair $id_w1 $f $temp $gm1 [expr {$w_pair * $l_pair}]]
        set mirror [expr {pow($gm3 / $gm1, 2) * [gmid::input_noise $plvt $l_mirror $id_w3 $f $temp $gm3 [expr {$w_mirror * $l_mirror}]]}]
        dict set result en_$f [expr {sqrt(2.0 * ($pair + $mirror))}]
    }
    return $result
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

proc aux::subcircuit {sizes variant name} {
    variable n_unit
    dict for {key value} $sizes {
        if {[string match $variant.* $key]} {
            set [string range $key [string length $variant.] end] $value
        }
    }
    set prefix sky130_fd_pr__
    lassign $n_unit nu nu_w nu_l
    set nu "$prefix$nu w=$nu_w l=$nu_l"
    set pair "${prefix}nfet_01v8_lvt w=$w_pair l=$l_pair nf=$nf_pair"
    set mirror "${prefix}pfet_01v8_lvt w=$w_mirror l=$l_mirror"
    set drive "${prefix}pfet_01v8_lvt w=$w_drive l=$l_drive nf=$nf_drive"

    set filter [amplifier::filter_lines [dict get $sizes aux.n_filter] [dict get $sizes aux.m_filter]]

    return [subst {.subckt $name INP INN OUT IBIAS VDD VSS

* reference and sinks
XB0   IBIAS IBIAS VSS VSS $nu
XT    T     TG    VSS VSS [kit::units $nu $m_tail]
XM7   OUT   TG    VSS VSS [kit::units $nu $m_out]

* Filter of the sinks' gate. The tail's noise moves the common source, and
* the gate capacitance of the VREF_F-side input passes it to VREF_F, which
* A0 also takes.
$filter

* input pair and mirror load
XM1   A     INN   T   VSS $pair
XM2   B     INP   T   VSS $pair
XM3   A     A     VDD VDD $mirror
XM4   B     A     VDD VDD $mirror

* second stage and compensation
XM6   OUT   B     VDD VDD $drive
XRZ   B     C     VSS     ${prefix}res_high_po w=1.41 l=$l_zero
XCC   C     OUT   [kit::units "${prefix}cap_mim_m3_1 w=$cc_side l=$cc_side" $cc_m]

.ends $name}]
}

proc aux::netlist {sizes} {
    join [list \
        "*==============================================================================" \
        "* aux_amp.spice   OA_1 and OA_2 two-stage Miller amplifiers, written by the sizer" \
        "*==============================================================================" \
        "" [subcircuit $sizes aux1 aux_amp_oa1] "" [subcircuit $sizes aux2 aux_amp_oa2] ""] \n
}
