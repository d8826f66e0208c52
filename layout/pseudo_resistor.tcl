#==============================================================================
# pseudo_resistor.tcl   back-to-back pseudo-resistor layout
#==============================================================================

set cell  pseudo_resistor
set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
namespace import layout::*
set sizes [file join $root netlist sizes.tcl]
set gds   [file join $root build gds $cell.gds]
set part  $gds.part

#------------------------------------------------------------------------------
# Device pocket
#------------------------------------------------------------------------------

proc device_parameters {} {
    global device
    return [list w [expr {$device(finger) / 1000.0}] l [expr {$device(length) / 1000.0}] \
                 nf $device(fingers) guard 1 viagl 100 viagr 100]
}

# Guard ring centre line of the generated transistor, in nm about its centre.
proc device_outline {} {
    box values 0 0 0 0
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt {*}[device_parameters]]
    return [lmap value [cellname list property $generated FIXED_BBOX] {internal_nm $value}]
}

# Places a transistor at cx cy and wires it as a diode. The comb under the
# top spine goes to VINT, the one under the bottom spine to VG, and the
# source comb is also tied to the guard ring, the isolated p-well tap.
proc pocket {instance outline source_side cx cy} {
    global device

    place $instance sky130_fd_pr__nfet_01v8_lvt [device_parameters] $cx $cy

    set fingers $device(fingers)
    set pitch   $device(pitch)
    set ring_x  $device(ring_x)
    set hole_x  $device(hole_x)
    set hole_y  $device(hole_y)
    set left    [expr {$cx - $ring_x}]
    set right   [expr {$cx + $ring_x}]

    # spines over the gate contact rows
    set spine_y(top)    [expr {$cy + $device(gate_y)}]
    set spine_y(bottom) [expr {$cy - $device(gate_y)}]
    set drain_side [expr {$source_side eq "top" ? "bottom" : "top"}]
    foreach side {top bottom} {
        rect m2 [expr {$left - 200}] [expr {$spine_y($side) - 160}] \
                [expr {$right + 200}] [expr {$spine_y($side) + 160}]
    }

    # even stripes are drains, odd ones sources
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$cx + (2 * $k - $fingers) * $pitch / 2}]
        set side [expr {$k % 2 ? $source_side : $drain_side}]
        set end [expr {$side eq "top" ? $cy - 160 : $cy + 160}]
        rect m2 [expr {$x - 150}] $end [expr {$x + 150}] $spine_y($side)
        stripe_via $x $cy vertical
    }

    # gate to drain
    for {set i 0} {$i < $fingers} {incr i} {
        stripe_via [expr {$cx + (2 * $i + 1 - $fingers) * $pitch / 2}] $spine_y($drain_side) horizontal
    }

    # source to guard ring
    stripe_via $left $spine_y($source_side) vertical
    stripe_via $right $spine_y($source_side) vertical

    # VINT up on metal3, VG down from metal4
    via via2 $left $spine_y(top)
    via via2 $right $spine_y(bottom)
    centred m3 $right $spine_y(bottom) 600 600
    via via3 $right $spine_y(bottom)

    # The n-well ring overlaps the deep n-well edge by 1.07 um inside and
    # 0.43 um outside, against the 1.03 um and 0.4 um rules.
    rect dnwell [expr {$cx - $hole_x - 1070}] [expr {$cy - $hole_y - 1070}] \
                [expr {$cx + $hole_x + 1070}] [expr {$cy + $hole_y + 1070}]
    ring nwell  [expr {$cx - $hole_x - 1500}] [expr {$cy - $hole_y - 1500}] \
                [expr {$cx + $hole_x + 1500}] [expr {$cy + $hole_y + 1500}] 1500
    tap_ring nsd nsc [expr {$cx - $hole_x - 895}] [expr {$cy - $hole_y - 895}] \
                     [expr {$cx + $hole_x + 895}] [expr {$cy + $hole_y + 895}]

    return [dict create vint_x $left vint_y $spine_y(top) vg_x $right vg_y $spine_y(bottom)]
}

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

proc build {} {
    global cell sizes gds part device

    set size [read_sizes $sizes [dict create $cell.w length $cell.l length $cell.nf count \
        $cell.cz_w length $cell.cz_l length]]
    set width      [dict get $size $cell.w]
    set nf         [dict get $size $cell.nf]
    set cap_width  [dict get $size $cell.cz_w]
    set cap_length [dict get $size $cell.cz_l]
    in_range $cell.w $width 500 8000
    in_range $cell.l [dict get $size $cell.l] 500 4000
    in_range $cell.cz_w $cap_width 2000 30000
    in_range $cell.cz_l $cap_length 2000 30000
    if {$nf < 1} {
        error "$cell.nf = $nf is not a whole number of 1 or more"
    }

    # the schematic's w is the total over all fingers
    set device(fingers) $nf
    set device(length)  [dict get $size $cell.l]
    set device(finger)  [expr {$width / $nf}]
    if {$device(finger) * $nf != $width || $device(finger) % 10} {
        error "$cell.w / nf = [expr {$width / 1000.0 / $nf}] um is not a multiple of 0.01 um"
    }
    if {$device(finger) < 420} {
        error "$cell.w / nf = [expr {$width / 1000.0 / $nf}] um is below the 0.42 um minimum finger"
    }

    drc off
    crashbackups stop
    cellname rename (UNNAMED) $cell

    # contact rows as the kit's generator places them
    set device(pitch)  [expr {$device(length) + 2 * [kit_rule gate_to_diffcont]}]
    set device(gate_y) [expr {$device(finger) / 2 + [kit_rule gate_to_polycont]}]

    # guard ring, and the n-well hole 0.4 um clear of its p+ tap
    set outline [device_outline]
    lassign $outline llx lly urx ury
    set device(ring_x) [expr {($urx - $llx) / 2}]
    set device(ring_y) [expr {($ury - $lly) / 2}]
    set device(hole_x) [expr {$device(ring_x) + 85 + 400}]
    set device(hole_y) [expr {$device(ring_y) + 85 + 400}]

    #--------------------------------------------------------------------------
    # Floorplan
    #--------------------------------------------------------------------------

    # The p+ implant reaches 0.125 um past the substrate ring, so the ring
    # starts there to keep the cell's box at the origin.
    set implant     125
    set inside      [expr {$implant + 290 + 500}]
    set outer_x     [expr {$device(hole_x) + 1500}]
    set outer_y     [expr {$device(hole_y) + 1500}]
    set pocket_step [expr {2 * ($device(hole_x) + 1070) + 6300}]
    set plate_width [expr {$cap_width + 400}]
    set forward_x   [expr {$inside + max($outer_x, $plate_width / 2 - $pocket_step / 2)}]
    set reverse_x   [expr {$forward_x + $pocket_step}]
    set pocket_y    [expr {$inside + $outer_y}]
    set middle      [expr {$forward_x + $pocket_step / 2}]
    set bus4_low    [expr {$pocket_y + $outer_y + 500}]
    set bus4_top    [expr {$pocket_y + $outer_y + 1300}]
    set bus3_low    [expr {$pocket_y + $outer_y + 1800}]
    set cap_y       [expr {$pocket_y + $outer_y + 2500}]

    #--------------------------------------------------------------------------
    # Pockets
    #--------------------------------------------------------------------------

    set forward [pocket forward $outline top $forward_x $pocket_y]
    set reverse [pocket reverse $outline bottom $reverse_x $pocket_y]

    # supply bridge between the n-well rings
    rect m1 [expr {$forward_x + $device(hole_x) + 605}] [expr {$pocket_y - 250}] \
            [expr {$reverse_x - $device(hole_x) - 605}] [expr {$pocket_y + 250}]
    label_port VDD m1 $middle $pocket_y 3

    #--------------------------------------------------------------------------
    # C_Z and buses
    #--------------------------------------------------------------------------

    set cz [mim cz $cap_width $cap_length $middle [expr {$cap_y + 200 + $cap_length / 2}]]
    lassign [dict get $cz outline] cap_left cap_bottom cap_right cap_top

    # VINT bus on metal3 into the bottom plate
    foreach pocket [list $forward $reverse] {
        dict with pocket {
            rect m3 [expr {$vint_x - 300}] [expr {$vint_y - 300}] [expr {$vint_x + 300}] [expr {$cap_y + 100}]
        }
    }
    rect m3 [expr {[dict get $forward vint_x] - 300}] $bus3_low \
            [expr {[dict get $reverse vint_x] + 300}] [expr {$cap_y + 100}]
    label_port VINT m3 $middle [expr {($bus3_low + $cap_y) / 2}] 1

    # VG bus on metal4, below the VINT bus, up into the top plate
    foreach pocket [list $forward $reverse] {
        dict with pocket {
            rect m4 [expr {$vg_x - 300}] [expr {$vg_y - 300}] [expr {$vg_x + 300}] $bus4_top
        }
    }
    rect m4 [expr {[dict get $forward vg_x] - 300}] $bus4_low \
            [expr {[dict get $reverse vg_x] + 300}] $bus4_top
    rect m4 [expr {$middle - 300}] $bus4_low [expr {$middle + 300}] [expr {$cap_y + 995}]
    label_port VG m4 [dict get $forward vg_x] [expr {($bus4_low + $bus4_top) / 2}] 2

    #--------------------------------------------------------------------------
    # Substrate ring
    #--------------------------------------------------------------------------

    set ring_right [expr {max($reverse_x + $outer_x, $cap_right) + 500 + 290}]
    set ring_top   [expr {$cap_top + 500 + 290}]
    tap_ring psd psc $implant $implant $ring_right $ring_top
    label_port VSS m1 $middle [expr {$implant + 145}] 4
    set width  [expr {$ring_right + $implant}]
    set height [expr {$ring_top + $implant}]

    write_gds $part $gds
    puts "wrote $gds, [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um"
}

generate $cell $part
