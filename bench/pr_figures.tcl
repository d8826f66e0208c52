#!/usr/bin/env tclsh
#==============================================================================
# pr_figures.tcl   pseudo-resistor figures from the bench log
#==============================================================================

package require Tcl 8.6

namespace eval pr_figures {
    variable q       1.602176634e-19
    variable k       1.380649e-23
    variable i_noise 4e-9
    variable i_slope 3.5e-9
    variable raw     {v_p4 v_m4 in_p4 in_m4 v_p35 v_m35 r_p35 r_m35 v_p035 v_m035}
}

#------------------------------------------------------------------------------
# Log reading
#------------------------------------------------------------------------------

# Each raw figure must be printed exactly once, as a finite number.
proc pr_figures::read_log {path} {
    variable raw
    if {![file isfile $path]} {
        error "bench log $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] && $name in $raw} {
            if {[dict exists $found $name]} {
                error "$path prints $name twice"
            }
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path prints $name = '$value', which is not a number"
            }
            dict set found $name [expr {double($value)}]
        }
    }
    foreach name $raw {
        if {![dict exists $found $name]} {
            error "$path prints no $name"
        }
    }
    return $found
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

proc pr_figures::thermal_voltage {temp} {
    variable q
    variable k
    if {![string is double -strict $temp] || $temp < -273.15} {
        error "temperature '$temp' is not a temperature in C"
    }
    expr {$k * ($temp + 273.15) / $q}
}

# Returns name value pairs; a name given twice is judged at both values.
proc pr_figures::figures {raw temp} {
    variable q
    variable i_noise
    variable i_slope
    set v_t [thermal_voltage $temp]
    set hand_noise [expr {sqrt(2.0 * $q * $i_noise)}]
    set result {}

    # headroom and symmetry
    set positive [expr {abs([dict get $raw v_p4])}]
    set negative [expr {abs([dict get $raw v_m4])}]
    set least [expr {min($positive, $negative)}]
    if {$least <= 0} {
        error "the pseudo-resistor shows no voltage at 4 nA"
    }
    lappend result headroom_v $positive headroom_v $negative
    lappend result asym_pct [expr {100.0 * abs($positive - $negative) / $least}]

    # noise against the shot noise of 4 nA
    foreach name {in_p4 in_m4} {
        lappend result noise_ratio [expr {[dict get $raw $name] / $hand_noise}]
    }

    # R_pr against n V_T / I, n from the slope over the decade below
    foreach sign {p m} {
        set step [expr {abs([dict get $raw v_${sign}35] - [dict get $raw v_${sign}035])}]
        set n [expr {$step / ($v_t * log(10.0))}]
        set r_hand [expr {$n * $v_t / $i_slope}]
        if {$r_hand <= 0} {
            error "the voltage does not change over the decade below 3.5 nA"
        }
        lappend result n_slope $n r_hand_mohm [expr {$r_hand / 1e6}]
        lappend result r_pr_mohm [expr {[dict get $raw r_${sign}35] / 1e6}]
        lappend result r_ratio [expr {[dict get $raw r_${sign}35] / $r_hand}]
    }
    return $result
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc pr_figures::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set raw [read_log [file join $::env(SIGNOFF_DIR) run.log]]
    foreach {name value} [figures $raw $::env(SIGNOFF_TEMP)] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch pr_figures::main message]} {
        puts stderr "pr_figures.tcl: $message"
        exit 1
    }
}
