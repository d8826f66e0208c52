#==============================================================================
# servo.tcl   DC servo loop equations
#==============================================================================

namespace eval servo {
    variable q  1.602176634e-19
    variable k  1.380649e-23
    variable pi [expr {acos(-1)}]
}

#------------------------------------------------------------------------------
# Thermal voltage and pseudo-resistor
#------------------------------------------------------------------------------

proc servo::v_t {temp} {
    variable q
    variable k
    if {$temp < -273.15} {
        error "temperature $temp C is below absolute zero"
    }
    expr {$k * ($temp + 273.15) / $q}
}

proc servo::r_pr {n temp i_dc} {
    if {$i_dc == 0} {
        error "R_pr is unbounded at zero current"
    }
    expr {$n * [v_t $temp] / abs($i_dc)}
}

#------------------------------------------------------------------------------
# Closed-loop bandwidth, zero and phase margin
#------------------------------------------------------------------------------

proc servo::f_cl {cz c1 n r1 cf} {
    variable pi
    foreach value [list $cz $c1 $n $r1 $cf] {
        if {$value <= 0} {
            error "C_Z, C1, N, R1 and C_F must all be positive"
        }
    }
    expr {$cz / (2.0 * $pi * $c1 * $n * $r1 * $cf)}
}

proc servo::f_z {i_dc cz n temp} {
    variable pi
    expr {abs($i_dc) / (2.0 * $pi * $cz * $n * [v_t $temp])}
}

# The plan's estimate, before the poles of OA_1, OA_2 and the TIA.
proc servo::pm_est {f_cl f_z} {
    variable pi
    expr {atan2($f_cl, $f_z) * 180.0 / $pi}
}

#------------------------------------------------------------------------------
# Loop with the extra poles
#------------------------------------------------------------------------------

# Loop gain of equation 1 of the reference, with the poles of the TIA, of
# OA_2's integrator and of C_RA across M_a, in Hz. Returns the magnitude and
# the phase in degrees, -180 at low frequency.
proc servo::loop_gain {loop f} {
    variable pi
    foreach name {c_z c1 n r1 c_f r_pr} {
        set $name [dict get $loop $name]
    }
    set w [expr {2.0 * $pi * $f}]
    set magnitude [expr {hypot(1.0, $w * $c_z * $r_pr) / ($w * $w * $c1 * $c_f * $n * $r1 * $r_pr)}]
    set phase [expr {-180.0 + atan($w * $c_z * $r_pr) * 180.0 / $pi}]
    foreach pole [dict get $loop poles] {
        set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
        set phase [expr {$phase - atan($f / $pole) * 180.0 / $pi}]
    }
    list $magnitude $phase
}

# Crossover and phase margin. The magnitude falls at every frequency, so a
# bisection on a log scale finds the crossover.
proc servo::margin {loop} {
    set low 10.0
    set high 1e9
    if {[lindex [loop_gain $loop $low] 0] < 1.0 || [lindex [loop_gain $loop $high] 0] > 1.0} {
        error "the servo loop does not cross unity between $low and $high Hz"
    }
    for {set step 0} {$step < 80} {incr step} {
        set f [expr {sqrt($low * $high)}]
        if {[lindex [loop_gain $loop $f] 0] > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    set f_c [expr {sqrt($low * $high)}]
    list $f_c [expr {180.0 + [lindex [loop_gain $loop $f_c] 1]}]
}

#------------------------------------------------------------------------------
# Offset
#------------------------------------------------------------------------------

# At DC the integrator holds I(M_b) at zero, so RS sits on RB and M_a
# carries (V_os1 - V_os2) / R(M_a) through R1:
#   V(OUT) - VREF_F = V_os1 (1 + R1 / R(M_a)) - V_os2 R1 / R(M_a)
proc servo::offset {v_os1 v_os2 ratio} {
    expr {$v_os1 * (1.0 + $ratio) - $v_os2 * $ratio}
}

proc servo::offset_sigma {sigma1 sigma2 ratio} {
    foreach value [list $sigma1 $sigma2 $ratio] {
        if {![string is double -strict $value] || $value < 0} {
            error "offset sigmas and R1 / R(M_a) must be numbers of zero or more, got '$value'"
        }
    }
    expr {hypot($sigma1 * (1.0 + $ratio), $sigma2 * $ratio)}
}

#------------------------------------------------------------------------------
# Sizing over the corners
#------------------------------------------------------------------------------

# Parts of the loop at one corner that do not depend on C_Z and C1: R1 at
# its res corner, R_pr from the pseudo-resistor's gm/ID at the corner, R(M_a)
# from the bias cell, C_F, C_RA and the MIM scale at the cap corner, and the
# poles of the TIA at the largest C_VG, of OA_2 and of C_RA across M_a.
proc servo::corner_parts {targets sizes corner gm_id c_ext folder} {
    variable pi
    set temp [dict get $corner temp]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set table_corner [dict get $corner process]_[format %g $temp]
    set i_dc [targets::positive $targets servo.i_dc]

    set bias [bias::predict $targets $sizes $corner]
    set scale [expr {[dict get $bias i_a0] / [targets::positive $targets amp.i_ref]}]
    set amp [amplifier::stages $targets $sizes $table_corner $res $cap $scale [dict get $corner vdd] \
        [amplifier::voltages $targets $sizes $corner $scale $folder]]
    set tia [amplifier::tia_loop $amp [expr {$c_ext + [dict get $amp c_in]}]]
    set oa2 [aux::predict $targets $sizes aux2 $table_corner $res $cap]

    set r1 [expr {[dict get $sizes bias.n_r1] * [bias::res_xhigh_po [dict get $sizes bias.w_res] [dict get $sizes bias.l_r1] $res $temp]}]
    set r_ma [dict get $bias r_ma]
    set c_ra [expr {[dict get $sizes servo.cra_m] * [amplifier::mim [dict get $sizes servo.cra_side] $cap]}]
    lassign [kit::mim $cap] c_a dw
    dict create r1 $r1 r_pr [expr {1.0 / ($gm_id * $i_dc)}] r_ma $r_ma c_f [dict get $amp c_f] \
        c_a $c_a dw $dw n_slope [expr {1.0 / ($gm_id * [v_t $temp])}] \
        poles [list [dict get $tia f_c] [dict get $oa2 gbw] [expr {1.0 / (2.0 * $pi * $c_ra * $r_ma)}]]
}

# loop of one corner for C_Z and C1 drawn as square MIM units of the given
# sides and counts
proc servo::corner_loop {parts n cz_side cz_m c1_side c1_m} {
    set c_a [dict get $parts c_a]
    set dw [dict get $parts dw]
    dict create \
        c_z [expr {$cz_m * $c_a * pow($cz_side + $dw, 2)}] \
        c1  [expr {$c1_m * $c_a * pow($c1_side + $dw, 2)}] \
        n $n r1 [dict get $parts r1] c_f [dict get $parts c_f] r_pr [dict get $parts r_pr] \
        poles [dict get $parts poles]
}

# The least C_Z whose worst margin over the corners meets the target, with
# C1 scaled to keep f_CL of equation 2 at its target with nominal parts.
# At a fixed f_CL the margin grows with C_Z alone, so the search steps C_Z
# up from the published value.
proc servo::size {targets parts} {
    variable pi
    set n [targets::positive $targets servo.n]
    set f_cl [targets::positive $targets servo.f_cl]
    set pm_min [targets::positive $targets servo.pm_min]
    set r1 [targets::positive $targets servo.r1]
    set c_f [targets::positive $targets servo.cf]
    set c_z [targets::positive $targets servo.cz_min]
    if {$n != round($n) || $n < 1} {
        error "servo.n must be a whole number, got $n"
    }
    for {set step 0} {$step < 200} {incr step} {
        lassign [kit::mim_units $c_z] cz_side cz_m
        lassign [kit::mim_units [expr {$c_z / (2.0 * $pi * $f_cl * $n * $r1 * $c_f)}]] c1_side c1_m
        set worst ""
        dict for {name corner} $parts {
            lassign [margin [corner_loop $corner $n $cz_side $cz_m $c1_side $c1_m]] f_c pm
            if {$worst eq "" || $pm < [lindex $worst 1]} {
                set worst [list $name $pm $f_c]
            }
        }
        if {[lindex $worst 1] >= $pm_min} {
            return [dict create servo.cz_side $cz_side servo.cz_m $cz_m servo.c1_side $c1_side servo.c1_m $c1_m \
                servo.n [expr {int($n)}]]
        }
        set c_z [expr {$c_z + 10e-15}]
    }
    error "no C_Z up to [format %.3g $c_z] F gives a servo phase margin of $pm_min deg at every corner"
}

#------------------------------------------------------------------------------
# Noise at VG
#------------------------------------------------------------------------------

# Current noise that the servo puts on VG at frequency f, well above f_CL,
# where VINT follows OA_2's input and RB is held: OA_2's input noise through
# C_Z, and the thermal noise of M_b and of R1 (reduced N times) integrated on
# C1 and passed on by C_Z. M_b sits at zero bias in triode, so its noise is
# 4 k T / R(M_b). The res_xhigh_po body of R1 is noiseless in ngspice, so its
# part is returned apart as the hand part.
proc servo::noise {loop en_oa2 r_mb temp f} {
    variable pi
    variable k
    set w [expr {2.0 * $pi * $f}]
    set kt4 [expr {4.0 * $k * ($temp + 273.15)}]
    set c_z [dict get $loop c_z]
    set ratio [expr {$c_z / [dict get $loop c1]}]
    set oa2 [expr {$en_oa2 * $w * $c_z}]
    set mb [expr {sqrt($kt4 / $r_mb) * $ratio}]
    set r1 [expr {sqrt($kt4 / [dict get $loop r1]) / [dict get $loop n] * $ratio}]
    dict create oa2 $oa2 mb $mb hand $r1 total [expr {hypot($oa2, $mb)}]
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

proc servo::netlist {sizes} {
    foreach name {w_res l_r1 n_r1 ma_w ma_l} {
        set $name [dict get $sizes bias.$name]
    }
    dict for {name value} $sizes {
        if {[string match servo.* $name]} {
            set [string range $name 6 end] $value
        }
    }
    set prefix sky130_fd_pr__
    set unit "${prefix}nfet_01v8_lvt w=$ma_w l=$ma_l"
    set r1 [bias::segments XR1 OUT RA RN $n_r1 "${prefix}res_xhigh_po w=$w_res l=$l_r1"]

    return [string trimleft [subst {
*==============================================================================
* servo.spice   DC servo with OA_1, OA_2 and the current reducer, written by the sizer
*==============================================================================

.subckt servo OUT VINT VREF_F VREF_F1 VGA IB_OA1 IB_OA2 VDD VSS

* R1 from OUT to RA in equal segments
$r1

* Current reducer, M_a and M_b in one p-well on RS. C_RA is placed across
* M_a and returns to RS, so no stimulus current reaches VREF_F.
XMA   RA    VGA   RS    RS  [kit::units $unit $n]
XMB   RB    VGA   RS    RS  $unit
XCRA  RA    RS    [kit::units "${prefix}cap_mim_m3_1 w=$cra_side l=$cra_side" $cra_m]

* OA_1 holds RA on its own filtered copy VREF_F1, and OA_2 holds RB on
* VREF_F
XOA1  VREF_F1 RA  RS    IB_OA1 VDD VSS aux_amp_oa1
XOA2  VREF_F RB   VINT  IB_OA2 VDD VSS aux_amp_oa2

* integrator, top plate on RB
XC1   RB    VINT  [kit::units "${prefix}cap_mim_m3_1 w=$c1_side l=$c1_side" $c1_m]

.ends servo
}]]
}
