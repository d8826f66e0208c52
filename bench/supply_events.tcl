#!/usr/bin/env tclsh
#==============================================================================
# supply_events.tcl   slow ramp and brown-outs of the channel
#==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer size.tcl]

namespace eval events {
    # times in s, levels in V or, as vdd, the corner's supply
    variable kinds [dict create \
        ramp_10ms   {v_start 0   v_low 0   t_fall 1n   t_low 2n   t_rise 3n    t_back 10m} \
        dip_1v0     {v_start vdd v_low 1.0 t_fall 200u t_low 210u t_rise 310u  t_back 320u} \
        dropout_1ms {v_start vdd v_low 0   t_fall 200u t_low 210u t_rise 1.21m t_back 1.22m}]
    variable cells {channel tia_amp bias servo aux_amp pseudo_resistor comp_bank}
}

#------------------------------------------------------------------------------
# One event at one corner
#------------------------------------------------------------------------------

proc events::run {corner_name kind output} {
    variable kinds
    variable cells
    if {![dict exists $kinds $kind]} {
        error "no supply event named $kind (known: [join [dict keys $kinds] {, }])"
    }
    set corner [spice::corner [spice::corners [file join $::root signoff channel.limits.toml]] $corner_name]
    set params [dict map {name value} [dict get $kinds $kind] {
        expr {$value eq "vdd" ? [dict get $corner vdd] : $value}
    }]
    set netlists [lmap cell $cells {file join $::root netlist $cell.spice}]
    set folder [file join $::root build events $corner_name.$kind]
    set log [spice::bench [file join $::root bench supply_events.sp] $netlists $corner $folder $params]
    set values [spice::values $log {settle_us worst_mv error_end_mv vref_f_end_mv}]

    set part $output.part
    set handle [open $part w]
    puts $handle [format "%-6s %-12s %10.1f %10.1f %10.3f %10.3f" $corner_name $kind \
        {*}[lmap name {settle_us worst_mv error_end_mv vref_f_end_mv} {dict get $values $name}]]
    close $handle
    file rename -force $part $output
}

#------------------------------------------------------------------------------
# Table of all runs
#------------------------------------------------------------------------------

proc events::table {output inputs} {
    set lines [list "# supply events, written by bench/supply_events.tcl" \
        "# settling from the end of the event to within 10 mV of the operating point," \
        "# the largest error of OUT, and OUT and VREF_F at 2 ms after the event" \
        [format "# %-4s %-12s %10s %10s %10s %10s" corner event settle_us worst_mv end_mv vref_f_mv]]
    foreach input $inputs {
        if {![file readable $input]} {
            error "run result $input is missing"
        }
        set handle [open $input r]
        set line [string trim [read $handle]]
        close $handle
        if {[llength $line] != 6} {
            error "run result $input is garbled: '$line'"
        }
        lappend lines "  $line"
    }
    set part $output.part
    set handle [open $part w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $part $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            run {
                if {[llength $argv] != 4} {
                    error "usage: supply_events.tcl run CORNER EVENT OUTPUT"
                }
                events::run {*}[lrange $argv 1 end]
            }
            table {
                if {[llength $argv] < 3} {
                    error "usage: supply_events.tcl table OUTPUT RESULT ..."
                }
                events::table [lindex $argv 1] [lrange $argv 2 end]
            }
            default {
                error "usage: supply_events.tcl run|table ..."
            }
        }
    } message]} {
        puts stderr "supply_events.tcl: $message"
        exit 1
    }
}
