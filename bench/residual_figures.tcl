#!/usr/bin/env tclsh
#==============================================================================
# residual_figures.tcl   least compensation residual from the bench log
#==============================================================================

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] sizer bank.tcl]

namespace eval residual_figures {
    variable frequencies {1e5 5e5 1e7}
    variable number      {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
}

#------------------------------------------------------------------------------
# Log reading
#------------------------------------------------------------------------------

# Every code from 0 to 15 must print one line at each of the three
# frequencies. Returns the table that bank::search takes.
proc residual_figures::read_log {path} {
    variable frequencies
    variable number
    if {![file isfile $path]} {
        error "bench log $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set found [dict create]
    set pattern "^bank_residual\\s+(\\d+)\\s+($number)\\s+($number)\\s+($number)\\s*\$"
    foreach line [split $text \n] {
        if {![string match bank_residual* [string trim $line]]} {
            continue
        }
        if {![regexp $pattern [string trim $line] -> code frequency - - re - - im]} {
            error "$path: can't read '[string trim $line]'"
        }
        set index [lsearch -exact [lmap target $frequencies {
            expr {abs($frequency - $target) <= 1e-6 * $target}
        }] 1]
        if {$index < 0} {
            error "$path: frequency $frequency of code $code is not one of $frequencies"
        }
        set code [scan $code %d]
        if {[dict exists $found $code $index]} {
            error "$path prints code $code at $frequency Hz twice"
        }
        dict set found $code $index [list [expr {double($re)}] [expr {double($im)}]]
    }

    set table [dict create]
    for {set code 0} {$code < $bank::codes} {incr code} {
        set values {}
        foreach target $frequencies index {0 1 2} {
            if {![dict exists $found $code $index]} {
                error "$path prints no residual of code $code at $target Hz"
            }
            lappend values [dict get $found $code $index]
        }
        dict set table $code $values
    }
    dict for {code -} $found {
        if {$code >= $bank::codes} {
            error "$path prints code $code, beyond [expr {$bank::codes - 1}]"
        }
    }
    return $table
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc residual_figures::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    lassign [bank::search [read_log [file join $::env(SIGNOFF_DIR) run.log]]] code residual
    puts [format "residual_ff = %.4g" $residual]
    puts "residual_code = $code"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch residual_figures::main message]} {
        puts stderr "residual_figures.tcl: $message"
        exit 1
    }
}
