#==============================================================================
# kit.tcl   device parameters read from the PDK
#==============================================================================

namespace eval kit {
    variable subcircuits
}

# text of one of the kit's continuous parameter files
proc kit::parameter_file {file} {
    set path [spice::pdk_root]/libs.tech/combined/continuous/$file
    if {![file isfile $path]} {
        error "the kit has no parameter file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# MIM capacitance per area (F/um2) and edge growth (um) at a cap corner
proc kit::mim {{corner nom}} {
    set ca [corner_value parameters_cap_$corner.spice sw_cap_mim_ca]
    set dw [expr {[corner_value parameters_cap_$corner.spice sw_cap_mim_dw] * 1e6}]
    list $ca $dw
}

# The kit writes each corner as {nominal+corner_factor*step}, and every
# section of its library sets corner_factor to 1.
proc kit::corner_value {file name} {
    set text [parameter_file $file]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set pattern [format {(?n)^\.param\s+%s\s*=\s*\{(%s)\+corner_factor\*(%s)\}} $name $number $number]
    if {![regexp $pattern $text -> base step]} {
        error "$file has no corner form for .param $name"
    }
    expr {double($base) + double($step)}
}

# side of a square cap_mim_m3_1 of capacitance c
proc kit::mim_side {c} {
    lassign [mim] ca dw
    if {$c <= 0} {
        error "MIM capacitance must be positive, got $c"
    }
    expr {sqrt($c / $ca) - $dw}
}

# A capacitance as m equal square MIM units no wider than max_side, since
# the kit's generator draws one capacitor up to 30 um a side.
proc kit::mim_units {c {max_side 25.0}} {
    lassign [mim] ca dw
    set largest [expr {$ca * ($max_side + $dw) * ($max_side + $dw)}]
    set m [expr {max(1, int(ceil($c / $largest - 1e-9)))}]
    list [format %.2f [mim_side [expr {$c / $m}]]] $m
}

#------------------------------------------------------------------------------
# Parallel units
#------------------------------------------------------------------------------

# Subcircuits of the kit's model files, each with whether its header
# declares mult, read once
proc kit::subcircuits {} {
    variable subcircuits
    if {[info exists subcircuits]} {
        return $subcircuits
    }
    set found [dict create]
    foreach file {models_fet.spice models_capacitors.spice models_resistors.spice} {
        set name ""
        foreach line [split [parameter_file $file] \n] {
            if {[regexp {^\.subckt\s+(\S+)(.*)$} $line -> name header]} {
                set name [string tolower $name]
                dict set found $name [regexp {\ymult\s*=} $header]
            } elseif {$name ne "" && [string index $line 0] eq "+"} {
                if {[regexp {\ymult\s*=} $line]} {
                    dict set found $name 1
                }
            } else {
                set name ""
            }
        }
    }
    set subcircuits $found
}

# Whether a device takes the kit's mult. Cells other than the kit's take none.
proc kit::takes_mult {device} {
    set device [string tolower $device]
    if {![string match sky130_fd_pr__* $device]} {
        return 0
    }
    set found [subcircuits]
    if {![dict exists $found $device]} {
        error "the kit has no subcircuit $device"
    }
    dict get $found $device
}

# A card drawn as count parallel units. ngspice's m multiplies the device,
# but every copy shares one random draw, so the kit's own mult, which only
# divides the mismatch by sqrt(mult), is written beside it.
proc kit::units {card count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "a device needs a whole number of units of 1 or more, got '$count'"
    }
    set device [lindex [regexp -inline {\S+} $card] 0]
    if {$device eq ""} {
        error "a card of $count units names no device"
    }
    if {[takes_mult $device]} {
        return "$card m=$count mult=$count"
    }
    return "$card m=$count"
}

# Instance lines of a netlist whose mult differs from m, on devices that
# take mult. Either left out counts as 1.
proc kit::unit_mismatches {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set misses {}
    foreach line $lines {
        if {![string match -nocase x* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set device ""
        set values [dict create m 1 mult 1]
        foreach word [lrange $words 1 end] {
            if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
                set device $word
                continue
            }
            set key [string tolower $key]
            if {$key in {m mult}} {
                if {![string is integer -strict $value] || $value < 1} {
                    error "can't read $key in '[string trim $line]'"
                }
                dict set values $key $value
            }
        }
        if {$device eq ""} {
            error "no device in '[string trim $line]'"
        }
        if {[takes_mult $device] && [dict get $values m] != [dict get $values mult]} {
            lappend misses [string trim $line]
        }
    }
    return $misses
}
