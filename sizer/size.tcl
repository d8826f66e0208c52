#!/usr/bin/env tclsh
#==============================================================================
# size.tcl   channel sizer entry point
#==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
foreach part {targets spice kit servo pseudo_resistor} {
    source [file join $here $part.tcl]
}

namespace eval sizer {}

#------------------------------------------------------------------------------
# Output files
#------------------------------------------------------------------------------

proc sizer::sizes_text {sizes} {
    set lines [list \
        "#==============================================================================" \
        "# sizes.tcl   device sizes written by the sizer" \
        "#==============================================================================" ""]
    dict for {name value} $sizes {
        lappend lines [format "%-24s %s" $name $value]
    }
    join $lines \n
}

proc sizer::report_text {targets pr servo_rows} {
    set lines [list \
        "#==============================================================================" \
        "# report.txt   sizer predictions, written by the sizer" \
        "#==============================================================================" "" \
        "# pseudo-resistor candidates at [dict get $pr i_max] A" \
        [format "# %-6s %-6s %-7s %-9s %-10s %s" w_um l_um corner v_v gmid_ratio noise_ratio]]
    foreach row [dict get $pr rows] {
        lassign $row width length corner voltage inversion noise
        lappend lines [format "  %-6s %-6s %-7s %-9.4f %-10.3f %.3f" $width $length $corner $voltage $inversion $noise]
    }
    lassign [dict get $pr best] width length voltage inversion nr_min nr_max
    lappend lines "" "# chosen, worst over corners" \
        [format "pseudo_resistor  w = %s um  l = %s um  |V| = %.4f V  gm/ID ratio = %.3f  noise ratio %.3f to %.3f" \
        $width $length $voltage $inversion $nr_min $nr_max]

    lappend lines "" "# servo at I_DC = [targets::number $targets servo.i_dc] A, n = [targets::number $targets servo.n_slope]" \
        [format "# %-8s %-8s %-12s %-12s %s" corner temp_c f_cl_hz f_z_hz pm_deg]
    foreach row $servo_rows {
        lappend lines [format "  %-8s %-8s %-12.4g %-12.4g %.1f" {*}$row]
    }
    join $lines \n
}

#------------------------------------------------------------------------------
# Servo figures at each corner temperature
#------------------------------------------------------------------------------

proc sizer::servo_rows {targets corners} {
    foreach name {cz c1 n r1 cf i_dc n_slope} {
        set $name [targets::positive $targets servo.$name]
    }
    set f_cl [servo::f_cl $cz $c1 $n $r1 $cf]
    set pm_min [targets::positive $targets servo.pm_min]
    set rows {}
    dict for {name corner} $corners {
        set temp [dict get $corner temp]
        set f_z [servo::f_z $i_dc $cz $n_slope $temp]
        set pm [servo::pm_est $f_cl $f_z]
        if {$pm < $pm_min} {
            error "servo phase margin estimate at corner $name is [format %.1f $pm] deg, below the $pm_min deg target"
        }
        lappend rows [list $name $temp $f_cl $f_z $pm]
    }
    return $rows
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc sizer::write_all {folder files} {
    set stage [file join $folder .sizer-[pid]]
    file mkdir $stage
    try {
        dict for {name text} $files {
            set handle [open [file join $stage $name] w]
            puts $handle $text
            close $handle
        }
        dict for {name text} $files {
            file rename -force [file join $stage $name] [file join $folder $name]
        }
    } finally {
        file delete -force $stage
    }
}

proc sizer::main {argv} {
    if {[llength $argv] != 4} {
        error "usage: size.tcl TARGETS LIMITS OUTPUT_FOLDER RUN_FOLDER"
    }
    lassign $argv target_file limits_file output run_folder
    if {![file isdirectory $output]} {
        error "output folder $output does not exist"
    }

    set targets [targets::read $target_file]
    set corners [spice::corners $limits_file]
    set servo_rows [servo_rows $targets $corners]

    set pr [pseudo_resistor::size $targets $corners [file join $run_folder pseudo_resistor]]
    lassign [dict get $pr best] width length
    set cz_side [kit::mim_side [targets::positive $targets servo.cz]]

    set sizes [dict create \
        pseudo_resistor.w    [format %.3g $width] \
        pseudo_resistor.l    [format %.3g $length] \
        pseudo_resistor.nf   1 \
        pseudo_resistor.cz_w [format %.2f $cz_side] \
        pseudo_resistor.cz_l [format %.2f $cz_side]]

    write_all $output [dict create \
        sizes.tcl             [sizes_text $sizes] \
        pseudo_resistor.spice [pseudo_resistor::netlist $width $length $cz_side] \
        report.txt            [report_text $targets $pr $servo_rows]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizer::main $argv} message]} {
        puts stderr "size.tcl: $message"
        exit 1
    }
}
