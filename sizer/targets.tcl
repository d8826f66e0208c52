#==============================================================================
# targets.tcl   design target file reader
#==============================================================================

namespace eval targets {}

#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------

proc targets::read {path} {
    if {![file isfile $path]} {
        error "target file $path does not exist"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "$path:$number: expected 'name value unit', got '$line'"
        }
        lassign $line name value unit
        if {![regexp {^[a-z][a-z0-9_]*(\.[a-z0-9_]+)*$} $name]} {
            error "$path:$number: bad target name '$name'"
        }
        if {[dict exists $found $name]} {
            error "$path:$number: target $name is given twice"
        }
        dict set found $name [list $value $unit]
    }
    dict set found _file $path
    return $found
}

#------------------------------------------------------------------------------
# Access
#------------------------------------------------------------------------------

proc targets::word {targets name} {
    if {![dict exists $targets $name]} {
        error "target $name is missing from [dict get $targets _file]"
    }
    lindex [dict get $targets $name] 0
}

proc targets::number {targets name} {
    set value [word $targets $name]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "target $name in [dict get $targets _file] is '$value', not a number"
    }
    return [expr {double($value)}]
}

proc targets::positive {targets name} {
    set value [number $targets $name]
    if {$value <= 0} {
        error "target $name in [dict get $targets _file] must be positive, got $value"
    }
    return $value
}
