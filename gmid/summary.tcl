#!/usr/bin/env tclsh
#==============================================================================
# summary.tcl   key figures of the gm/ID tables
#==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer gmid.tcl]
source [file join $root gmid flicker_check.tcl]

set id_w    10e-6
set area    250.0
set lengths {0.15 0.25 0.35 0.5 1 2 4}

if {[llength $argv] != 1} {
    puts stderr "usage: summary.tcl OUTPUT_FILE"
    exit 1
}
set output [lindex $argv 0]

set lines [list \
    "#==============================================================================" \
    "# summary.txt   gm/ID table figures, written by gmid/summary.tcl" \
    "#==============================================================================" \
    "# At I_D/W = 10 uA/um: V_GS, gm/ID, and the 1/f input noise at 500 kHz" \
    "# of a 250 um2 gate in nV/rtHz. A dash marks a device that does not reach" \
    "# that current within 1.8 V, and $gmid::marker a 1/f part that the table" \
    "# does not resolve there." \
    [format "%-14s %-6s %-6s %-7s %-7s %s" device corner l_um vgs_v gm_id vfl_500k]]

if {[catch {
    set figure [flicker::figure [file join $root gmid flicker.txt] [file join $root gmid tables]]
    set lines [linsert $lines end-1 "#" {*}$figure]
    foreach path [lsort [glob -directory [file join $root gmid tables] *.txt]] {
        lassign [split [file rootname [file tail $path]] .] device corner
        set table [gmid::load $path]
        foreach length $lengths {
            if {[catch {gmid::rows $table $length}]} {
                continue
            }
            # a long pfet may not reach 10 uA/um within the supply
            if {[catch {gmid::at_id_w $table $length $id_w vgs_v} vgs]} {
                if {![string match "*outside the table*" $vgs]} {
                    error $vgs
                }
                lappend lines [format "%-14s %-6s %-6s %-7s %-7s %s" $device $corner $length - - -]
                continue
            }
            set gm_id [gmid::at_id_w $table $length $id_w gm_id]
            if {[catch {gmid::at_id_w $table $length $id_w vfl_500k} noise]} {
                if {![string match "*marked $gmid::marker*" $noise]} {
                    error $noise
                }
                lappend lines [format "%-14s %-6s %-6s %-7.3f %-7.2f %s" $device $corner $length $vgs $gm_id $gmid::marker]
                continue
            }
            set noise [expr {$noise / sqrt($area) * 1e9}]
            lappend lines [format "%-14s %-6s %-6s %-7.3f %-7.2f %.3f" $device $corner $length $vgs $gm_id $noise]
        }
    }
    set handle [open $output.part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $output.part $output
} message]} {
    file delete -force $output.part
    puts stderr "summary.tcl: $message"
    exit 1
}
