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
