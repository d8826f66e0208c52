#!/usr/bin/env tclsh
#==============================================================================
# cosim_serial.tcl   serial frames of the co-simulation bench
#==============================================================================

package require Tcl 8.6

namespace eval cosim_serial {
    # LOAD time in us and the bits shifted in before it, MSB first
    variable frames {
        1    1111
        101  0101
        102  1010
        103  0000
        104  1001
        105  0110
        106  11
    }

    # times in us
    variable reset_end 0.2
    variable bit_time  0.1
    variable pulse     0.05
}

#------------------------------------------------------------------------------
# Frames
#------------------------------------------------------------------------------

proc cosim_serial::check {frames} {
    variable reset_end
    variable bit_time
    variable pulse

    if {[llength $frames] == 0 || [llength $frames] % 2} {
        error "frames must be pairs of LOAD time and bits"
    }
    set free $reset_end
    foreach {load bits} $frames {
        if {![string is double -strict $load]} {
            error "LOAD time '$load' is not a number"
        }
        if {![regexp {^[01]{1,8}$} $bits]} {
            error "frame at $load us has bits '$bits', not 1 to 8 of 0 and 1"
        }
        set start [expr {$load - [string length $bits] * $bit_time - $pulse}]
        if {$start < $free - 1e-9} {
            error [format "frame at %g us starts at %g us, before %g us" $load $start $free]
        }
        set free [expr {$load + $pulse}]
    }
}

# CODE after each LOAD. The register keeps the last four bits shifted in,
# so a short frame keeps older bits above its own.
proc cosim_serial::codes {frames} {
    check $frames
    set shifter 0
    set codes {}
    foreach {load bits} $frames {
        foreach bit [split $bits ""] {
            set shifter [expr {(($shifter << 1) | $bit) & 15}]
        }
        lappend codes $shifter
    }
    return $codes
}

proc cosim_serial::loads {frames} {
    check $frames
    set loads {}
    foreach {load bits} $frames {
        lappend loads $load
    }
    return $loads
}

#------------------------------------------------------------------------------
# d_source table
#------------------------------------------------------------------------------

proc cosim_serial::stamp {us} {
    if {$us == 0} {
        return 0
    }
    string trimright [string trimright [format %.3f $us] 0] .
}

proc cosim_serial::row {us sclk sdata load reset} {
    format "%-10s %-4s %-5s %-4s %s" [stamp $us]u ${sclk}s ${sdata}s ${load}s ${reset}s
}

proc cosim_serial::table {frames} {
    variable reset_end
    variable bit_time
    variable pulse

    check $frames
    set lines [list \
        "*==============================================================================" \
        "* cosim_serial.txt   serial frames, written by bench/cosim_serial.tcl" \
        "*==============================================================================" \
        "* time      sclk sdata load reset"]
    lappend lines [format "%-10s %-4s %-5s %-4s %s" 0 0s 0s 0s 1s]
    lappend lines [row $reset_end 0 0 0 0]

    # SDATA changes as SCLK falls, SCLK rises half a bit later
    foreach {load bits} $frames {
        set start [expr {$load - [string length $bits] * $bit_time - $pulse}]
        set index 0
        foreach bit [split $bits ""] {
            set edge [expr {$start + $index * $bit_time}]
            lappend lines [row $edge 0 $bit 0 0]
            lappend lines [row [expr {$edge + $pulse}] 1 $bit 0 0]
            incr index
        }
        lappend lines [row [expr {$load - $pulse}] 0 $bit 0 0]
        lappend lines [row $load 0 $bit 1 0]
        lappend lines [row [expr {$load + $pulse}] 0 $bit 0 0]
    }
    return [join $lines \n]\n
}

proc cosim_serial::write {path} {
    variable frames
    set text [table $frames]
    set partial $path.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $path
}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: cosim_serial.tcl OUTPUT_FILE"
        exit 1
    }
    if {[catch {cosim_serial::write [lindex $argv 0]} message]} {
        puts stderr "cosim_serial.tcl: $message"
        exit 1
    }
}
