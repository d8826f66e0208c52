#==============================================================================
# pseudo_resistor.tcl   pseudo-resistor geometry and netlist
#==============================================================================

namespace eval pseudo_resistor {
    variable lengths {0.5 1 2}
    variable aspects {1 2 4}
    variable model   sky130_fd_pr__nfet_01v8_lvt
    variable q       1.602176634e-19
}

#------------------------------------------------------------------------------
# Candidate sweep
#------------------------------------------------------------------------------

proc pseudo_resistor::candidates {} {
    variable lengths
    variable aspects
    set found {}
    foreach length $lengths {
        foreach aspect $aspects {
            lappend found [list [format %g [expr {$length * $aspect}]] $length]
        }
    }
    return $found
}

# One deck holds every candidate pair, each carrying i_max from its own
# source, so the kit is loaded once per corner. The noise plots are destroyed
# between runs because ngspice would otherwise keep noise1 as the first run.
proc pseudo_resistor::sweep_deck {corner candidates i_max} {
    variable model
    variable q
    set lines [list "pseudo-resistor candidates at [dict get $corner name]"]
    lappend lines {*}[spice::model_lines $corner]
    lappend lines ".temp [dict get $corner temp]" ".param ipr=$i_max"

    set count [llength $candidates]
    set index 0
    foreach candidate $candidates {
        incr index
        lassign $candidate width length
        lappend lines "i$index 0 a$index dc {ipr} ac 1"
        lappend lines "xf$index a$index a$index 0 0 $model w=$width l=$length nf=1"
        lappend lines "xr$index 0 0 a$index a$index $model w=$width l=$length nf=1"
    }

    # voltage and gm/ID at i_max, then gm/ID a decade lower
    lappend lines .control op
    for {set i 1} {$i <= $count} {incr i} {
        set device "@m.xf$i.m$model"
        lappend lines "let v_$i = v(a$i)" "let hi_$i = $device\[gm\] / $device\[id\]" "print v_$i hi_$i"
    }
    lappend lines "alterparam ipr=[expr {$i_max / 10.0}]" reset op
    for {set i 1} {$i <= $count} {incr i} {
        set device "@m.xf$i.m$model"
        lappend lines "let lo_$i = $device\[gm\] / $device\[id\]" "print lo_$i"
    }

    # current noise at 500 kHz over sqrt(2 q i_max)
    lappend lines "alterparam ipr=$i_max" reset
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "destroy all" "noise v(a$i) i$i lin 1 500k 500k" "setplot noise1" \
            "let nr_$i = inoise_spectrum / sqrt(2 * $q * $i_max)" "print nr_$i"
    }
    lappend lines .endc .end
    join $lines \n
}

#------------------------------------------------------------------------------
# Choice
#------------------------------------------------------------------------------

# Rows of {width length corner v wi nr}, one per candidate and corner. Each
# candidate is judged by its worst corner: greatest |V|, least gm/ID ratio,
# least and greatest noise ratio. The least gate area that meets every target
# wins, and the lower |V| breaks a tie.
proc pseudo_resistor::worst {rows} {
    set worst [dict create]
    foreach row $rows {
        lassign $row width length corner voltage inversion noise
        set key [list $width $length]
        if {![dict exists $worst $key]} {
            dict set worst $key [list $voltage $inversion $noise $noise]
            continue
        }
        lassign [dict get $worst $key] v_max wi_min nr_min nr_max
        dict set worst $key [list [expr {max($v_max, $voltage)}] [expr {min($wi_min, $inversion)}] \
            [expr {min($nr_min, $noise)}] [expr {max($nr_max, $noise)}]]
    }
    return $worst
}

proc pseudo_resistor::choose {rows limits} {
    lassign $limits v_limit wi_limit nr_low nr_high
    set best ""
    dict for {key figures} [worst $rows] {
        lassign $key width length
        lassign $figures voltage inversion nr_min nr_max
        if {$voltage > $v_limit || $inversion < $wi_limit || $nr_min < $nr_low || $nr_max > $nr_high} {
            continue
        }
        set area [expr {$width * $length}]
        if {$best eq "" || $area < $best_area || ($area == $best_area && $voltage < [lindex $best 2])} {
            set best [list $width $length {*}$figures]
            set best_area $area
        }
    }
    if {$best eq ""} {
        error "no pseudo-resistor candidate holds |V| <= $v_limit V, a gm/ID ratio >= $wi_limit and a noise ratio from $nr_low to $nr_high at every corner"
    }
    return $best
}

proc pseudo_resistor::size {targets corners folder} {
    set i_max [targets::positive $targets pr.i_max]
    set limits {}
    foreach name {v_max wi_min noise_min noise_max} {
        lappend limits [targets::positive $targets pr.$name]
    }
    set candidates [candidates]

    set rows {}
    dict for {name corner} $corners {
        set log [spice::run [file join $folder $name] pr_sweep [sweep_deck $corner $candidates $i_max]]
        set index 0
        foreach candidate $candidates {
            incr index
            set values [spice::values $log [list v_$index hi_$index lo_$index nr_$index]]
            set inversion [expr {[dict get $values hi_$index] / [dict get $values lo_$index]}]
            lappend rows [list {*}$candidate $name [dict get $values v_$index] $inversion [dict get $values nr_$index] \
                [dict get $values hi_$index]]
        }
    }
    set best [choose $rows $limits]

    # gm/ID of the chosen size at i_max, by corner, for R_pr = 1 / gm
    set gm_id [dict create]
    foreach row $rows {
        lassign $row width length corner - - - hi
        if {$width == [lindex $best 0] && $length == [lindex $best 1]} {
            dict set gm_id $corner $hi
        }
    }
    dict create rows $rows best $best i_max $i_max gm_id $gm_id
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

proc pseudo_resistor::netlist {width length cz_side} {
    variable model
    set w [format %.3g $width]
    set l [format %.3g $length]
    set c [format %.2f $cz_side]
    return [string trimleft [subst {
*==============================================================================
* pseudo_resistor.spice   pseudo-resistor with C_Z, written by the sizer
*==============================================================================

.subckt pseudo_resistor VINT VG VDD VSS

* each device in its own deep n-well, p-well tied to its source
XMA VG   VG   VINT VINT $model w=$w l=$l nf=1
XMB VINT VINT VG   VG   $model w=$w l=$l nf=1

* C_Z, top plate on VG
XCZ VG VINT sky130_fd_pr__cap_mim_m3_1 w=$c l=$c

.ends pseudo_resistor
}]]
}
