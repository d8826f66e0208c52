#!/usr/bin/env tclsh
#==============================================================================
# noise_split.tcl   input-referred noise split by device
#==============================================================================

package require Tcl 8.6

namespace eval noise_split {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

#------------------------------------------------------------------------------
# Raw file
#------------------------------------------------------------------------------

# An ascii raw file of one plot, as a dict from vector name to its values.
proc noise_split::read_raw {path} {
    variable number
    if {![file isfile $path]} {
        error "noise raw file $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
        || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        error "$path has no variable or point count"
    }
    # Sections found by index, because a regular expression across the text
    # took minutes on the raw file of an extracted cell.
    set start [string first "\nVariables:" $text]
    set end [string first "\nValues:" $text]
    if {$start < 0 || $end < $start} {
        error "$path has no Variables or Values section"
    }
    set header [string range $text [expr {$start + 11}] [expr {$end - 1}]]
    set body [string range $text [expr {$end + 8}] end]
    set names {}
    foreach line [split [string trim $header] \n] {
        if {[llength $line] < 2 || [lindex $line 0] != [llength $names]} {
            error "$path: can't read variable line '[string trim $line]'"
        }
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count} {
        error "$path names [llength $names] variables where it counts $count"
    }

    # each point is its index and then one value per variable
    set fields [regexp -all -inline {\S+} $body]
    if {[llength $fields] != $points * ($count + 1)} {
        error "$path holds [llength $fields] values where $points points of $count variables need [expr {$points * ($count + 1)}]"
    }
    set vectors [dict create]
    for {set point 0} {$point < $points} {incr point} {
        set start [expr {$point * ($count + 1)}]
        if {[lindex $fields $start] != $point} {
            error "$path: point $point is numbered '[lindex $fields $start]'"
        }
        foreach name $names value [lrange $fields $start+1 [expr {$start + $count}]] {
            if {![regexp $number $value]} {
                error "$path: $name holds '$value', which is not a number"
            }
            dict lappend vectors $name [expr {double($value)}]
        }
    }
    return $vectors
}

#------------------------------------------------------------------------------
# Split
#------------------------------------------------------------------------------

# Output noise of every device, referred to the input through the gain of
# each frequency. A MOS device and a diode have their own totals. A
# resistor's body and heads are summed. Every other onoise vector must be a
# part of a device already counted, or the split is refused.
proc noise_split::devices {vectors} {
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {![dict exists $vectors $name]} {
            error "the noise plot has no $name"
        }
    }
    set gain {}
    foreach input [dict get $vectors inoise_spectrum] output [dict get $vectors onoise_spectrum] {
        if {$input <= 0} {
            error "the input noise is not positive"
        }
        lappend gain [expr {$output / $input}]
    }

    set power [dict create]
    dict for {name values} $vectors {
        if {[regexp {^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> device]} {
        } elseif {[regexp {^onoise_r\.(.+)\.(r[a-z0-9]+)$} $name -> device]} {
        } elseif {[regexp {^onoise_(d[a-z0-9]+)$} $name -> device]} {
        } elseif {[regexp {^onoise\.m\..+\.msky130_fd_pr__[a-z0-9_]+\.[a-z0-9]+$} $name]
                  || [regexp {^onoise_r\..+_(thermal|1overf)$} $name]
                  || [regexp {^onoise_d[a-z0-9]+_(id|rs|1overf)$} $name]
                  || $name in {frequency inoise_spectrum onoise_spectrum gain}} {
            continue
        } else {
            error "the noise plot holds $name, which is no device of a known kind"
        }
        set shares {}
        foreach value $values scale $gain {
            lappend shares [expr {pow($value / $scale, 2)}]
        }
        if {[dict exists $power $device]} {
            set shares [lmap old [dict get $power $device] new $shares {expr {$old + $new}}]
        }
        dict set power $device $shares
    }
    if {[dict size $power] == 0} {
        error "the noise plot holds no device's share"
    }

    # the shares must add up to the total
    set index 0
    foreach total [dict get $vectors inoise_spectrum] {
        set sum 0.0
        dict for {device shares} $power {
            set sum [expr {$sum + [lindex $shares $index]}]
        }
        if {abs(sqrt($sum) / $total - 1.0) > 0.01} {
            error "the devices add up to [format %.4g [expr {sqrt($sum)}]] where the total is [format %.4g $total]"
        }
        incr index
    }

    set rows {}
    dict for {device shares} $power {
        lappend rows [list $device {*}[lmap share $shares {expr {sqrt($share)}}]]
    }
    lsort -real -decreasing -index end $rows
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc noise_split::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: noise_split.tcl RAW_FILE, read in SIGNOFF_DIR"
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set vectors [read_raw [file join $::env(SIGNOFF_DIR) [lindex $argv 0]]]
    set rows [devices $vectors]
    set heading [lmap f [dict get $vectors frequency] {format "%9s" [format %gk [expr {$f / 1e3}]]}]
    puts [format "%-40s %s  fA/rtHz" "device" [join $heading " "]]
    foreach row [lrange $rows 0 19] {
        set values [lmap value [lrange $row 1 end] {format "%9.2f" [expr {$value * 1e15}]}]
        puts [format "%-40s %s" [lindex $row 0] [join $values " "]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_split::main $argv} message]} {
        puts stderr "noise_split.tcl: $message"
        exit 1
    }
}
