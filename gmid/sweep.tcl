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

    # V_DS axis of the id_w_vdsN and gm_gds_vdsN columns, N in mV
    variable vds_axis {0.1 0.15 0.2 0.25 0.3 0.35 0.45 0.6 0.9 1.35}

    # The white floor is the least drain-current noise at 1 MHz to 10 GHz,
    # one point a decade. In strong inversion the 1/f part reaches 1 GHz
    # and more, while at low currents the thermal noise of the gate and body
    # resistances, coupled through the device capacitances, lifts the
    # spectrum well below 1 GHz, so no narrower span holds the floor at
    # every point. f_T is no bound, because the models carry no induced gate
    # noise and the channel noise reaches the drain unchanged up to 10 GHz.
    variable f_floor {1e6 1e10}

    # The floor is resolved where a decade neighbour of the least point
    # lies within 5 % of it in power, and a 1/f part where it is at least
    # 0.1 % of the floor. Where the floor is not resolved, the least point
    # bounds it from above, and a 1/f part is kept only where that bound is
    # at most 5 % of it. Anything else is written as the marker. Parts kept
    # this way agree within 9 % with the flicker noise that ngspice reports
    # for the model's own 1/f generator.
    variable flat     0.05
    variable resolved 0.001
    variable bound    0.05
    variable marker   unresolved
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

# Copies of the device, each with its own sources: a for the operating
# point and C_gg, b for C_gd and C_db, c for C_gb, n for the drain current
# noise through a 1 Ohm transresistance, e for the channel conductance, f
# for the output conductance at a low V_DS and v0 to v4 for the V_DS axis.
proc sweep::deck {device corner} {
    variable lengths
    variable width
    variable vds
    variable vds_lin
    variable vds_low
    variable vds_axis
    variable step
    variable vgs_max
    variable f_ac
    variable f_floor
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
    set drains [dict create a $vds b $vds c $vds n $vds e $vds_lin f $vds_low]
    foreach value $vds_axis slot [range [llength $vds_axis]] {
        dict set drains v$slot $value
    }
    set copies [dict keys $drains]
    set measured [lsearch -all -inline -not -exact $copies n]
    foreach copy $copies {
        set drain [dict get $drains $copy]
        set ac_gate  [expr {$copy in {a n} ? " ac 1" : ""}]
        set ac_drain [expr {$copy eq "b" ? " ac 1" : ""}]
        set ac_bulk  [expr {$copy eq "c" ? " ac 1" : ""}]
        lappend lines "vg$copy g$copy 0 dc 0$ac_gate" \
            "vd$copy s$copy 0 dc [expr {$sign * $drain}]$ac_drain" \
            "vb$copy b$copy 0 dc 0$ac_bulk"
    }
    lappend lines "vmeas sn dn 0" "hout out 0 vmeas 1"
    foreach copy $measured {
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
            foreach copy $copies {
                lappend lines "alter vg$copy dc = $gate"
            }
            lappend lines op \
                "let id = abs(@m.xa.m$model\[id\])" "let gm = @m.xa.m$model\[gm\]" \
                "let gds = @m.xa.m$model\[gds\]" "let ie = abs(@m.xe.m$model\[id\])" \
                "let gmf = @m.xf.m$model\[gm\]" "let gdsf = @m.xf.m$model\[gds\]" \
                "print id gm gds ie gmf gdsf"
            foreach slot [range [llength $vds_axis]] {
                lappend lines "let idv$slot = abs(@m.xv$slot.m$model\[id\])" \
                    "let gmv$slot = @m.xv$slot.m$model\[gm\]" "let gdsv$slot = @m.xv$slot.m$model\[gds\]" \
                    "print idv$slot gmv$slot gdsv$slot"
            }
            lappend lines \
                "ac lin 1 $f_ac $f_ac" \
                "let cgg = abs(imag(i(vga))) / $omega" "let cgd = abs(imag(i(vgb))) / $omega" \
                "let cdb = abs(imag(i(vbb))) / $omega" "let cgb = abs(imag(i(vgc))) / $omega" \
                "print cgg cgd cdb cgb" \
                "destroy all" "noise v(out) vgn lin 2 100k 500k" "setplot noise1" \
                "let s100 = onoise_spectrum\[0\]" "let s500 = onoise_spectrum\[1\]" "print s100 s500" \
                "destroy all" "noise v(out) vgn dec 1 [join $f_floor { }]" "setplot noise1" \
                "let sw = onoise_spectrum" "let nw = length(sw)" "print nw"
            foreach slot [range [floor_points]] {
                lappend lines "let sw$slot = sw\[$slot\]" "print sw$slot"
            }
        }
    }
    lappend lines .endc .end
    join $lines \n
}

proc sweep::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# one point a decade over the floor span
proc sweep::floor_points {} {
    variable f_floor
    lassign $f_floor low high
    expr {int(round(log10($high / $low))) + 1}
}

proc sweep::point_names {} {
    variable vds_axis
    set names {id gm gds ie gmf gdsf cgg cgd cdb cgb s100 s500 nw}
    foreach index [range [llength $vds_axis]] {
        lappend names idv$index gmv$index gdsv$index
    }
    foreach index [range [floor_points]] {
        lappend names sw$index
    }
    return $names
}

#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------

# White floor and 1/f parts from drain-current noise densities in A/rtHz.
# Returns the floor in A^2/Hz and the 1/f part of each density in A^2/Hz,
# each of them a number or the marker.
proc sweep::noise_parts {floor_densities densities} {
    variable flat
    variable resolved
    variable bound
    variable marker
    set powers [lmap density $floor_densities {expr {$density * $density}}]
    set least [tcl::mathfunc::min {*}$powers]
    if {$least <= 0} {
        error "the drain-current noise is $least A^2/Hz"
    }
    set index [lsearch -exact $powers $least]
    set level 0
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour >= 0 && $neighbour < [llength $powers]
            && [lindex $powers $neighbour] <= $least * (1.0 + $flat)} {
            set level 1
        }
    }
    set parts {}
    foreach density $densities {
        set excess [expr {$density * $density - $least}]
        if {$level} {
            set trusted [expr {$excess >= $resolved * $least}]
        } else {
            set trusted [expr {$least <= $bound * $excess}]
        }
        lappend parts [expr {$trusted ? $excess : $marker}]
    }
    list [expr {$level ? $least : $marker}] $parts
}

#------------------------------------------------------------------------------
# Log to table rows
#------------------------------------------------------------------------------

proc sweep::rows {log device temp} {
    set names [point_names]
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
    variable vds_axis
    variable k
    variable pi
    variable marker
    foreach name [point_names] {
        if {![dict exists $point $name] || ![string is double -strict [dict get $point $name]]} {
            error "point [dict get $point l] um, [dict get $point vgs] V has no numeric $name"
        }
        set $name [dict get $point $name]
    }
    if {$nw != [floor_points]} {
        error "point [dict get $point l] um, [dict get $point vgs] V has $nw floor frequencies, not [floor_points]"
    }
    set l [dict get $point l]
    set area [expr {$width * $l}]
    set gm_safe [expr {max($gm, 1e-30)}]

    # noise
    set floor_densities [lmap index [range [floor_points]] {set sw$index}]
    lassign [noise_parts $floor_densities [list $s100 $s500]] white parts
    if {$white eq $marker} {
        set gamma $marker
    } else {
        set gamma [expr {$white / (4 * $k * ($temp + 273.15) * $gm_safe)}]
    }
    set flicker {}
    foreach part $parts {
        lappend flicker [expr {$part eq $marker ? $marker : sqrt($part) / $gm_safe * sqrt($area)}]
    }

    # V_DS axis
    set axis {}
    foreach index [range [llength $vds_axis]] {
        lappend axis [expr {[set idv$index] / $width}] \
            [expr {[set gmv$index] / max([set gdsv$index], 1e-30)}]
    }

    list $l [dict get $point vgs] \
        [expr {$id / $width}] [expr {$gm / max($id, 1e-30)}] [expr {$gm / max($gds, 1e-30)}] \
        [expr {$gm / (2 * $pi * max($cgg, 1e-30))}] \
        [expr {$cgg / $width}] [expr {$cgd / $width}] [expr {$cgb / $width}] [expr {$cdb / $width}] \
        $gamma {*}$flicker \
        [expr {$ie / ($vds_lin * $width)}] [expr {$gmf / max($gdsf, 1e-30)}] {*}$axis
}

#------------------------------------------------------------------------------
# Table file
#------------------------------------------------------------------------------

proc sweep::column_list {} {
    variable columns
    variable vds_axis
    set list $columns
    foreach value $vds_axis {
        set millivolts [format %.0f [expr {$value * 1e3}]]
        lappend list id_w_vds$millivolts A/um gm_gds_vds$millivolts -
    }
    return $list
}

proc sweep::table_text {device name corner rows} {
    variable width
    variable vds
    variable vds_lin
    variable vds_low
    variable vds_axis
    variable f_floor
    variable flat
    variable resolved
    variable bound
    variable marker
    set sign_note [expr {[string match p* $device] ? "magnitudes of V_SG, V_SD and I_D" : "V_SB = 0"}]
    set lines [list \
        "#==============================================================================" \
        "# $device.$name.txt   gm/ID table, written by gmid/sweep.tcl" \
        "#==============================================================================" \
        "# device   sky130_fd_pr__$device" \
        "# models   sky130A/libs.tech/combined/sky130.lib.spice, section [dict get $corner process]" \
        "# corner   $name: process [dict get $corner process], [dict get $corner temp] C, serves [join [dict get $corner serves] {, }]" \
        "# bias     W = $width um, nf = 1, V_DS = $vds V, gm_gds_lo at V_DS = $vds_low V, $sign_note" \
        "# gch_w    I_D / V_DS at V_DS = [format %g [expr {$vds_lin * 1e3}]] mV, not the conductance at V_DS = 0" \
        "# vds      id_w_vdsN and gm_gds_vdsN at V_DS = N mV and the row's V_GS, N = [join [lmap value $vds_axis {format %g [expr {$value * 1e3}]}] {, }]" \
        "# floor    white floor S_w = least S_id at [format %g [lindex $f_floor 0]] to [format %g [lindex $f_floor 1]] Hz, a point a decade, resolved where a decade neighbour is within [format %g [expr {$flat * 100}]] %" \
        "# noise    gamma = S_w / (4 k T gm), vfl = sqrt(S_id - S_w) / gm times sqrt(W L), resolved where S_id - S_w >= [format %g [expr {$resolved * 100}]] % of S_w" \
        "#          where S_w is not resolved, the least S_id stands for it in vfl if it is at most [format %g [expr {$bound * 100}]] % of S_id - S_w" \
        "# marker   '$marker' stands for a noise value that is not resolved, and no reader interpolates through it"]
    set names {}
    set units {}
    foreach {column unit} [column_list] {
        lappend names $column
        lappend units $unit
    }
    lappend lines "# units    [join $units { }]" [join $names { }]
    foreach row $rows {
        set formatted [list [lindex $row 0] [lindex $row 1]]
        foreach value [lrange $row 2 end] {
            if {$value eq $marker} {
                lappend formatted $marker
            } else {
                lappend formatted [format %.5e $value]
            }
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
