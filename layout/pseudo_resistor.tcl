#==============================================================================
# pseudo_resistor.tcl   back-to-back pseudo-resistor layout
#==============================================================================

set cell  pseudo_resistor
set root  [file dirname [file dirname [file normalize [info script]]]]
set sizes [file join $root netlist sizes.tcl]
set gds   [file join $root build gds $cell.gds]
set part  $gds.part

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------

proc read_sizes {path cell} {
    if {![file readable $path]} {
        error "sizes file $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path:$number: expected 'name value', got '$line'"
        }
        lassign $line name value
        if {![string is double -strict $value]} {
            error "$path:$number: value of $name is not a number: '$value'"
        }
        if {[dict exists $found $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set found $name $value
    }

    set wanted {w l nf cz_w cz_l}
    set missing {}
    foreach key $wanted {
        if {![dict exists $found $cell.$key]} {
            lappend missing $cell.$key
        }
    }
    if {[llength $missing]} {
        error "$path lacks [join $missing {, }]"
    }
    set result [dict create]
    foreach key $wanted {
        dict set result $key [dict get $found $cell.$key]
    }
    return $result
}

# Size in nm, which must lie on the given grid.
proc to_nm {name value grid} {
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid} {
        error "$name = $value um is not a multiple of [expr {$grid / 1000.0}] um"
    }
    return $nm
}

proc in_range {name value low high} {
    if {$value < $low || $value > $high} {
        error "$name = $value is outside $low to $high"
    }
}

#------------------------------------------------------------------------------
# Drawing helpers (nm)
#------------------------------------------------------------------------------

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    set half_width  [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
                [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Band of the given width just inside the outline x1 y1 x2 y2.
proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tap ring: 0.29 um of diffusion, li and metal1 over a 0.17 um contact row.
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    ring $diffusion $x1 $y1 $x2 $y2 290
    ring li         $x1 $y1 $x2 $y2 290
    ring m1         $x1 $y1 $x2 $y2 290
    set inner [list [expr {$x1 + 60}] [expr {$y1 + 60}] [expr {$x2 - 60}] [expr {$y2 - 60}]]
    ring $contact {*}$inner 170
    ring mcon     {*}$inner 170
}

# Via areas as Magic draws them: the cut plus its own metal enclosure.
array set via_size {via1 260 via2 280 via3 320}

proc via {type x y} {
    centred $type $x $y $::via_size($type) $::via_size($type)
}

proc label_port {name layer x y index} {
    box values [um [expr {$x - 100}]] [um [expr {$y - 100}]] [um [expr {$x + 100}]] [um [expr {$y + 100}]]
    label $name c $layer
    port make $index
}

# Moves the selection.
proc shift {dx dy} {
    if {$dx} { move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]] }
    if {$dy} { move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]] }
}

proc to_nm_internal {value} {
    return [expr {round([magic::i2u $value] * 1000.0)}]
}

#------------------------------------------------------------------------------
# Device pocket
#------------------------------------------------------------------------------

# Places one transistor with its device centre at cx cy and wires it as a
# diode: the comb at the top spine goes to VINT, the one at the bottom to VG.
# The source comb is also tied to the guard ring, the isolated p-well tap.
proc pocket {instance source_side cx cy} {
    global finger length fingers pitch ring_x ring_y hole_x hole_y
    global generated

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $instance \
        w [expr {$finger / 1000.0}] l [expr {$length / 1000.0}] nf $fingers \
        guard 1 viagl 100 viagr 100
    set generated [instance list celldef $instance]
    lassign [lmap value [cellname list property $generated FIXED_BBOX] {to_nm_internal $value}] llx lly urx ury
    set ring_x [expr {($urx - $llx) / 2}]
    set ring_y [expr {($ury - $lly) / 2}]

    # gencell puts the ring's lower left at the box
    select cell $instance
    shift [expr {$cx + $llx}] [expr {$cy + $lly}]
    select clear

    # spines over the gate contact rows
    set gate_y [expr {$finger / 2 + 275}]
    set spine_y(top)    [expr {$cy + $gate_y}]
    set spine_y(bottom) [expr {$cy - $gate_y}]
    set drain_side [expr {$source_side eq "top" ? "bottom" : "top"}]
    foreach side {top bottom} {
        rect m2 [expr {$cx - $ring_x - 200}] [expr {$spine_y($side) - 160}] \
                [expr {$cx + $ring_x + 200}] [expr {$spine_y($side) + 160}]
    }

    # even stripes are drains, odd ones sources
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$cx + (2 * $k - $fingers) * $pitch / 2}]
        set side [expr {$k % 2 ? $source_side : $drain_side}]
        set end [expr {$side eq "top" ? $cy - 160 : $cy + 160}]
        rect m2 [expr {$x - 150}] $end [expr {$x + 150}] $spine_y($side)
        via via1 $x $cy
    }

    # gate to drain
    for {set i 0} {$i < $fingers} {incr i} {
        set x [expr {$cx + (2 * $i + 1 - $fingers) * $pitch / 2}]
        via via1 $x $spine_y($drain_side)
    }

    # source to guard ring
    foreach x [list [expr {$cx - $ring_x}] [expr {$cx + $ring_x}]] {
        via via1 $x $spine_y($source_side)
    }

    # VINT up on metal3, VG down from metal4
    set left  [expr {$cx - $ring_x}]
    set right [expr {$cx + $ring_x}]
    via via2 $left $spine_y(top)
    via via2 $right $spine_y(bottom)
    centred m3 $right $spine_y(bottom) 600 600
    via via3 $right $spine_y(bottom)

    # deep n-well with its n-well ring
    set hole_x [expr {$ring_x + 85 + 400}]
    set hole_y [expr {$ring_y + 85 + 400}]
    rect dnwell [expr {$cx - $hole_x - 1070}] [expr {$cy - $hole_y - 1070}] \
                [expr {$cx + $hole_x + 1070}] [expr {$cy + $hole_y + 1070}]
    ring nwell  [expr {$cx - $hole_x - 1500}] [expr {$cy - $hole_y - 1500}] \
                [expr {$cx + $hole_x + 1500}] [expr {$cy + $hole_y + 1500}] 1500
    tap_ring nsd nsc [expr {$cx - $hole_x - 895}] [expr {$cy - $hole_y - 895}] \
                     [expr {$cx + $hole_x + 895}] [expr {$cy + $hole_y + 895}]

    return [list $left $right $spine_y(top) $spine_y(bottom)]
}

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

proc build {} {
    global cell sizes gds part
    global finger length fingers pitch ring_x ring_y hole_x hole_y

    set size [read_sizes $sizes $cell]
    dict with size {}
    in_range $cell.w $w 0.5 8
    in_range $cell.l $l 0.5 4
    in_range $cell.cz_w $cz_w 2 30
    in_range $cell.cz_l $cz_l 2 30
    if {![string is integer -strict $nf] || $nf < 1} {
        error "$cell.nf = $nf is not a whole number of 1 or more"
    }

    # the schematic's w is the total over all fingers
    set fingers $nf
    set width   [to_nm $cell.w $w 10]
    set length  [to_nm $cell.l $l 10]
    set finger  [expr {$width / $fingers}]
    if {$finger * $fingers != $width || $finger % 10} {
        error "$cell.w / nf = [expr {$w / $nf}] um is not a multiple of 0.01 um"
    }
    if {$finger < 420} {
        error "$cell.w / nf = [expr {$w / $nf}] um is below the 0.42 um minimum finger"
    }
    set cap_width  [to_nm $cell.cz_w $cz_w 10]
    set cap_length [to_nm $cell.cz_l $cz_l 10]
    set pitch [expr {$length + 290}]

    drc off
    crashbackups stop
    cellname rename (UNNAMED) $cell

    # two pockets, the deep n-wells 6.3 um apart
    set forward [pocket forward top 0 0]
    set pocket_x [expr {2 * ($hole_x + 1070) + 6300}]
    set reverse [pocket reverse bottom $pocket_x 0]
    set outer_x [expr {$hole_x + 1500}]
    set outer_y [expr {$hole_y + 1500}]

    # supply bridge between the n-well rings
    set bridge_left  [expr {$hole_x + 605}]
    set bridge_right [expr {$pocket_x - $hole_x - 605}]
    rect m1 $bridge_left -250 $bridge_right 250
    label_port VDD m1 [expr {$pocket_x / 2}] 0 3

    # buses under the cap, metal4 below metal3
    set middle   [expr {$pocket_x / 2}]
    set bus4_low [expr {$outer_y + 500}]
    set bus4_top [expr {$outer_y + 1300}]
    set bus3_low [expr {$outer_y + 1800}]
    set cap_y    [expr {$outer_y + 2500}]
    set bus3_top [expr {$cap_y + 100}]

    set vint_x [list [lindex $forward 0] [lindex $reverse 0]]
    set vg_x   [list [lindex $forward 1] [lindex $reverse 1]]
    foreach x $vint_x y [list [lindex $forward 2] [lindex $reverse 2]] {
        rect m3 [expr {$x - 300}] [expr {$y - 300}] [expr {$x + 300}] $bus3_top
    }
    foreach x $vg_x y [list [lindex $forward 3] [lindex $reverse 3]] {
        rect m4 [expr {$x - 300}] [expr {$y - 300}] [expr {$x + 300}] $bus4_top
    }
    rect m3 [expr {[lindex $vint_x 0] - 300}] $bus3_low [expr {[lindex $vint_x 1] + 300}] $bus3_top
    rect m4 [expr {[lindex $vg_x 0] - 300}] $bus4_low [expr {[lindex $vg_x 1] + 300}] $bus4_top
    label_port VINT m3 $middle [expr {($bus3_low + $cap_y) / 2}] 1
    label_port VG m4 [expr {[lindex $vg_x 0]}] [expr {($bus4_low + $bus4_top) / 2}] 2

    # C_Z, centred over the pockets
    set cap_x [expr {$middle - ($cap_width + 400) / 2}]
    box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cz \
        w [expr {$cap_width / 1000.0}] l [expr {$cap_length / 1000.0}]
    select cell cz
    lassign [box values] llx lly urx ury
    select clear
    set cap_right [to_nm_internal $urx]
    set cap_top   [to_nm_internal $ury]

    # top plate tap, from the metal4 bus through the metal3 bus
    rect m4 [expr {$middle - 300}] $bus4_low [expr {$middle + 300}] [expr {$cap_y + 395 + 600}]

    # substrate ring
    set ring_left   [expr {min(-$outer_x, $cap_x) - 790}]
    set ring_bottom [expr {-$outer_y - 790}]
    set ring_right  [expr {max($pocket_x + $outer_x, $cap_right) + 790}]
    set ring_top    [expr {$cap_top + 790}]
    tap_ring psd psc $ring_left $ring_bottom $ring_right $ring_top
    label_port VSS m1 $middle [expr {$ring_bottom + 145}] 4

    # origin at the lower left
    box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
    select area
    shift [expr {-$ring_left}] [expr {-$ring_bottom}]
    select clear

    file mkdir [file dirname $gds]
    gds write $part
    file rename -force $part $gds
    puts "wrote $gds, [expr {($ring_right - $ring_left) / 1000.0}] x [expr {($ring_top - $ring_bottom) / 1000.0}] um"
}

if {[catch build message]} {
    puts stderr "$cell: $message"
    file delete -force $part
    exit 1
}
quit -noprompt
