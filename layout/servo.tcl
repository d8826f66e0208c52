#==============================================================================
# servo.tcl   DC servo: OA_1, OA_2, current reducer, R1, C1
#==============================================================================

set cell  servo
set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
namespace import layout::*
set sizes [file join $root netlist sizes.tcl]
set gds   [file join $root build gds $cell.gds]
set part  $gds.part

# OA cells as built by aux_amp.tcl, placed whole
set amplifiers [dict create oa1 aux_amp_oa1 oa2 aux_amp_oa2]

set unit_device     sky130_fd_pr__nfet_01v8_lvt
set resistor_device sky130_fd_pr__res_xhigh_po_0p69
set segment_pitch   1600
set coverage        20

#------------------------------------------------------------------------------
# Queries of the placed cells
#------------------------------------------------------------------------------

# Box of the given layers inside x1 y1 x2 y2, through every cell below, or
# an empty list where there is none
proc metal_box {layers x1 y1 x2 y2} {
    select clear
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layers
    if {[lindex [what -list] 0] eq ""} {
        select clear
        return {}
    }
    set found [lmap value [select bbox] {internal_nm $value}]
    select clear
    return $found
}

# Centre of a label of a subcell, as instance/name
proc label_at {name} {
    box values -1um -1um -1um -1um
    findlabel $name
    lassign [lmap value [box values] {internal_nm $value}] x1 y1 x2 y2
    if {$x1 == -1000 && $y1 == -1000} {
        error "no label $name in the placed OA cells"
    }
    list [expr {($x1 + $x2) / 2 / 5 * 5}] [expr {($y1 + $y2) / 2 / 5 * 5}]
}

# Places a cell read from GDS with the lower left corner of its box at
# left bottom, and returns the box
proc place_cell {instance name left bottom} {
    box values 0 0 0 0
    getcell $name
    identify $instance
    lassign [outline $instance] x1 y1
    shift $instance [expr {$left - $x1}] [expr {$bottom - $y1}]
}

#------------------------------------------------------------------------------
# Wiring
#------------------------------------------------------------------------------

proc via1 {x y} {
    centred m1 $x $y 260 320
    centred m2 $x $y 260 320
    via via1 $x $y
}

# Stack from metal1 or metal2 up to metal4, on a metal3 pad of the least
# area
proc stack {x y {from m1}} {
    if {$from eq "m1"} {
        via1 $x $y
    }
    via2 $x $y vertical
    via3 $x $y vertical
    centred m3 $x $y 500 500
}

proc horizontal {layer x1 x2 y {width 400}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vertical {layer x y1 y2 {width 400}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

#------------------------------------------------------------------------------
# MIM rows
#------------------------------------------------------------------------------

# Units of the given side in a row from left, on one metal3 bottom plate.
# Returns the top plates' centres and the plate's box.
proc mim_row {prefix side count left bottom} {
    global coverage
    set pitch [expr {$side + 1860}]
    set cy [expr {$bottom + 200 + $side / 2}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        set unit [mim $prefix$k $side $side [expr {$left + 200 + $side / 2 + $k * $pitch}] $cy $coverage]
        lassign [dict get $unit top_plate] x1 y1 x2 y2
        lappend centres [expr {($x1 + $x2) / 2}]
    }
    set right [expr {$left + $count * $pitch}]
    set top [expr {$bottom + $side + 400}]
    rect m3 $left $bottom $right $top
    dict create centres $centres strip [list $y1 $y2] plate [list $left $bottom $right $top]
}

# Top plates joined by a metal4 bar at y, above or below the row
proc join_top_plates {row y} {
    lassign [dict get $row strip] low high
    foreach x [dict get $row centres] {
        if {$y > $high} {
            rect m4 [expr {$x - 200}] [expr {$high - 400}] [expr {$x + 200}] [expr {$y + 200}]
        } else {
            rect m4 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$low + 400}]
        }
    }
}

#------------------------------------------------------------------------------
# Current reducer
#------------------------------------------------------------------------------

# Size of the reducer's deep n-well pocket: the hole's width and height
proc reducer_hole {count w l} {
    set rows [centred_rows $count]
    set positions [llength [lindex $rows 0]]
    set width [expr {$positions * ($l + 580) + ($positions - 1) * 600 + 2 * 1490}]
    set height [expr {([llength $rows] - 1) * ($w + 1600) + $w + 880 + 2 * 1490}]
    list $width $height
}

# M_a (A) and M_b (B) about the centre of one p-well on RS, with dummies on
# RS at both ends of every row. In every row the sources take a metal2
# track below the middle and M_a's drains one above it, and a metal1 bar
# joins the gates of the row to a via at its right end. M_b's drain takes
# the source track's place under it and leaves below the row. The hole's
# lower left corner is at left bottom.
proc reducer {count w l left bottom ra_x vga_x} {
    global unit_device
    lassign [reducer_hole $count $w $l] width height
    set right [expr {$left + $width}]
    set top [expr {$bottom + $height}]
    set rows [centred_rows $count]
    set units [place_array ma $unit_device $w $l 1 $rows 600 [expr {$w + 1600}] \
        [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]]

    set ring_left  [expr {$left + 545}]
    set ring_right [expr {$right - 545}]
    set gate_y [expr {$w / 2 + [kit_rule gate_to_polycont]}]
    set gate_rows {}
    set drain_rows {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set row {}
        foreach unit $units {
            if {[dict get $unit row] == $index} {
                lappend row $unit
            }
        }
        set y [dict get [lindex $row 0] y]
        set source_y [expr {$y - 250}]
        set drain_y  [expr {$y + 250}]

        set cuts {}
        set last_drain 0
        set gates {}
        foreach unit $row {
            lassign [dict get $unit stripes] first second
            switch -- [dict get $unit kind] {
                A {
                    via1 $first $source_y
                    via1 $second $drain_y
                    set last_drain $second
                    lappend gates {*}[dict get $unit fingers]
                }
                B {
                    via1 $first $source_y
                    via1 $second $source_y
                    lappend cuts $first
                    lappend gates {*}[dict get $unit fingers]
                    set rb_y [expr {$y - $w / 2 - 800}]
                    rect m2 [expr {$first - 160}] $rb_y [expr {$first + 160}] $source_y
                    horizontal m2 [expr {$first - 160}] $right $rb_y 320
                }
                D {
                    rect m1 [expr {$first - 115}] [expr {$y + $w / 2 - 100}] [expr {$second + 115}] [expr {$y + $gate_y + 115}]
                    via1 $first $source_y
                    via1 $second $source_y
                }
            }
        }

        # sources, cut round M_b's drain, and tied to the ring at both ends
        set from $ring_left
        foreach cut $cuts {
            horizontal m2 $from [expr {$cut - 360}] $source_y 320
            set from [expr {$cut + 360}]
        }
        horizontal m2 $from $ring_right $source_y 320
        via1 $ring_left $source_y
        via1 $ring_right $source_y

        # drains of M_a out to the left
        horizontal m2 [expr {$ra_x - 200}] [expr {$last_drain + 160}] $drain_y 320
        via1 $ra_x $drain_y

        # gates of the row joined on metal1, out to the right
        set pad [expr {max($l - 2 * [kit_rule poly_surround], [kit_rule contact_size]) / 2 + 60}]
        set gate_x [expr {[lindex $gates end] + ($l + 580) / 2 + 300}]
        set row_y [expr {$y + $gate_y}]
        rect m1 [expr {[lindex $gates 0] - $pad}] [expr {$row_y - 115}] [expr {$gate_x + 160}] [expr {$row_y + 115}]
        centred m1 $gate_x $row_y 320 260
        via via1 $gate_x $row_y
        horizontal m2 [expr {$gate_x - 160}] [expr {$vga_x + 200}] $row_y 320
        via1 $vga_x $row_y
        lappend gate_rows $row_y
        lappend drain_rows $drain_y
    }

    # p-well tap ring on RS, the n-well ring and its tap on VDD
    tap_ring psd psc [expr {$left + 400}] [expr {$bottom + 400}] [expr {$right - 400}] [expr {$top - 400}]
    rect dnwell [expr {$left - 1070}] [expr {$bottom - 1070}] [expr {$right + 1070}] [expr {$top + 1070}]
    ring nwell [expr {$left - 1500}] [expr {$bottom - 1500}] [expr {$right + 1500}] [expr {$top + 1500}] 1500
    tap_ring nsd nsc [expr {$left - 895}] [expr {$bottom - 895}] [expr {$right + 895}] [expr {$top + 895}]

    dict create left $left right $right bottom $bottom top $top rb_y $rb_y \
        gate_rows $gate_rows drain_rows $drain_rows ring_top [expr {$top - 545}] \
        vdd_y [expr {$bottom - 750}]
}

#------------------------------------------------------------------------------
# R1
#------------------------------------------------------------------------------

# Equal straight segments from x to the right, their feet at bottom. OUT
# and RA are on the heads of the first and last segment, and the joints
# in between are bridged on metal1, at the feet for odd joints. Returns
# the heads of OUT and RA and each joint's bridge.
proc resistor_chain {count length x bottom} {
    global resistor_device segment_pitch
    set heads {}
    for {set k 0} {$k < $count} {incr k} {
        set sx [expr {$x + $k * $segment_pitch}]
        set outline [place r1_[expr {$k + 1}] $resistor_device [list w 0.69 l [expr {$length / 1000.0}] guard 0] \
            $sx [expr {$bottom + ($length + 4160) / 2}]]
        lassign $outline - low - high
        lappend heads [list $sx [expr {$low + 1080}] [expr {$high - 1080}]]
    }
    set joints {}
    for {set j 1} {$j < $count} {incr j} {
        lassign [lindex $heads [expr {$j - 1}]] sx foot head
        set hy [expr {$j % 2 ? $foot : $head}]
        rect m1 [expr {$sx - 295}] [expr {$hy - 300}] [expr {$sx + $segment_pitch + 295}] [expr {$hy + 300}]
        lappend joints [list [expr {$sx + $segment_pitch / 2}] $hy]
    }
    lassign [lindex $heads 0] out_x - out_y
    lassign [lindex $heads end] ra_x - ra_y
    dict create out [list $out_x $out_y] ra [list $ra_x $ra_y] joints $joints \
        top [expr {$bottom + $length + 4160}]
}

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

proc build {} {
    global cell sizes gds part root amplifiers segment_pitch

    set wanted [dict create servo.n count servo.cra_m count servo.c1_m count bias.n_r1 count \
        servo.cra_side length servo.c1_side length bias.ma_w length bias.ma_l length \
        bias.w_res length bias.l_r1 length]
    set size [read_sizes $sizes $wanted]
    dict for {name value} $size {
        set [lindex [split $name .] 1] $value
    }

    if {$n < 1 || $n > 48} {
        error "servo.n = $n is outside the 1 to 48 units that the reducer's array holds"
    }
    if {$w_res != 690} {
        error "bias.w_res = [expr {$w_res / 1000.0}] um, but R1 is drawn from the kit's 0.69 um res_xhigh_po"
    }
    if {$n_r1 < 2 || $n_r1 % 2} {
        error "bias.n_r1 = $n_r1 is not an even count of 2 or more, so R1 would not end at its head beside OUT"
    }
    in_range bias.l_r1 $l_r1 2000 20000
    in_range bias.ma_w $ma_w 1000 10000
    in_range bias.ma_l $ma_l 500 10000
    in_range servo.cra_side $cra_side 2000 30000
    in_range servo.c1_side $c1_side 2000 30000
    if {$cra_m < 1} {
        error "servo.cra_m = $cra_m is not a whole number of 1 or more"
    }
    if {$c1_m < 2 || $c1_m % 2} {
        error "servo.c1_m = $c1_m cannot be split equally over OA_1 and OA_2"
    }
    dict for {instance name} $amplifiers {
        set path [file join $root build gds $name.gds]
        if {![file readable $path]} {
            error "$path is missing, so the OA cell cannot be placed"
        }
    }

    drc off
    crashbackups stop
    gds readonly true
    gds noduplicates true
    dict for {instance name} $amplifiers {
        gds read [file join $root build gds $name.gds]
    }
    load $cell

    #--------------------------------------------------------------------------
    # Floorplan
    #--------------------------------------------------------------------------

    # left edge: RA on metal4, then OUT on metal1 down to the bottom
    set ra_left  700
    set out_left 1200
    set oa1_left 1500
    set r1_x     2500
    set r1_bottom 1000

    # VDD rail along the bottom, on metal2
    set rail_top 1000
    set oa2_bottom 1300

    set r1_top [expr {$r1_bottom + $l_r1 + 4160}]
    set ra_bar [expr {$r1_top - 200}]
    set ra_column [expr {$r1_x + ($n_r1 - 1) * $segment_pitch + 1500}]
    set hole_left [expr {$ra_column + 2400}]
    set hole_bottom 1500
    lassign [reducer_hole $n $ma_w $ma_l] hole_width hole_height
    set hole_right [expr {$hole_left + $hole_width}]
    set vga_column [expr {$hole_right + 2000}]

    set oa2 [place_cell oa2 aux_amp_oa2 0 $oa2_bottom]
    set oa1 [place_cell oa1 aux_amp_oa1 $oa1_left 0]
    set oa1_height [expr {[lindex $oa1 3] - [lindex $oa1 1]}]
    set oa1_bottom [expr {max([lindex $oa2 3] - $oa1_height, $r1_top + 700, $hole_bottom + $hole_height + 1500 + 700)}]
    set oa1 [shift oa1 0 $oa1_bottom]
    lassign $oa1 - - oa1_right oa1_top
    if {$vga_column + 1000 > $oa1_right} {
        error "R1 and the reducer of $n units are wider than OA_1 above them"
    }

    # tracks between OA_1 and OA_2
    set vdd_track    [expr {$oa1_right + 800}]
    set rb_track     [expr {$oa1_right + 1800}]
    set vref_f1_track [expr {$oa1_right + 2800}]
    set ib2_track    [expr {$oa1_right + 3800}]
    set oa2 [shift oa2 [expr {$oa1_right + 4800}] 0]
    lassign $oa2 oa2_left - oa2_right oa2_top
    set vint_x [expr {$oa2_right + 1000}]
    set right_edge [expr {$oa2_right + 2000}]

    select top cell
    expand

    # terminals of the OA cells
    foreach instance {oa1 oa2} {
        foreach name {INP INN OUT IBIAS VSS} {
            set terminal($instance,$name) [label_at $instance/$name]
        }
    }

    # OUT and VDD columns of each OA, VDD the next one out and below OUT
    foreach instance {oa1 oa2} {
        lassign $terminal($instance,OUT) out_x out_y
        set bottom [lindex [set $instance] 1]
        set out_column($instance) [metal_box m3 [expr {$out_x - 100}] $bottom [expr {$out_x + 100}] $out_y]
        set column [metal_box m3 [expr {$out_x + 300}] $bottom [expr {$out_x + 1300}] \
            [expr {[lindex $out_column($instance) 1] - 10}]]
        if {$column eq ""} {
            error "no VDD column beside OUT of $instance"
        }
        set vdd_column($instance) $column
    }

    #--------------------------------------------------------------------------
    # Room for C1 over each OA's input pair
    #--------------------------------------------------------------------------

    set c1_count [expr {$c1_m / 2}]
    set c1_width [expr {$c1_count * ($c1_side + 1860)}]
    set c1_height [expr {$c1_side + 400}]
    foreach instance {oa1 oa2} {
        lassign [set $instance] left bottom right top
        set middle [expr {($left + $right) / 2}]
        set band [expr {$top - $c1_height}]
        set low [metal_box m3,m4 $left $band $middle $top]
        set high [metal_box m3,m4 $middle $band $right $top]
        if {$low eq "" || $high eq ""} {
            error "no metal3 columns found beside the input pair of $instance"
        }
        set free_left [expr {[lindex $low 2] + 300}]
        set free_right [expr {[lindex $high 0] - 300}]
        set floor_box [metal_box m3,m4 $free_left $bottom $free_right $top]
        set floor($instance) [expr {$floor_box eq "" ? $bottom : [lindex $floor_box 3] + 300}]
        if {$free_right - $free_left < $c1_width} {
            error "$c1_count C1 units of [expr {$c1_side / 1000.0}] um take [expr {$c1_width / 1000.0}] um, wider than the [expr {($free_right - $free_left) / 1000.0}] um free over $instance"
        }
        set c1_left($instance) [expr {($free_left + $free_right - $c1_width) / 2 / 10 * 10}]
    }

    # The bottom plates join above the columns between the OA cells, the
    # top plates on a bar below the row.
    set between [metal_box m3 [expr {$c1_left(oa1) + $c1_width}] $oa2_bottom $c1_left(oa2) $oa2_top]
    if {$between eq ""} {
        set bridge [expr {min($oa1_top, $oa2_top) - 600}]
    } else {
        set bridge [expr {[lindex $between 3] + 300}]
    }
    set c1_bottom [expr {$bridge - $c1_height}]
    set rb_bar [expr {$c1_bottom - 700}]
    foreach instance {oa1 oa2} {
        set x1 [expr {$c1_left($instance) - 300}]
        set x2 [expr {$c1_left($instance) + $c1_width + 300}]
        if {$rb_bar - 500 < $floor($instance) || [metal_box m3,m4 $x1 [expr {$rb_bar - 500}] $x2 [expr {$bridge + 900}]] ne ""} {
            error "C1 of [expr {$c1_side / 1000.0}] um does not fit over the input pair of $instance"
        }
    }
    set top_edge [expr {max($oa1_top, $oa2_top, $bridge + 600)}]

    #--------------------------------------------------------------------------
    # Current reducer
    #--------------------------------------------------------------------------

    set array [reducer $n $ma_w $ma_l $hole_left $hole_bottom $ra_column $vga_column]

    # n-well ring to the VDD rail
    set vdd_y [dict get $array vdd_y]
    for {set x [expr {$hole_left + 1000}]} {$x < $hole_right - 800} {incr x 2000} {
        stripe_via $x $vdd_y horizontal
    }

    # M_a's drains up to R1's end, the gates down to the bottom edge
    vertical m1 $ra_column [expr {[tcl::mathfunc::min {*}[dict get $array drain_rows]] - 160}] [expr {$r1_top - 780}]
    vertical m1 $vga_column 0 [expr {[tcl::mathfunc::max {*}[dict get $array gate_rows]] + 160}]

    # M_b's drain out to its track between the OA cells
    set rb_y [dict get $array rb_y]
    horizontal m2 [dict get $array right] [expr {$rb_track + 200}] $rb_y 320
    stack $rb_track $rb_y m2

    #--------------------------------------------------------------------------
    # R1 and C_RA
    #--------------------------------------------------------------------------

    set r1 [resistor_chain $n_r1 $l_r1 $r1_x $r1_bottom]
    lassign [dict get $r1 out] out_x out_y
    lassign [dict get $r1 ra] ra_x ra_y
    rect m1 [expr {$out_left - 200}] [expr {$out_y - 200}] [expr {$out_x + 295}] [expr {$out_y + 200}]
    vertical m1 $out_left 0 [expr {$out_y + 200}]
    rect m1 [expr {$ra_x - 295}] [expr {$ra_y - 300}] [expr {$ra_column + 200}] [expr {$ra_y + 300}]

    # C_RA over R1 and the reducer, RS below and RA above
    set cra_top [expr {$ra_bar - 1600}]
    set cra [mim_row cra $cra_side $cra_m 1800 [expr {$cra_top - $cra_side - 400}]]
    lassign [dict get $cra plate] cra_left cra_bottom cra_right
    if {$cra_bottom < $rail_top} {
        error "C_RA of [expr {$cra_side / 1000.0}] um reaches below R1"
    }
    # RS from the p-well ring up to the bottom plate, between two units or
    # right of the last, where no capm lies above the via
    set ring_x ""
    set step [expr {$cra_side + 1860}]
    for {set k 0} {$k < $cra_m} {incr k} {
        set x [expr {$cra_left + ($k + 1) * $step - 930}]
        if {$x > $hole_left + 1000 && $x < $hole_right - 1000} {
            set ring_x $x
        }
    }
    if {$ring_x eq ""} {
        error "no gap between the C_RA units lies over the reducer's p-well ring"
    }
    stripe_via $ring_x [dict get $array ring_top] horizontal
    via2 $ring_x [dict get $array ring_top] horizontal

    # RA: R1's end, the top plates and OA_1's input, on metal4
    stack $ra_x $ra_bar
    join_top_plates $cra $ra_bar
    horizontal m4 [expr {$ra_left - 200}] [lindex [dict get $cra centres] end] $ra_bar
    lassign $terminal(oa1,INN) inn_x inn_y
    set inn [metal_box m3 [expr {$inn_x - 100}] [expr {$inn_y - 20000}] [expr {$inn_x + 100}] [expr {$inn_y + 1000}]]
    set ra_top [expr {([lindex $inn 1] + [lindex $inn 3]) / 2 / 10 * 10}]
    vertical m4 $ra_left [expr {$ra_bar - 200}] [expr {$ra_top + 200}]
    horizontal m4 [expr {$ra_left - 200}] $inn_x $ra_top
    via3 $inn_x $ra_top vertical

    # RS: OA_1's output straight down to the bottom plate
    lassign $terminal(oa1,OUT) rs_x rs_y
    set rs_link [expr {($cra_bottom + $cra_top) / 2 / 10 * 10}]
    if {[metal_box m3 [expr {$rs_x - 500}] [lindex $oa1 1] [expr {$rs_x + 500}] [lindex $out_column(oa1) 1]] ne ""} {
        error "metal3 of OA_1 lies below its OUT column, where RS comes down"
    }
    vertical m3 $rs_x $rs_link [expr {[lindex $out_column(oa1) 1] + 400}]
    horizontal m3 [expr {$cra_right - 200}] [expr {$rs_x + 200}] $rs_link

    #--------------------------------------------------------------------------
    # C1 over the input pairs
    #--------------------------------------------------------------------------

    set rows {}
    foreach instance {oa1 oa2} {
        set row [mim_row c1_$instance $c1_side $c1_count $c1_left($instance) $c1_bottom]
        join_top_plates $row $rb_bar
        lappend rows $row
    }
    lassign $rows row1 row2
    set bar_left [expr {min([lindex [dict get $row1 centres] 0], $rb_track)}]
    horizontal m4 [expr {$bar_left - 200}] [expr {[lindex [dict get $row2 centres] end] + 200}] $rb_bar

    # RB: the bar to OA_2's input and down to M_b
    vertical m4 $rb_track [expr {$rb_y - 200}] [expr {$rb_bar + 200}]
    lassign $terminal(oa2,INN) inn_x inn_y
    set inn [metal_box m3 [expr {$inn_x - 100}] [expr {$inn_y - 20000}] [expr {$inn_x + 100}] [expr {$inn_y + 1000}]]
    set rb_top [expr {([lindex $inn 1] + [lindex $inn 3]) / 2 / 10 * 10}]
    vertical m4 $inn_x [expr {$rb_bar - 200}] [expr {$rb_top + 200}]
    via3 $inn_x $rb_top vertical

    # VINT: the bottom plates joined above the columns, out to OA_2's output
    rect m3 [lindex [dict get $row1 plate] 0] $bridge [expr {$vint_x + 200}] [expr {$bridge + 600}]
    via3 $vint_x [expr {$bridge + 300}] horizontal
    lassign $terminal(oa2,OUT) vint_out_x vint_out_y
    horizontal m4 $vint_out_x [expr {$vint_x + 200}] $vint_out_y
    vertical m4 $vint_x [expr {$vint_out_y - 200}] [expr {$bridge + 500}]

    #--------------------------------------------------------------------------
    # Bias, references and supplies
    #--------------------------------------------------------------------------

    lassign $terminal(oa1,IBIAS) x y
    horizontal m3 0 [expr {$x + 200}] $y
    set ib1_y $y
    lassign $terminal(oa2,IBIAS) x y
    horizontal m3 [expr {$ib2_track - 200}] [expr {$x + 200}] $y
    vertical m3 $ib2_track 0 [expr {$y + 200}]

    lassign $terminal(oa1,INP) x y
    horizontal m3 [expr {$x - 200}] [expr {$vref_f1_track + 200}] $y
    vertical m3 $vref_f1_track 0 [expr {$y + 200}]
    lassign $terminal(oa2,INP) x y
    horizontal m3 [expr {$x - 200}] $right_edge $y
    set vref_f_y $y

    # VDD: both OA columns and the n-well ring on the bottom rail
    rect m2 [expr {$hole_left - 1200}] 0 [expr {[lindex $vdd_column(oa2) 2] + 200}] $rail_top
    lassign $vdd_column(oa1) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2 / 10 * 10}]
    horizontal m3 $x1 [expr {$vdd_track + 200}] $y
    vertical m3 $vdd_track [expr {$rail_top / 2 - 200}] [expr {$y + 200}]
    via2 $vdd_track [expr {$rail_top / 2}] vertical
    lassign $vdd_column(oa2) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2 / 5 * 5}]
    vertical m3 $x [expr {$rail_top / 2 - 200}] [expr {$y1 + 400}]
    via2 $x [expr {$rail_top / 2}] vertical

    # VSS: the top sides of both input pairs' rings, the lower one raised
    lassign $terminal(oa1,VSS) x1 y1
    lassign $terminal(oa2,VSS) x2 y2
    set vss_y [expr {max($y1, $y2)}]
    rect m1 $x1 [expr {$vss_y - 145}] $x2 [expr {$vss_y + 145}]
    vertical m1 $x1 [expr {$y1 - 145}] [expr {$vss_y + 145}] 290
    vertical m1 $x2 [expr {$y2 - 145}] [expr {$vss_y + 145}] 290

    #--------------------------------------------------------------------------
    # Ports and labelled nets
    #--------------------------------------------------------------------------

    label_port OUT     m1 $out_left 300 1
    label_port VINT    m4 $vint_x [expr {($vint_out_y + $bridge) / 2}] 2
    label_port VREF_F  m3 [expr {$right_edge - 300}] $vref_f_y 3
    label_port VREF_F1 m3 $vref_f1_track 300 4
    label_port VGA     m1 $vga_column 300 5
    label_port IB_OA1  m3 300 $ib1_y 6
    label_port IB_OA2  m3 $ib2_track 300 7
    label_port VDD     m2 [expr {$hole_left - 700}] [expr {$rail_top / 2}] 8
    label_port VSS     m1 [expr {($x1 + $x2) / 2}] $vss_y 9

    label_net RA m1 $ra_column [expr {$r1_top - 1500}]
    label_net RB m4 $rb_track [expr {($rb_y + $rb_bar) / 2}]
    label_net RS m3 $rs_x [expr {$rs_link + 2000}]
    set k 0
    foreach joint [dict get $r1 joints] {
        label_net RN[incr k] m1 {*}$joint
    }

    write_gds $part $gds
    puts "wrote $gds, [expr {$right_edge / 1000.0}] x [expr {$top_edge / 1000.0}] um"
}

generate $cell $part
