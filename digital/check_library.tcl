#!/usr/bin/env tclsh
#==============================================================================
# check_library.tcl   port order and compiler flags of a vlnggen build
#==============================================================================

package require Tcl 8.6

namespace eval check_library {}

proc check_library::read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# port names in the order that d_cosim takes them, inputs before outputs
proc check_library::ports {folder} {
    set names {}
    foreach part {inputs outputs} {
        set path [file join $folder $part.h]
        set number 0
        foreach line [split [read_text $path] \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string match "/\*" $line]} {
                continue
            }
            if {![regexp {^VL_DATA\(\d+,(\w+),\d+,\d+\)$} $line -> name]} {
                error "$path:$number: can't read '$line'"
            }
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$folder names no port"
    }
    return $names
}

# compile lines of the Verilator makefile, as make -n prints them
proc check_library::compiles {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {(^|\s)-c\s+-o\s} $line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path holds no compile line"
    }
    return $lines
}

proc check_library::check {folder commands expected} {
    set found [ports $folder]
    if {$found ne $expected} {
        error "d_cosim ports of $folder are '$found', the bench expects '$expected'"
    }
    foreach line [split [read_text $commands] \n] {
        if {[regexp -- {-march} $line]} {
            error "$commands holds -march: $line"
        }
    }
    foreach line [compiles $commands] {
        if {![regexp -- {(^|\s)-fpic(\s|$)} $line]} {
            error "$commands compiles without -fpic: $line"
        }
    }
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: check_library.tcl OBJECT_FOLDER COMMANDS_FILE PORT..."
        exit 1
    }
    if {[catch {check_library::check {*}[lrange $argv 0 1] [lrange $argv 2 end]} message]} {
        puts stderr "check_library.tcl: $message"
        exit 1
    }
}
