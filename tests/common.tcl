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
