#==============================================================================
# common.tcl   shared helpers of the test suites
#==============================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root [pwd]
source [file join $root sizer size.tcl]
source [file join $root sizer compare.tcl]

# a fresh scratch folder under build/test
proc scratch {name} {
    set folder [file join $::root build test $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# relative difference, for hand comparisons
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# sizes committed by the sizer
proc committed_sizes {} {
    dict create {*}[regsub -all -line {^#.*$} [read_file [file join $::root netlist sizes.tcl]] ""]
}

#------------------------------------------------------------------------------
# Listed misses
#------------------------------------------------------------------------------

namespace eval runner {}
if {![info exists ::runner::misses]} {
    set ::runner::misses {}
}

# A case that fails for a known reason stays in and runs. Its body returns
# whether the case holds and the figures that show it. The outcome is
# printed and listed, and it never fails the suite. A case that starts to
# hold is listed too, so that it can leave the list.
proc listed_miss {name description body} {
    if {[catch {uplevel #0 $body} result]} {
        set outcome "error: $result"
    } elseif {[llength $result] != 2 || ![string is boolean -strict [lindex $result 0]]} {
        set outcome "error: the case returned '$result'"
    } elseif {[lindex $result 0]} {
        set outcome "now holds, [lindex $result 1]"
    } else {
        set outcome "misses, [lindex $result 1]"
    }
    puts "listed miss $name: $description: $outcome"
    lappend ::runner::misses "$name: $outcome"
}
