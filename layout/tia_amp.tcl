#==============================================================================
# tia_amp.tcl   TIA amplifier A0 with C_F
#==============================================================================

set cell  tia_amp
set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
namespace import layout::*
set sizes [file join $root netlist sizes.tcl]
set gds   [file join $root build gds $cell.gds]
set part  $gds.part

#------------------------------------------------------------------------------
# Unit devices
#------------------------------------------------------------------------------

# Devices that the sizer draws as units of a fixed size (w and l in nm)
array set unit {
    n        {sky130_fd_pr__nfet_01v8     2000  1000}
    n_diode  {sky130_fd_pr__nfet_01v8     500   1000}
    p        {sky130_fd_pr__pfet_01v8_lvt 16000 2000}
    p_diode  {sky130_fd_pr__pfet_01v8_lvt 2670  2000}
    mirror   {sky130_fd_pr__nfet_01v8     8000  2000}
    n_out    {sky130_fd_pr__nfet_01v8_lvt 4000  500}
    p_out    {sky130_fd_pr__pfet_01v8_lvt 4000  500}
    filter_r {sky130_fd_pr__nfet_01v8_lvt 420   20000}
    filter_c {sky130_fd_pr__nfet_01v8_lvt 10000 10000}
}

#------------------------------------------------------------------------------
# Wiring
#------------------------------------------------------------------------------

# metal2 track from x1 to x2
proc track {x1 x2 y {width 320}} {
    rect m2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# metal3 column from y1 to y2, with a via2 at each end
proc riser {x y1 y2} {
    rect m3 [expr {$x - 200}] $y1 [expr {$x + 200}] $y2
    via2 $x $y1 vertical
    via2 $x $y2 vertical
}

# bare metal3 column
proc column {x y1 y2} {
    rect m3 [expr {$x - 200}] [expr {min($y1, $y2)}] [expr {$x + 200}] [expr {max($y1, $y2)}]
}

# metal4 run from x1 to x2, with a via3 at each end
proc run {y x1 x2} {
    rect m4 [expr {min($x1, $x2)}] [expr {$y - 200}] [expr {max($x1, $x2)}] [expr {$y + 200}]
    via3 $x1 $y horizontal
    via3 $x2 $y horizontal
}

# From a metal2 track at x y up or down a metal3 column to a metal4 run at
# lane, and along it to a metal3 column at to
proc lane {x y lane to} {
    via2 $x $y vertical
    column $x $y $lane
    run $lane $x $to
}

# Via1 and via2 stacked, from metal1 to metal3, with enough metal3 for
# its least area
proc land {x y} {
    stripe_via $x $y horizontal
    via2 $x $y horizontal
    centred m3 $x $y 500 500
}

# Width of the two tracks over a transistor's diffusion
proc track_width {device} {
    expr {[dict get $device w] >= 4000 ? 500 : 320}
}

# x of the first and last stripe, with the pad of the via
proc stripe_span {device} {
    list [expr {[lindex [dict get $device stripes] 0] - 160}] [expr {[lindex [dict get $device stripes] end] + 160}]
}

# Transistors in a row centred at x y, gap apart, each given as name, unit,
# fingers and the parity of the stripes under its upper track. Returns each
# by name.
proc device_row {x y gap specs} {
    global unit
    set widths {}
    foreach spec $specs {
        lassign $spec name kind nf
        lassign $unit($kind) device w l
        lappend widths [expr {($nf - 1) * ($l + 290) + $l + 580}]
    }
    set left [expr {$x - ([tcl::mathop::+ {*}$widths] + $gap * ([llength $specs] - 1)) / 2}]
    set result [dict create]
    foreach spec $specs width $widths {
        lassign $spec name kind nf upper
        lassign $unit($kind) device w l
        set placed [mos $name $device $w $l $nf [expr {$left + $width / 2}] $y]
        set offset [track_offset $placed]
        tap_stripes $placed $upper [expr {$y + $offset}]
        tap_stripes $placed [expr {$upper eq "even" ? "odd" : "even"}] [expr {$y - $offset}]
        dict set result $name $placed
        set left [expr {$left + $width + $gap}]
    }
    return $result
}

# Span over a device's stripes or fingers, stretched to x1 or x2 where given
proc stretch {from to x1 x2} {
    if {$x1 ne ""} {
        set from [expr {min($from, $x1)}]
    }
    if {$x2 ne ""} {
        set to [expr {max($to, $x2)}]
    }
    list $from $to
}

proc row_width {specs gap} {
    global unit
    set total [expr {$gap * ([llength $specs] - 1)}]
    foreach spec $specs {
        lassign $spec name kind nf
        lassign $unit($kind) device w l
        incr total [expr {($nf - 1) * ($l + 290) + $l + 580}]
    }
    return $total
}

# Upper and lower track of a transistor across its stripes
proc upper {device {x1 ""} {x2 ""}} {
    track {*}[stretch {*}[stripe_span $device] $x1 $x2] [upper_y $device] [track_width $device]
}

proc lower {device {x1 ""} {x2 ""}} {
    track {*}[stretch {*}[stripe_span $device] $x1 $x2] [lower_y $device] [track_width $device]
}

proc upper_y {device} {
    expr {[dict get $device y] + [track_offset $device]}
}

proc lower_y {device} {
    expr {[dict get $device y] - [track_offset $device]}
}

# Gate track along a gate row over the fingers
proc gate_track {device row {x1 ""} {x2 ""}} {
    set from [expr {[lindex [dict get $device fingers] 0] - 160}]
    set to [expr {[lindex [dict get $device fingers] end] + 160}]
    track {*}[stretch $from $to $x1 $x2] [dict get $device $row]
}

# Channel columns, each drawn at the end over all that meets it
proc meet {net y} {
    global column
    via2 $column($net) $y vertical
    reach $net $y
}

proc reach {net y} {
    global reaches
    lappend reaches($net) $y
}

proc draw_columns {} {
    global column reaches
    foreach net [array names reaches] {
        column $column($net) [tcl::mathfunc::min {*}$reaches($net)] [tcl::mathfunc::max {*}$reaches($net)]
    }
}

#------------------------------------------------------------------------------
# Input pair
#------------------------------------------------------------------------------

# Common-centroid array centred at x y: rows ABBA and BAAB, A on VG and B
# on VREF_F, a dummy tied to VSS at both ends of every row. In every row the
# sources take the middle track, the drains of A the upper and of B the
# lower one, A's gates the upper gate row and B's the lower, so both sides
# are wired alike. Returns the columns and the ring.
proc pair_block {x y} {
    global size
    set w      [expr {[dict get $size amp.w_pair] / [dict get $size amp.nf_pair]}]
    set l      [dict get $size amp.l_pair]
    set units  4
    set fingers [expr {[dict get $size amp.nf_pair] / $units}]
    if {$fingers * $units != [dict get $size amp.nf_pair]} {
        error "amp.nf_pair = [dict get $size amp.nf_pair] cannot be split into $units equal units"
    }
    if {$w * [dict get $size amp.nf_pair] != [dict get $size amp.w_pair] || $w % 10} {
        error "amp.w_pair / amp.nf_pair is not a multiple of 0.01 um"
    }
    set rows  [centroid_rows $units 2]
    set gap   600
    set pitch [expr {$w + 2000}]
    set placed [place_array pair sky130_fd_pr__nfet_01v8_lvt $w $l $fingers $rows $gap $pitch $x $y]

    set drain [expr {$w / 30 * 10}]
    set half  [expr {([lindex [dict get [lindex $placed end] outline] 2] - [lindex [dict get [lindex $placed 0] outline] 0]) / 2}]
    set ring_x [expr {$half + 1290}]
    set column(T1) [expr {$ring_x + 700}]
    set column(D)  [expr {$ring_x + 1700}]
    set column(G)  [expr {$ring_x + 2700}]

    set row_y {}
    foreach unit $placed {
        set kind [dict get $unit kind]
        set yr [dict get $unit y]
        if {$kind eq "D"} {
            # dummy: stripes, gate and ring joined on metal1
            lassign [dict get $unit stripes] left right
            rect m1 [expr {$left - 115}] [expr {$yr + $w / 2 - 100}] [expr {$right + 115}] [expr {[dict get $unit top] + 115}]
            set outer [expr {$left < $x ? $left : $right}]
            set edge [expr {$left < $x ? $x - $ring_x + 280 : $x + $ring_x - 280}]
            rect m1 $edge [expr {$yr - 200}] $outer [expr {$yr + 200}]
            continue
        }
        if {$yr ni $row_y} {
            lappend row_y $yr
        }
        tap_stripes $unit even $yr
        tap_stripes $unit odd [expr {$kind eq "A" ? $yr + $drain : $yr - $drain}]
        tap_gates $unit [expr {$kind eq "A" ? "top" : "bottom"}]
    }

    # tracks of every row, each joined to its own column
    set gate_y [expr {$w / 2 + [kit_rule gate_to_polycont]}]
    foreach yr $row_y {
        track [expr {$x - $column(T1)}] [expr {$x + $column(T1)}] $yr 500
        track [expr {$x - $column(D)}] [expr {$x + $column(D)}] [expr {$yr + $drain}] 500
        track [expr {$x - $column(D)}] [expr {$x + $column(D)}] [expr {$yr - $drain}] 500
        track [expr {$x - $column(G)}] [expr {$x + $column(G)}] [expr {$yr + $gate_y}]
        track [expr {$x - $column(G)}] [expr {$x + $column(G)}] [expr {$yr - $gate_y}]
    }
    lassign [lsort -integer $row_y] low high
    riser [expr {$x - $column(T1)}] $low $high
    riser [expr {$x + $column(T1)}] $low $high
    riser [expr {$x - $column(D)}] [expr {$low + $drain}] [expr {$high + $drain}]
    riser [expr {$x + $column(D)}] [expr {$low - $drain}] [expr {$high - $drain}]
    riser [expr {$x - $column(G)}] [expr {$low + $gate_y}] [expr {$high + $gate_y}]
    riser [expr {$x + $column(G)}] [expr {$low - $gate_y}] [expr {$high - $gate_y}]

    set bottom [expr {$low - $gate_y - 165 - 1000 - 290}]
    set top    [expr {$high + $gate_y + 165 + 1000 + 290}]
    tap_ring psd psc [expr {$x - $ring_x}] $bottom [expr {$x + $ring_x}] $top

    dict create low $low high $high drain $drain gate_y $gate_y bottom $bottom top $top \
        t1 [list [expr {$x - $column(T1)}] [expr {$x + $column(T1)}]] \
        d1 [expr {$x - $column(D)}] d2 [expr {$x + $column(D)}] \
        vg [expr {$x - $column(G)}] vref_f [expr {$x + $column(G)}]
}

#------------------------------------------------------------------------------
# Tail sink
#------------------------------------------------------------------------------

# Sink of the pair in two rows below it, drains on T1 and sources on VSS,
# inside a substrate ring whose top side is the pair ring's bottom side.
# Returns the rows' gate tracks.
proc tail_block {x top t1_columns t1_y} {
    global size unit
    lassign $unit(n) device w l
    set count [dict get $size amp.m_tail1]
    if {$count % 2} {
        error "amp.m_tail1 = $count cannot be split into two equal rows"
    }
    set nf [expr {$count / 2}]
    set pitch 3600
    set upper [expr {$top - 290 - 1000 - $w / 2 - 440}]
    set lower [expr {$upper - $pitch}]

    set rows {}
    foreach yr [list $upper $lower] name {tail_upper tail_lower} {
        set sink [mos $name $device $w $l $nf $x $yr]
        set offset [track_offset $sink]
        tap_stripes $sink odd [expr {$yr + $offset}]
        tap_stripes $sink even [expr {$yr - $offset}]
        tap_gates $sink top
        lappend rows $sink
    }
    lassign [dict get [lindex $rows 0] outline] left - right
    set ring_x [expr {($right - $left) / 2 + 1290}]
    set bottom [expr {$lower - $w / 2 - 440 - 1000 - 290}]
    tap_ring psd psc [expr {$x - $ring_x}] $bottom [expr {$x + $ring_x}] $top

    # drains to the pair's T1 columns, sources to the ring
    foreach sink $rows {
        set yr [dict get $sink y]
        set offset [track_offset $sink]
        track {*}[stripe_span $sink] [expr {$yr + $offset}]
        track [expr {$x - $ring_x - 20}] [expr {$x + $ring_x + 20}] [expr {$yr - $offset}]
        stripe_via [expr {$x - $ring_x + 145}] [expr {$yr - $offset}] vertical
        stripe_via [expr {$x + $ring_x - 145}] [expr {$yr - $offset}] vertical
    }
    foreach column $t1_columns {
        riser $column [expr {$lower + [track_offset [lindex $rows 0]]}] $t1_y
        via2 $column [expr {$upper + [track_offset [lindex $rows 0]]}] vertical
    }

    dict create rows $rows bottom $bottom left [expr {$x - $ring_x}] right [expr {$x + $ring_x}] \
        gates [lmap sink $rows {dict get $sink top}] gate_left [lindex [dict get [lindex $rows 0] fingers] 0]
}

#------------------------------------------------------------------------------
# Fold row
#------------------------------------------------------------------------------

# Folding devices M4 (gate D1, drain F2) and M3 (gate D2, drain F1) mirrored
# about their sink XT2, with the loads R1 and R2 above the pair's drain
# columns. Sources T2 on the lower tracks, drains on the upper ones.
proc fold_row {x y pair} {
    global size unit
    set w  [expr {[dict get $size amp.w_fold] / [dict get $size amp.nf_fold]}]
    set l  [dict get $size amp.l_fold]
    set nf [dict get $size amp.nf_fold]
    if {$w * $nf != [dict get $size amp.w_fold] || $w % 10} {
        error "amp.w_fold / amp.nf_fold is not a multiple of 0.01 um"
    }
    if {[dict get $size amp.w_load] != 1410} {
        error "amp.w_load = [expr {[dict get $size amp.w_load] / 1000.0}] um, but the loads are the kit's 1.41 um resistor"
    }
    lassign $unit(n) device sink_w sink_l
    set sink [mos fold_sink $device $sink_w $sink_l [dict get $size amp.m_tail2] $x $y]
    set sink_offset [track_offset $sink]
    tap_stripes $sink odd [expr {$y + $sink_offset}]
    tap_stripes $sink even [expr {$y - $sink_offset}]
    tap_gates $sink top
    track {*}[stripe_span $sink] [expr {$y - $sink_offset}]

    lassign [dict get $sink outline] sink_left - sink_right
    set half [expr {(($nf - 1) * ($l + 290) + $l + 580) / 2}]
    set spread [expr {($sink_right - $sink_left) / 2 + 1500 + $half}]
    set result [dict create sink $sink]
    foreach side {left right} sign {-1 1} name {fold_m4 fold_m3} drain_parity {even odd} load {load_r1 load_r2} column {d1 d2} {
        set fold [mos $name sky130_fd_pr__nfet_01v8_lvt $w $l $nf [expr {$x + $sign * $spread}] $y]
        set offset [track_offset $fold]
        set source_parity [expr {$drain_parity eq "even" ? "odd" : "even"}]
        tap_stripes $fold $drain_parity [expr {$y + $offset}]
        tap_stripes $fold $source_parity [expr {$y - $offset}]
        tap_gates $fold bottom
        track {*}[stripe_span $fold] [expr {$y + $offset}] 500

        # T2 from the inner end over to the sink's drains
        set joint [expr {$x + $sign * (($sink_right - $sink_left) / 2 + 750)}]
        lassign [stripe_span $fold] from to
        track [expr {$sign < 0 ? $from : $joint - 160}] [expr {$sign < 0 ? $joint + 160 : $to}] [expr {$y - $offset}] 500
        rect m2 [expr {$joint - 160}] [expr {$y - $offset}] [expr {$joint + 160}] [expr {$y + $sink_offset}]
        lassign [stripe_span $sink] from to
        track [expr {$sign < 0 ? $joint - 160 : $from}] [expr {$sign < 0 ? $to : $joint + 160}] [expr {$y + $sink_offset}]

        # gate over to the pair's drain column, which ends on the load
        set column_x [dict get $pair $column]
        set resistor [resistor $load [dict get $size amp.l_load] $column_x $y]
        lassign [dict get $resistor low] - head_low - head_high
        set head_y [expr {($head_low + $head_high) / 2 / 5 * 5}]
        track [expr {min($column_x, [lindex [dict get $fold fingers] 0]) - 160}] \
              [expr {max($column_x, [lindex [dict get $fold fingers] end]) + 160}] [dict get $fold bottom]
        set drain_top [expr {$column eq "d1" ? [dict get $pair high] + [dict get $pair drain] : [dict get $pair high] - [dict get $pair drain]}]
        riser $column_x $drain_top $head_y
        via2 $column_x [dict get $fold bottom] vertical
        stripe_via $column_x $head_y vertical

        lassign [dict get $resistor high] - head_low - head_high
        dict set result $side [dict create fold $fold resistor $resistor vdd_y [expr {($head_low + $head_high) / 2 / 5 * 5}]]
    }
    return $result
}

#------------------------------------------------------------------------------
# pMOS sources and cascodes
#------------------------------------------------------------------------------

# Two rows in one n-well inside an n-tap ring on VDD. The lower row holds
# XM5 (drain F1) and its cascode XM7 on one track, with the pMOS sources of
# VBNAB and VBNC; the upper row XM6 (drain F2) and XM8, which drives GP,
# with the bias diodes of VBPC and VBP. VBP takes the lower gate row of
# both rows, VBPC the upper one.
proc pmos_block {x bottom} {
    global size unit
    set source  [dict get $size amp.m_source]
    set cascode [dict get $size amp.m_cascode]
    lassign $unit(p) - w l
    set half [expr {$w / 2 + 440}]
    set lower_y [expr {$bottom + 290 + 1000 + $half}]
    set upper_y [expr {$lower_y + 2 * $half + 2500}]

    set low [device_row $x $lower_y 1500 [list \
        [list pmos_psb  p 1 odd] [list pmos_ps p 1 odd] \
        [list pmos_m7 p $cascode even] [list pmos_m5 p $source odd]]]
    set high [device_row $x $upper_y 1500 [list \
        [list pmos_m6 p $source odd] [list pmos_m8 p $cascode even] \
        [list pmos_pc p_diode 1 odd] [list pmos_pd p 1 odd]]]
    dict with low {}
    dict with high {}

    lassign [dict get $pmos_psb outline] left
    lassign [dict get $pmos_m5 outline] - - right
    set ring_left [expr {$left - 1290}]
    set ring_right [expr {$right + 1290}]
    set top [expr {$upper_y + $half + 1000 + 290}]
    tap_ring nsd nsc $ring_left $bottom $ring_right $top
    tap_strip nsd nsc $ring_left $ring_right [expr {($lower_y + $upper_y) / 2}]
    rect nwell [expr {$ring_left - 200}] [expr {$bottom - 200}] [expr {$ring_right + 200}] [expr {$top + 200}]

    # lower row: VBNAB, VBNC and F1 above, VDD and X1 below
    upper $pmos_psb
    upper $pmos_ps
    upper $pmos_m7 {*}[stripe_span $pmos_m5]
    lower $pmos_psb [expr {$ring_left - 20}]
    lower $pmos_ps [expr {$ring_left - 20}]
    lower $pmos_m7
    lower $pmos_m5 "" [expr {$ring_right + 20}]
    foreach device [list $pmos_psb $pmos_ps $pmos_m5] {
        tap_gates $device bottom
    }
    tap_gates $pmos_m7 top
    set vbp_left [expr {$ring_left + 1000}]
    gate_track $pmos_psb bottom $vbp_left [expr {[lindex [dict get $pmos_m5 fingers] end] + 160}]

    # upper row: F2 above, VDD and GP below, the diodes of VBPC and VBP
    upper $pmos_m6 {*}[stripe_span $pmos_m8]
    upper $pmos_pc
    upper $pmos_pd
    lower $pmos_m6 [expr {$ring_left - 20}]
    lower $pmos_m8
    tap_gates $pmos_m6 bottom
    tap_gates $pmos_pd bottom
    tap_gates $pmos_m8 top
    tap_gates $pmos_pc top
    tap_gates $pmos_pd top
    gate_track $pmos_m6 bottom $vbp_left [expr {[lindex [dict get $pmos_pd fingers] end] + 160}]

    # VBPC diode, up to the cascodes' gate track
    set pc_x [lindex [dict get $pmos_pc fingers] 0]
    rect m2 [expr {$pc_x - 160}] [upper_y $pmos_pc] [expr {$pc_x + 160}] [dict get $pmos_m8 top]
    gate_track $pmos_m8 top "" [expr {$pc_x + 160}]

    # VBP diode, the gate's upper row down to the drain
    set pd_x [lindex [dict get $pmos_pd fingers] 0]
    rect m2 [expr {$pd_x - 160}] [upper_y $pmos_pd] [expr {$pd_x + 160}] [expr {[dict get $pmos_pd top] + 160}]

    # VDD of the diodes, to the ring on the right
    set joint [expr {([lindex [dict get $pmos_pc outline] 2] + [lindex [dict get $pmos_pd outline] 0]) / 2}]
    lower $pmos_pc "" [expr {$joint + 160}]
    rect m2 [expr {$joint - 160}] [lower_y $pmos_pd] [expr {$joint + 160}] [lower_y $pmos_pc]
    lower $pmos_pd [expr {$joint - 160}] [expr {$ring_right + 20}]

    # supply taps on the ring
    foreach device [list $pmos_psb $pmos_m6] {
        stripe_via [expr {$ring_left + 145}] [lower_y $device] vertical
    }
    foreach device [list $pmos_m5 $pmos_pd] {
        stripe_via [expr {$ring_right - 145}] [lower_y $device] vertical
    }

    # VBP between the rows at the left, VBPC between the cascodes
    riser [expr {$vbp_left + 200}] [dict get $pmos_psb bottom] [dict get $pmos_m6 bottom]
    set vbpc_x [expr {([lindex [dict get $pmos_m6 outline] 2] + [lindex [dict get $pmos_m8 outline] 0]) / 2}]
    gate_track $pmos_m7 top "" [expr {$vbpc_x + 200}]
    gate_track $pmos_m8 top [expr {$vbpc_x - 200}]
    riser $vbpc_x [dict get $pmos_m7 top] [dict get $pmos_m8 top]

    dict merge $low $high [dict create left $ring_left right $ring_right bottom $bottom top $top \
        vbp_x [expr {$vbp_left + 200}] vbpc_x $vbpc_x]
}

#------------------------------------------------------------------------------
# Tail-gate filter and bias sinks
#------------------------------------------------------------------------------

# Segments of the filter stacked from IBIAS up to TG, each turning back at
# the end of the one below, their gates joined to VDD in the middle.
# Returns the two ends and the VDD tap.
proc filter_rows {x y} {
    global size unit
    lassign $unit(filter_r) device w l
    set count [dict get $size amp.n_filter]
    set end [expr {$l / 2 + 145}]
    set ends {}
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set row_y [expr {$y + $k * 2600}]
        set segment [mos filter_r[expr {$k + 1}] $device $w $l 1 $x $row_y]
        foreach side {-1 1} {
            stripe_via [expr {$x + $side * $end}] $row_y vertical
        }
        stripe_via $x [dict get $segment top] horizontal
        lappend gates [dict get $segment top]
        lappend ends [list [expr {$x - $end}] $row_y] [list [expr {$x + $end}] $row_y]
    }

    # turns between segments, alternately at the right and left end
    for {set k 1} {$k < $count} {incr k} {
        set side [expr {$k % 2 ? 1 : -1}]
        set from [expr {$y + ($k - 1) * 2600}]
        set to [expr {$from + 2600}]
        set end_x [expr {$x + $side * $end}]
        rect m2 [expr {$end_x - 160}] [expr {$from - 160}] [expr {$end_x + 160}] [expr {$to + 160}]
    }
    rect m2 [expr {$x - 160}] [expr {[lindex $gates 0] - 160}] [expr {$x + 160}] [expr {[lindex $gates end] + 160}]

    set last [expr {$count % 2 ? [lindex $ends end] : [lindex $ends end-1]}]
    dict create ibias [lindex $ends 0] tg $last vdd [list $x [lindex $gates end]] \
        right [expr {$x + $end + 200}] top [expr {$y + ($count - 1) * 2600 + 650}]
}

# The sinks of VBPAB, VBPC and VBP and the reference diode XB0 on IBIAS,
# from left to right, and the VBNC diode XNC at the right end. Returns the
# row with XNC's drain.
proc bias_row {left y ring_left} {
    global unit
    set specs [list [list bias_sb n 1 odd] [list bias_sc n 1 odd] [list bias_sp n 1 odd] [list bias_b0 n 1 odd]]
    set row [device_row [expr {$left + [row_width $specs 1500] / 2}] $y 1500 $specs]
    dict with row {}
    foreach device [list $bias_sb $bias_sc $bias_sp $bias_b0] {
        tap_gates $device top
        upper $device
    }

    # reference diode
    set b0_x [lindex [dict get $bias_b0 fingers] 0]
    rect m2 [expr {$b0_x - 160}] [upper_y $bias_b0] [expr {$b0_x + 160}] [dict get $bias_b0 top]

    # VBNC diode, its source down to the sinks' VSS track
    lassign $unit(n_diode) device w l
    set nc_x [expr {[lindex [dict get $bias_b0 outline] 2] + 1500 + ($l + 580) / 2}]
    set nc [mos bias_nc $device $w $l 1 $nc_x $y]
    lassign [dict get $nc stripes] source drain
    stripe_via $source $y vertical
    stripe_via $drain $y vertical
    stripe_via $nc_x [dict get $nc top] horizontal
    rect m2 [expr {$drain - 160}] [expr {$y - 160}] [expr {$drain + 160}] [expr {[dict get $nc top] + 160}]
    rect m2 [expr {$nc_x - 160}] [expr {[dict get $nc top] - 160}] [expr {$drain + 160}] [expr {[dict get $nc top] + 160}]
    rect m2 [expr {$source - 160}] [lower_y $bias_sb] [expr {$source + 160}] [expr {$y + 160}]
    lower $bias_sb [expr {$ring_left - 20}] [expr {$source + 160}]
    stripe_via [expr {$ring_left + 145}] [lower_y $bias_sb] vertical

    dict merge $row [dict create bias_nc $nc vbnc [list $drain [dict get $nc top]] \
        right [lindex [dict get $nc outline] 2]]
}

#------------------------------------------------------------------------------
# Cascode mirror
#------------------------------------------------------------------------------

# M9 and M11 carry X1 into Y1, M12 and M10 mirror it out to GN. The mirror
# gates take X1 on their upper gate row, the cascodes VBNC on theirs, which
# runs across the mirrors, so Y1 and Y2 stay below it and the mirrors'
# sources run above it to the ring.
proc mirror_row {left y ring_left ring_right} {
    global size
    set count [dict get $size amp.m_cascode]
    set specs [list [list mirror_m9 n $count odd] [list mirror_m11 mirror $count even] \
        [list mirror_m12 mirror $count even] [list mirror_m10 n $count odd]]
    set row [device_row [expr {$left + [row_width $specs 1500] / 2}] $y 1500 $specs]
    dict with row {}

    # Y1 and Y2 from the cascodes' sources over to the mirrors' drains
    foreach cascode [list $mirror_m9 $mirror_m10] mirror [list $mirror_m11 $mirror_m12] sign {1 -1} {
        set joint [expr {$sign > 0 ? ([lindex [dict get $cascode outline] 2] + [lindex [dict get $mirror outline] 0]) / 2
                                   : ([lindex [dict get $mirror outline] 2] + [lindex [dict get $cascode outline] 0]) / 2}]
        lower $cascode [expr {$joint - 160}] [expr {$joint + 160}]
        lower $mirror [expr {$joint - 160}] [expr {$joint + 160}]
        rect m2 [expr {$joint - 160}] [lower_y $mirror] [expr {$joint + 160}] [lower_y $cascode]
        tap_gates $cascode top
        tap_gates $mirror top
    }
    upper $mirror_m11 "" [expr {$ring_right + 20}]
    stripe_via [expr {$ring_right - 145}] [upper_y $mirror_m11] vertical

    # gates: X1 on the mirrors, joined to M9's drain at its left, VBNC on
    # the cascodes
    set x1_x [expr {[lindex [dict get $mirror_m9 outline] 0] - 400}]
    upper $mirror_m9 [expr {$x1_x - 160}]
    upper $mirror_m10
    gate_track $mirror_m11 top [expr {$x1_x - 160}] [expr {[lindex [dict get $mirror_m12 fingers] end] + 160}]
    rect m2 [expr {$x1_x - 160}] [upper_y $mirror_m9] [expr {$x1_x + 160}] [dict get $mirror_m11 top]
    gate_track $mirror_m9 top "" [expr {[lindex [dict get $mirror_m10 fingers] end] + 160}]
    dict merge $row [dict create x1 [list $x1_x [dict get $mirror_m11 top]]]
}

#------------------------------------------------------------------------------
# Class-AB control and output stage
#------------------------------------------------------------------------------

# nMOS row: the VBNAB diode stack NB2 over NB1, the floating source MFN
# and the output sink MNO; pMOS row, mirrored: PB2 over PB1, MFP and the
# output source MPO. Both outputs face each other on OUT.
proc output_rows {left low_y high_y} {
    global size
    set float [dict get $size amp.m_float]
    set out   [dict get $size amp.m_out]
    set specs [list [list out_nb2 n_out 1 odd] [list out_nb1 n_out 1 odd] \
        [list out_mfn n_out $float odd] [list out_mno n_out $out odd]]
    set x [expr {$left + [row_width $specs 1500] / 2}]
    set n [device_row $x $low_y 1500 $specs]
    set p [device_row $x $high_y 1500 [list \
        [list out_pb2 p_out 1 even] [list out_pb1 p_out 1 even] \
        [list out_mfp p_out $float even] [list out_mpo p_out $out even]]]
    dict with n {}
    dict with p {}

    # VBNAB: NB2's diode and the floating gate over NB1
    set nb2_x [lindex [dict get $out_nb2 fingers] 0]
    tap_gates $out_nb2 top
    tap_gates $out_mfn top
    gate_track $out_nb2 top "" [expr {[lindex [dict get $out_mfn fingers] end] + 160}]
    rect m2 [expr {$nb2_x - 160}] [upper_y $out_nb2] [expr {$nb2_x + 160}] [dict get $out_nb2 top]
    upper $out_nb2

    # NA: NB1's diode from its lower gate row
    set nb1_x [lindex [dict get $out_nb1 fingers] 0]
    tap_gates $out_nb1 bottom
    lower $out_nb2 "" [lindex [stripe_span $out_nb1] 1]
    rect m2 [expr {$nb1_x - 160}] [expr {[dict get $out_nb1 bottom] - 160}] [expr {$nb1_x + 160}] [lower_y $out_nb1]
    upper $out_nb1

    # VBPAB: PB2's diode and the floating gate over PB1, on the lower rows
    set pb2_x [lindex [dict get $out_pb2 fingers] 0]
    tap_gates $out_pb2 bottom
    tap_gates $out_mfp bottom
    gate_track $out_pb2 bottom "" [expr {[lindex [dict get $out_mfp fingers] end] + 160}]
    rect m2 [expr {$pb2_x - 160}] [expr {[dict get $out_pb2 bottom] - 160}] [expr {$pb2_x + 160}] [lower_y $out_pb2]
    lower $out_pb2

    # PA: PB1's diode from its upper gate row
    set pb1_x [lindex [dict get $out_pb1 fingers] 0]
    tap_gates $out_pb1 top
    upper $out_pb2 "" [lindex [stripe_span $out_pb1] 1]
    rect m2 [expr {$pb1_x - 160}] [upper_y $out_pb1] [expr {$pb1_x + 160}] [expr {[dict get $out_pb1 top] + 160}]
    lower $out_pb1

    # output gates: GN from MFN's source, GP from MFP's source
    foreach float_device [list $out_mfn $out_mfp] output [list $out_mno $out_mpo] row {bottom top} {
        set joint [expr {([lindex [dict get $float_device outline] 2] + [lindex [dict get $output outline] 0]) / 2}]
        tap_gates $output $row
        gate_track $output $row [expr {$joint - 160}]
        if {$row eq "bottom"} {
            lower $float_device "" [expr {$joint + 160}]
            upper $float_device
            rect m2 [expr {$joint - 160}] [expr {[dict get $output bottom] - 160}] [expr {$joint + 160}] [lower_y $float_device]
        } else {
            upper $float_device "" [expr {$joint + 160}]
            lower $float_device
            rect m2 [expr {$joint - 160}] [upper_y $float_device] [expr {$joint + 160}] [expr {[dict get $output top] + 160}]
        }
    }
    upper $out_mno
    lower $out_mpo
    dict merge $n $p
}

#------------------------------------------------------------------------------
# Tail-gate capacitor under the Miller capacitors and C_F
#------------------------------------------------------------------------------

# MOS capacitor units in two rows, gates on TG and everything else on VSS,
# wired on metal1 and metal2 only, so that the Miller capacitors CM1 (GP)
# and CM2 (GN) can lie over them. Each row lies under a VSS plate on metal2,
# so that OUT on the bottom plates faces VSS and not TG, whose gate bars
# leave on metal1 at the left. Returns the rows' TG taps.
proc cap_block {x bottom} {
    global size unit
    lassign $unit(filter_c) device w l
    set count [dict get $size amp.m_filter]
    if {$count % 2} {
        error "amp.m_filter = $count cannot be split into two equal rows"
    }
    set nf [expr {$count / 2}]
    set half [expr {$w / 2 + 440}]
    set lower_y [expr {$bottom + 290 + 1000 + $half}]
    set upper_y [expr {$lower_y + 2 * $half + 1500}]
    set rows {}
    foreach row_y [list $lower_y $upper_y] name {cap_lower cap_upper} {
        set unit_cap [mos $name $device $w $l $nf $x $row_y]
        tap_stripes $unit_cap even $row_y
        tap_stripes $unit_cap odd $row_y
        lappend rows $unit_cap
    }
    lassign [dict get [lindex $rows 0] outline] left - right
    set ring_left [expr {$left - 1290}]
    set ring_right [expr {$right + 1290}]
    set top [expr {$upper_y + $half + 1000 + 290}]
    tap_ring psd psc $ring_left $bottom $ring_right $top

    set taps {}
    set tap_x [expr {$left - 600}]
    foreach unit_cap $rows {
        set row_y [dict get $unit_cap y]
        set gate_y [dict get $unit_cap top]
        rect m1 [expr {$tap_x - 160}] [expr {$gate_y - 115}] [lindex [dict get $unit_cap fingers] 0] [expr {$gate_y + 115}]
        stripe_via $tap_x $gate_y horizontal
        lappend taps [list $tap_x $gate_y]
        rect m2 [expr {$tap_x + 460}] [expr {$row_y - $half - 150}] [expr {$ring_right + 20}] [expr {$row_y + $half + 150}]
        stripe_via [expr {$ring_right - 145}] $row_y vertical
    }
    dict create rows $rows taps $taps left $ring_left right $ring_right bottom $bottom top $top \
        middle [expr {($lower_y + $upper_y) / 2}]
}

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

proc build {} {
    global cell sizes gds part size column unit

    set wanted [dict create]
    foreach name {w_pair l_pair w_load l_load w_fold l_fold cm_side cf_side} {
        dict set wanted amp.$name length
    }
    foreach name {nf_pair nf_fold m_tail1 m_tail2 m_source m_cascode m_out m_float n_filter m_filter} {
        dict set wanted amp.$name count
    }
    set size [read_sizes $sizes $wanted]

    drc off
    crashbackups stop
    cellname rename (UNNAMED) $cell

    # Magic counts a MIM's metal4 over its bottom plate as wiring, at 0.084
    # fF/um2 on top of the device, so the top plate's metal4 covers a fifth
    # of each capacitor's width.
    set coverage 20

    #--------------------------------------------------------------------------
    # Pair and tail
    #--------------------------------------------------------------------------

    set left_x 40000
    set pair_y 30000
    set pair [pair_block $left_x $pair_y]
    set tail [tail_block $left_x [expr {[dict get $pair bottom] + 290}] [dict get $pair t1] [dict get $pair low]]

    # channel columns right of the tail ring, on which the right column's
    # nets meet the rest
    set channel_x [expr {[dict get $tail right] + 700}]
    foreach net {TG IBIAS VBP VBPC VBNC VBNAB X1} {
        set column($net) $channel_x
        incr channel_x 1000
    }

    # tail gates out to the filtered gate's column
    set tail_gate TG
    foreach row_y [dict get $tail gates] {
        track [expr {[dict get $tail gate_left] - 160}] [expr {$column($tail_gate) + 160}] $row_y
        meet $tail_gate $row_y
    }

    #--------------------------------------------------------------------------
    # Fold row
    #--------------------------------------------------------------------------

    set fold_y [expr {[dict get $pair top] + 1200 + 5030}]
    set fold [fold_row $left_x $fold_y $pair]
    set fold_sink [dict get $fold sink]
    track [expr {[lindex [dict get $fold_sink fingers] 0] - 160}] [expr {$column(IBIAS) + 160}] [dict get $fold_sink top]

    #--------------------------------------------------------------------------
    # pMOS block
    #--------------------------------------------------------------------------

    set pmos [pmos_block $left_x [expr {$fold_y + 5030 + 1500}]]

    # F1 and F2 up from the folding devices
    foreach side {right left} device {pmos_m5 pmos_m6} {
        set folding [dict get $fold $side fold]
        riser [dict get $folding x] [upper_y $folding] [upper_y [dict get $pmos $device]]
    }

    # loads to VDD on the ring, T2's sink to VSS on the pair ring
    set pmos_bottom [expr {[dict get $pmos bottom] + 145}]
    foreach side {left right} {
        set resistor [dict get $fold $side resistor]
        set vdd_y [dict get $fold $side vdd_y]
        stripe_via [dict get $resistor x] $vdd_y vertical
        via2 [dict get $resistor x] $vdd_y vertical
        column [dict get $resistor x] $vdd_y $pmos_bottom
        land [dict get $resistor x] $pmos_bottom
    }
    set pair_top [expr {[dict get $pair top] - 145}]
    set fingers [dict get $fold_sink fingers]
    foreach k [list [expr {[llength $fingers] / 4}] [expr {3 * [llength $fingers] / 4}]] {
        set x [lindex $fingers $k]
        via2 $x [lower_y $fold_sink] vertical
        column $x [lower_y $fold_sink] $pair_top
        land $x $pair_top
    }

    #--------------------------------------------------------------------------
    # Channel and right column
    #--------------------------------------------------------------------------

    # The column is as wide as the capacitor's ring, two rows of its units.
    lassign $unit(filter_c) - - cap_l
    set cap_nf [expr {[dict get $size amp.m_filter] / 2}]
    set right_width [expr {($cap_nf - 1) * ($cap_l + 290) + $cap_l + 580 + 2 * 1290}]
    set right_left [expr {$channel_x + 300}]
    set right_right [expr {$right_left + $right_width}]
    set inner [expr {$right_left + 2500}]
    set base [dict get $tail bottom]

    # filter at the bottom, bias sinks above it
    lassign $unit(filter_r) - - filter_l
    set filter_y [expr {$base + 290 + 1000 + 650}]
    set filter [filter_rows [expr {$inner + $filter_l / 2 + 290}] $filter_y]
    set bias_y [expr {[dict get $filter top] + 2000 + 1440}]
    set bias [bias_row $inner $bias_y $right_left]

    # mirror and output rows
    set mirror_y [expr {$bias_y + 1440 + 2000 + 4440}]
    set mirror [mirror_row $inner $mirror_y $right_left $right_right]
    set no_y [expr {$mirror_y + 4440 + 1500 + 2440}]
    set n_top [expr {$no_y + 2440 + 1000 + 290}]
    set p_bottom [expr {$n_top + 1500}]
    set po_y [expr {$p_bottom + 290 + 1000 + 2440}]
    set p_top [expr {$po_y + 2440 + 1000 + 290}]
    set output [output_rows $inner $no_y $po_y]
    dict with output {}
    dict with mirror {}
    dict with bias {}

    tap_ring psd psc $right_left $base $right_right $n_top
    set p_left [expr {$inner - 1500}]
    set p_right [expr {[lindex [dict get $out_mpo outline] 2] + 1500}]
    tap_ring nsd nsc $p_left $p_bottom $p_right $p_top
    rect nwell [expr {$p_left - 200}] [expr {$p_bottom - 200}] [expr {$p_right + 200}] [expr {$p_top + 200}]

    # supplies of the output rows
    set nb1_x [expr {[lindex [dict get $out_nb1 stripes] 1] + 700}]
    upper $out_nb1 "" [expr {$nb1_x + 160}]
    via2 $nb1_x [upper_y $out_nb1] vertical
    column $nb1_x [upper_y $out_nb1] [expr {$n_top - 145}]
    land $nb1_x [expr {$n_top - 145}]
    lower $out_mno "" [expr {$right_right + 20}]
    stripe_via [expr {$right_right - 145}] [lower_y $out_mno] vertical
    set pb1_x [expr {[lindex [dict get $out_pb1 stripes] 0] + 395}]
    via2 $pb1_x [lower_y $out_pb1] vertical
    column $pb1_x [lower_y $out_pb1] [expr {$p_bottom + 145}]
    land $pb1_x [expr {$p_bottom + 145}]
    upper $out_mpo "" [expr {$p_right + 20}]
    stripe_via [expr {$p_right - 145}] [upper_y $out_mpo] vertical

    # tail-gate capacitor and the Miller capacitors over it
    set c_bottom [expr {$p_top + 1200}]
    set right_x [expr {$right_left + $right_width / 2}]
    set cap [cap_block $right_x $c_bottom]
    rect m1 $right_left [expr {$n_top - 290}] [expr {$right_left + 290}] [expr {$c_bottom + 290}]
    set cm [dict get $size amp.cm_side]
    # A bottom plate reaches 1.66 um past its capm on the side of its own
    # contact and 0.2 um on the others, so the two plates abut at the middle.
    set cm1 [mim cm1 $cm $cm [expr {$right_x - 1660 - $cm / 2}] [dict get $cap middle] $coverage]
    set cm2 [mim cm2 $cm $cm [expr {$right_x + 200 + $cm / 2}] [dict get $cap middle] $coverage]
    # Metal3 must keep 1.34 um from a capm that it does not plate, so the
    # runs under the capacitors stay low.
    set below [expr {$c_bottom - 500}]
    set out_y [expr {$c_bottom + 300}]

    #--------------------------------------------------------------------------
    # Right column wiring
    #--------------------------------------------------------------------------

    # TG: filter end, the capacitor's gates and the tail gates on one column
    lassign [dict get $filter tg] x y
    track $column(TG) [expr {$x + 160}] $y
    meet TG $y
    lassign [dict get $filter ibias] x y
    track $column(IBIAS) [expr {$x + 160}] $y
    meet IBIAS $y
    foreach tap [dict get $cap taps] {
        lassign $tap x y
        track [expr {$column(TG) - 160}] [expr {$x + 160}] $y
        meet TG $y
    }

    # IBIAS: filter start, bias gates and the fold sink
    gate_track $bias_sb top [expr {$column(IBIAS) - 160}] [expr {[lindex [dict get $bias_b0 fingers] end] + 160}]
    meet IBIAS [dict get $bias_sb top]
    meet IBIAS [dict get $fold_sink top]

    # filter gates to VDD on the output well's ring
    lassign [dict get $filter vdd] x y
    via2 $x $y vertical
    column $x $y [expr {$p_bottom + 145}]
    land $x [expr {$p_bottom + 145}]

    # VBPAB: XSB's drain up to PB2
    set vbpab_x [expr {$inner - 1100}]
    upper $bias_sb [expr {$vbpab_x - 160}]
    lower $out_pb2 [expr {$vbpab_x - 160}]
    riser $vbpab_x [upper_y $bias_sb] [lower_y $out_pb2]

    # VBNC: XNC's drain up to the cascodes' gates
    lassign [dict get $bias vbnc] x y
    via2 $x $y vertical
    riser $x $y [dict get $mirror_m9 top]

    # VBNAB and X1 from their columns
    upper $out_nb2 [expr {$column(VBNAB) - 160}]
    meet VBNAB [upper_y $out_nb2]
    lassign [dict get $mirror x1] x y
    track [expr {$column(X1) - 160}] $x $y
    meet X1 $y

    # GP and GN between the rows and up to CM1 and CM2
    set mfn_fingers [dict get $out_mfn fingers]
    set gp_x [lindex $mfn_fingers 0]
    set gn_x [lindex $mfn_fingers end]
    riser $gp_x [upper_y $out_mfn] [upper_y $out_mfp]
    column $gp_x [upper_y $out_mfp] $below
    riser $gn_x [lower_y $out_mfn] [lower_y $out_mfp]
    set m10_x [lindex [dict get $mirror_m10 fingers] 1]
    riser $m10_x [upper_y $mirror_m10] [dict get $out_mno bottom]
    column $m10_x [dict get $out_mno bottom] $below
    foreach x [list $gp_x $m10_x] plate [list $cm1 $cm2] {
        set centre [expr {([lindex [dict get $plate capm] 0] + [lindex [dict get $plate capm] 2]) / 2}]
        via3 $x $below vertical
        rect m4 [expr {min($x, $centre) - 200}] [expr {$below - 200}] [expr {max($x, $centre) + 200}] [expr {$below + 200}]
        rect m4 [expr {$centre - 200}] $below [expr {$centre + 200}] [expr {[lindex [dict get $plate top_plate] 1] + 400}]
    }

    # OUT: both outputs up to a run under the capacitors, which rises into
    # each bottom plate's own contact strip, far enough from the capm
    set mno_fingers [dict get $out_mno fingers]
    set count [llength $mno_fingers]
    set out_xs {}
    foreach k [list [expr {$count / 4}] [expr {$count / 2}] [expr {3 * $count / 4}]] {
        set x [lindex $mno_fingers $k]
        riser $x [upper_y $out_mno] [lower_y $out_mpo]
        column $x [lower_y $out_mpo] $out_y
        lappend out_xs $x
    }
    set strips [lmap plate [list $cm1 $cm2] {expr {[lindex [dict get $plate outline] 2] - 260}}]
    set out_xs [concat $out_xs $strips]
    rect m3 [expr {[tcl::mathfunc::min {*}$out_xs] - 200}] [expr {$out_y - 200}] \
            [expr {[tcl::mathfunc::max {*}$out_xs] + 200}] [expr {$out_y + 200}]
    foreach x $strips plate [list $cm1 $cm2] {
        via3 $x $out_y vertical
        rect m4 [expr {$x - 240}] $out_y [expr {$x + 240}] [expr {[lindex [dict get $plate capm] 1] + 100}]
    }

    #--------------------------------------------------------------------------
    # pMOS block out to the channel
    #--------------------------------------------------------------------------

    dict with pmos {}
    set upper_row [dict get $pmos_m6 y]
    set lower_row [dict get $pmos_m7 y]

    # VBP straight out on the upper row's lower gate track
    track [lindex [dict get $pmos_pd fingers] end] [expr {$column(VBP) + 160}] [dict get $pmos_m6 bottom]
    meet VBP [dict get $pmos_m6 bottom]

    # the rest on metal4 runs over the upper row
    foreach {net device x y lane_y} [list \
        VBPC  $pmos_m8  $vbpc_x                                  [dict get $pmos_m8 top]  [expr {[dict get $pmos_m8 top] + 675}] \
        VBNAB $pmos_psb [lindex [dict get $pmos_psb fingers] 0] [upper_y $pmos_psb]      $upper_row \
        VBNC  $pmos_ps  [lindex [dict get $pmos_ps fingers] 0]  [upper_y $pmos_ps]       [expr {$upper_row + 1000}] \
        X1    $pmos_m7  [lindex [dict get $pmos_m7 fingers] end] [lower_y $pmos_m7]     [expr {[dict get $pmos bottom] + 950}]] {
        lane $x $y $lane_y $column($net)
        reach $net $lane_y
    }

    # GP over the tap strip into CM1's top plate
    set gp_lane [expr {($upper_row + $lower_row) / 2}]
    set gp_from [lindex [dict get $pmos_m8 fingers] 1]
    via2 $gp_from [lower_y $pmos_m8] vertical
    column $gp_from [lower_y $pmos_m8] $gp_lane
    via3 $gp_from $gp_lane horizontal
    set plate [dict get $cm1 top_plate]
    set gp_to [expr {([lindex $plate 0] + [lindex $plate 2]) / 2}]
    rect m4 $gp_from [expr {$gp_lane - 200}] [expr {$gp_to + 200}] [expr {$gp_lane + 200}]
    rect m4 [expr {$gp_to - 200}] [expr {[lindex $plate 3] - 400}] [expr {$gp_to + 200}] $gp_lane

    # channel columns down to the right column
    set vbp_y [expr {$bias_y - 1440 - 500}]
    set vbpc_y [expr {$bias_y - 1440 - 1300}]
    foreach net {VBP VBPC} device [list $bias_sp $bias_sc] lane_y [list $vbp_y $vbpc_y] {
        set x [lindex [dict get $device fingers] 0]
        run $lane_y $column($net) $x
        reach $net $lane_y
        column $x $lane_y [upper_y $device]
        via2 $x [upper_y $device] vertical
    }
    set vbnc_x [lindex [dict get $mirror_m9 stripes] 1]
    run [dict get $mirror_m9 top] $column(VBNC) $vbnc_x
    reach VBNC [dict get $mirror_m9 top]
    draw_columns
    via2 $vbnc_x [dict get $mirror_m9 top] vertical
    centred m3 $vbnc_x [dict get $mirror_m9 top] 500 500

    #--------------------------------------------------------------------------
    # Supplies
    #--------------------------------------------------------------------------

    # output well's ring to the pMOS ring
    set vdd_x [expr {$inner - 1355}]
    set vdd_y [expr {[dict get $pmos bottom] + 145}]
    land $vdd_x [expr {$p_top - 145}]
    column $vdd_x [expr {$p_top - 145}] $vdd_y
    set pmos_corner [expr {[dict get $pmos right] - 700}]
    run $vdd_y $vdd_x $pmos_corner
    land $pmos_corner $vdd_y

    # substrate rings joined along the bottom
    rect m1 [dict get $tail right] $base $right_left [expr {$base + 290}]

    #--------------------------------------------------------------------------
    # C_F, OUT and the ports
    #--------------------------------------------------------------------------

    set cf [dict get $size amp.cf_side]
    set vg_x [dict get $pair vg]
    set cf_x [expr {$vg_x - 200 - 1300 - 1660 - $cf / 2}]
    set cf_cap [mim cf $cf $cf $cf_x $pair_y $coverage]
    lassign [dict get $cf_cap outline] cf_left cf_bottom cf_right cf_top
    set left_edge [expr {$cf_left - 600}]

    # VG over the top into the top plate, and on to the left edge
    set vg_y [expr {$cf_top + 1000}]
    via3 $vg_x $vg_y horizontal
    rect m4 $left_edge [expr {$vg_y - 200}] $vg_x [expr {$vg_y + 200}]
    rect m4 [expr {$cf_x - 200}] [expr {[lindex [dict get $cf_cap top_plate] 3] - 400}] [expr {$cf_x + 200}] $vg_y
    label_port VG m4 [expr {$left_edge + 200}] $vg_y 1
    label_port VREF_F m3 [dict get $pair vref_f] [expr {[dict get $pair low] - [dict get $pair gate_y]}] 2

    # OUT from the output sink along the bottom into C_F's contact strip
    set out_x [expr {$right_right + 700}]
    set out_y [expr {$base - 1400}]
    set strip_x [expr {$cf_right - 260}]
    upper $out_mno "" [expr {$out_x + 160}]
    via2 $out_x [upper_y $out_mno] vertical
    column $out_x [upper_y $out_mno] $out_y
    via3 $out_x $out_y horizontal
    rect m4 [expr {$strip_x - 240}] [expr {$out_y - 200}] $out_x [expr {$out_y + 200}]
    rect m4 [expr {$strip_x - 240}] $out_y [expr {$strip_x + 240}] [expr {[lindex [dict get $cf_cap capm] 1] + 100}]
    label_port OUT m3 $out_x [upper_y $out_mno] 3

    label_port IBIAS m3 $column(IBIAS) [lindex [dict get $filter ibias] 1] 4
    label_port VDD m1 $left_x [expr {[dict get $pmos top] - 145}] 5
    label_port VSS m1 $left_x [expr {[dict get $tail bottom] + 145}] 6
    label_net D1 m3 [dict get $pair d1] [expr {[dict get $pair low] + [dict get $pair drain]}]
    label_net D2 m3 [dict get $pair d2] [expr {[dict get $pair low] - [dict get $pair drain]}]

    write_gds $part $gds
    puts "wrote $gds"
}

generate $cell $part
