#!/usr/bin/env tclsh
#==============================================================================
# sweep.tcl   gm/ID table of one device at one corner
#==============================================================================

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer spice.tcl]

namespace eval sweep {
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable lengths [dict create \
        nfet_01v8     {0.15 0.25 0.5 1 2 4} \
        nfet_01v8_lvt {0.15 0.25 0.5 1 2 4} \
        pfet_01v8     {0.15 0.25 0.5 1 2 4} \
        pfet_01v8_lvt {0.35 0.5 1 2 4}]
    variable width   10
    variable vds     0.9
    variable vds_lin 0.01
    variable step    0.02
    variable vgs_max 1.8
    variable f_ac    1e6
    variable f_white 1e9
    variable k       1.380649e-23
    variable pi      [expr {acos(-1)}]
    variable columns {
        l_um        um
        vgs_v       V
        id_w        A/um
        gm_id       1/V
        gm_gds      -
        ft          Hz
        cgg_w       F/um
        cgd_w       F/um
        cgb_w       F/um
        cdb_w       F/um
        gamma       -
        vfl_100k    V*um/rtHz
        vfl_500k    V*um/rtHz
        gch_w       S/um
        gm_gds_lo   -
    }
    variable vds_low 0.2
}

#------------------------------------------------------------------------------
# Corner table
#------------------------------------------------------------------------------

proc sweep::corners {path} {
    if {![file isfile $path]} {
        error "corner list $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] < 4} {
            error "$path: '$line' needs a name, process, temperature and corners"
        }
        dict set found [lindex $line 0] [dict create process [lindex $line 1] \
            temp [lindex $line 2] serves [lrange $line 3 end]]
    }
    return $found
}

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# Five copies of the device, each with its own sources: a for the operating
# point and C_gg, b for C_gd and C_db, c for C_gb, n for the drain current
# noise through a 1 Ohm transresistance, e for the channel conductance and
# f for the output conductance at a low V_DS.
proc sweep::deck {device corner} {
    variable lengths
    variable width
    variable vds
    variable vds_lin
    variable vds_low
    variable step
    variable vgs_max
    variable f_ac
    variable f_white
    variable pi
    set model sky130_fd_pr__$device
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set junction [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    set geometry "w=$width l={len} nf=1 ad=$junction as=$junction pd=$perimeter ps=$perimeter"
    set device_lengths [dict get $lengths $device]

    set lines [list "gm/ID sweep of $device at [dict get $corner process], [dict get $corner temp] C"]
    lappend lines {*}[spice::model_lines [dict create process [dict get $corner process] res nom cap nom]]
    lappend lines ".temp [dict get $corner temp]" ".param len=[lindex $device_lengths 0]"

    # sources and devices
    foreach copy {a b c n e f} {
        set drain [dict get [dict create a $vds b $vds c $vds n $vds e $vds_lin f $vds_low] $copy]
        set ac_gate  [expr {$copy in {a n} ? " ac 1" : ""}]
        set ac_drain [expr {$copy eq "b" ? " ac 1" : ""}]
        set ac_bulk  [expr {$copy eq "c" ? " ac 1" : ""}]
        lappend lines "vg$copy g$copy 0 dc 0$ac_gate" \
            "vd$copy s$copy 0 dc [expr {$sign * $drain}]$ac_drain" \
            "vb$copy b$copy 0 dc 0$ac_bulk"
    }
    lappend lines "vmeas sn dn 0" "hout out 0 vmeas 1"
    foreach copy {a b c e f} {
        lappend lines "x$copy s$copy g$copy 0 b$copy $model $geometry"
    }
    lappend lines "xn dn gn 0 bn $model $geometry"

    set omega [expr {2 * $pi * $f_ac}]
    lappend lines .control "set numdgt=10"
    foreach l $device_lengths {
        lappend lines "alterparam len=$l" reset
        for {set index 0} {$index * $step <= $vgs_max + 1e-9} {incr index} {
            set vgs [format %.3f [expr {$index * $step}]]
            set gate [expr {$sign * $vgs}]
            lappend lines "echo pt $l $vgs" "destroy all"
            foreach copy {a b c n e f} {
                lappend lines "alter vg$copy dc = $gate"
            }
            lappend lines op \
                "let id = abs(@m.xa.m$model\[id\])" "let gm = @m.xa.m$model\[gm\]" \
                "let gds = @m.xa.m$model\[gds\]" "let ie = abs(@m.xe.m$model\[id\])" \
                "let gmf = @m.xf.m$model\[gm\]" "let gdsf = @m.xf.m$model\[gds\]" \
                "print id gm gds ie gmf gdsf" \
                "ac lin 1 $f_ac $f_ac" \
                "let cgg = abs(imag(i(vga))) / $omega" "let cgd = abs(imag(i(vgb))) / $omega" \
                "let cdb = abs(imag(i(vbb))) / $omega" "let cgb = abs(imag(i(vgc))) / $omega" \
                "print cgg cgd cdb cgb" \
                "destroy all" "noise v(out) vgn lin 2 100k 500k" "setplot noise1" \
                "let s100 = onoise_spectrum\[0\]" "let s500 = onoise_spectrum\[1\]" "print s100 s500" \
                "destroy all" "noise v(out) vgn lin 1 $f_white $f_white" "setplot noise1" \
                "let sw = onoise_spectrum" "print sw"
        }
    }
    lappend lines .endc .end
    join $lines \n
}

#------------------------------------------------------------------------------
# Log to table rows
#------------------------------------------------------------------------------

proc sweep::rows {log device temp} {
    variable width
    variable vds_lin
    variable k
    variable pi
    set names {id gm gds ie gmf gdsf cgg cgd cdb cgb s100 s500 sw}
    set rows {}
    set point ""
    foreach line [split $log \n] {
        if {[regexp {^pt (\S+) (\S+)$} $line -> l vgs]} {
            if {$point ne ""} {
                lappend rows [row $point $device $temp]
            }
            set point [dict create l $l vgs $vgs]
        } elseif {$point ne "" && [regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            if {[dict exists $point $name]} {
                error "point [dict get $point l] um, [dict get $point vgs] V printed $name twice"
            }
            dict set point $name $value
        }
    }
    if {$point ne ""} {
        lappend rows [row $point $device $temp]
    }
    return $rows
}

proc sweep::row {point device temp} {
    variable width
    variable vds_lin
    variable k
    variable pi
    foreach name {id gm gds ie gmf gdsf cgg cgd cdb cgb s100 s500 sw} {
        if {![dict exists $point $name] || ![string is double -strict [dict get $point $name]]} {
            error "point [dict get $point l] um, [dict get $point vgs] V has no numeric $name"
        }
        set $name [dict get $point $name]
    }
    set l [dict get $point l]
    set area [expr {$width * $l}]
    set white [expr {$sw * $sw}]
    set gm_safe [expr {max($gm, 1e-30)}]
    set flicker {}
    foreach density [list $s100 $s500] {
        set excess [expr {max($density * $density - $white, 0.0)}]
        lappend flicker [expr {sqrt($excess) / $gm_safe * sqrt($area)}]
    }
    list $l [dict get $point vgs] \
        [expr {$id / $width}] [expr {$gm / max($id, 1e-30)}] [expr {$gm / max($gds, 1e-30)}] \
        [expr {$gm / (2 * $pi * max($cgg, 1e-30))}] \
        [expr {$cgg / $width}] [expr {$cgd / $width}] [expr {$cgb / $width}] [expr {$cdb / $width}] \
        [expr {$white / (4 * $k * ($temp + 273.15) * $gm_safe)}] {*}$flicker \
        [expr {$ie / ($vds_lin * $width)}] [expr {$gmf / max($gdsf, 1e-30)}]
}

#------------------------------------------------------------------------------
# Table file
#------------------------------------------------------------------------------

proc sweep::table_text {device name corner rows} {
    variable columns
    variable width
    variable vds
    variable vds_lin
    variable vds_low
    set sign_note [expr {[string match p* $device] ? "magnitudes of V_SG, V_SD and I_D" : "V_SB = 0"}]
    set lines [list \
        "#==============================================================================" \
        "# $device.$name.txt   gm/ID table, written by gmid/sweep.tcl" \
        "#==============================================================================" \
        "# device   sky130_fd_pr__$device" \
        "# models   sky130A/libs.tech/combined/sky130.lib.spice, section [dict get $corner process]" \
        "# corner   $name: process [dict get $corner process], [dict get $corner temp] C, serves [join [dict get $corner serves] {, }]" \
        "# bias     W = $width um, nf = 1, V_DS = $vds V, gch_w at V_DS = $vds_lin V, gm_gds_lo at V_DS = $vds_low V, $sign_note" \
        "# noise    gamma = S_id(1 GHz) / (4 k T gm), vfl = 1/f part of the input noise times sqrt(W L)"]
    set names {}
    set units {}
    foreach {column unit} $columns {
        lappend names $column
        lappend units $unit
    }
    lappend lines "# units    [join $units { }]" [join $names { }]
    foreach row $rows {
        set formatted [list [lindex $row 0] [lindex $row 1]]
        foreach value [lrange $row 2 end] {
            lappend formatted [format %.5e $value]
        }
        lappend lines [join $formatted { }]
    }
    join $lines \n
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc sweep::main {argv} {
    variable devices
    if {[llength $argv] != 4} {
        error "usage: sweep.tcl DEVICE TABLE_CORNER OUTPUT_FILE RUN_FOLDER"
    }
    lassign $argv device name output folder
    if {$device ni $devices} {
        error "device $device is not one of $devices"
    }
    set corners [corners [file join $::root gmid corners.txt]]
    if {![dict exists $corners $name]} {
        error "no table corner named $name in gmid/corners.txt"
    }
    set corner [dict get $corners $name]
    set log [spice::run $folder sweep [deck $device $corner]]
    set rows [rows $log $device [dict get $corner temp]]
    if {[llength $rows] == 0} {
        error "the sweep of $device at $name printed no point"
    }
    set part $output.part
    set handle [open $part w]
    puts $handle [table_text $device $name $corner $rows]
    close $handle
    file rename -force $part $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep.tcl: $message"
        exit 1
    }
}
