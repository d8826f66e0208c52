#==============================================================================
# aux_amp.tcl   auxiliary amplifiers OA_1 and OA_2
#==============================================================================

set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
namespace import layout::*
set sizes [file join $root netlist sizes.tcl]

# The Makefile names the variant, because one generator draws both cells.
set variants [dict create aux_amp_oa1 aux1 aux_amp_oa2 aux2]
set cell  [expr {[info exists env(CELL)] ? $env(CELL) : ""}]
set gds   [file join $root build gds $cell.gds]
set part  $gds.part

#------------------------------------------------------------------------------
# Unit devices
#------------------------------------------------------------------------------

# Devices that the sizer draws at a fixed size (w and l in nm)
array set unit {
    sink     {sky130_fd_pr__nfet_01v8     8000  4000}
    filter_r {sky130_fd_pr__nfet_01v8_lvt 420   20000}
    filter_c {sky130_fd_pr__nfet_01v8_lvt 10000 10000}
}
set pair_device   sky130_fd_pr__nfet_01v8_lvt
set mirror_device sky130_fd_pr__pfet_01v8_lvt
set zero_width    1410

#------------------------------------------------------------------------------
# Wiring
#------------------------------------------------------------------------------

# metal2 track from x1 to x2
proc track {x1 x2 y {width 320}} {
    rect m2 [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}

proc first_stripe {device} {
    expr {[lindex [dict get $device stripes] 0] - 160}
}

proc last_stripe {device} {
    expr {[lindex [dict get $device stripes] end] + 160}
}

proc last_finger {device} {
    expr {[lindex [dict get $device fingers] end] + 160}
}

# Width of a transistor of nf fingers from the kit's rules
proc device_width {l nf} {
    expr {($nf - 1) * ($l + 290) + $l + 580}
}

# Columns on metal3 beside the blocks, one a net, each drawn at the end
# over every row that meets it
proc meet {net y} {
    global column reaches
    via2 $column($net) $y vertical
    lappend reaches($net) $y
}

proc reach {net y} {
    global reaches
    lappend reaches($net) $y
}

proc draw_columns {} {
    global column reaches
    foreach net [array names reaches] {
        set low  [tcl::mathfunc::min {*}$reaches($net)]
        set high [tcl::mathfunc::max {*}$reaches($net)]
        if {$high - $low < 600} {
            set high [expr {$low + 600}]
        }
        rect m3 [expr {$column($net) - 200}] [expr {$low - 185}] [expr {$column($net) + 200}] [expr {$high + 185}]
    }
}

#------------------------------------------------------------------------------
# Common-centroid arrays
#------------------------------------------------------------------------------

# Rows ABBA and BAAB with a dummy at both ends of every row, placed with the
# array's centre at x y. In every row the sources take the middle track, the
# drains of A the upper and of B the lower one, A's gates the upper gate row
# and B's the lower, so both sides are wired alike. Dummies are tied to the
# ring. Returns the rows' y, the offsets of the tracks and the ring.
proc centroid_block {prefix device w l fingers x y} {
    set rows    [centroid_rows 4 2]
    set gate_y  [expr {$w / 2 + [kit_rule gate_to_polycont]}]
    set pitch   [expr {2 * $gate_y + 1800}]
    set placed  [place_array $prefix $device $w $l $fingers $rows 600 $pitch $x $y]
    set drain   [expr {$w / 30 * 10}]
    set half    [expr {([lindex [dict get [lindex $placed end] outline] 2] - [lindex [dict get [lindex $placed 0] outline] 0]) / 2}]
    set ring_x  [expr {$half + 1290}]

    set row_y {}
    foreach unit $placed {
        set kind [dict get $unit kind]
        set yr [dict get $unit y]
        if {$kind eq "D"} {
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
    set row_y [lsort -integer $row_y]
    set bottom [expr {[lindex $row_y 0] - $gate_y - 165 - 1000 - 290}]
    set top    [expr {[lindex $row_y end] + $gate_y + 165 + 1000 + 290}]
    dict create rows $row_y drain $drain gate_y $gate_y ring_x $ring_x bottom $bottom top $top
}

#------------------------------------------------------------------------------
# Input pair
#------------------------------------------------------------------------------

# M1 (A, gate INN) and M2 (B, gate INP) on the common source T, in a
# grounded guard ring. Every track spans both sides to the columns.
proc pair_block {x y} {
    global size variant pair_device
    set block [centroid_block pair $pair_device [dict get $size pair_finger] [dict get $size $variant.l_pair] \
        [dict get $size pair_fingers] $x $y]
    dict with block {}
    foreach yr $rows {
        track [left_of T_L] [right_of T_R] $yr 500
        meet T_L $yr
        meet T_R $yr
        track [left_of A] [right_of B] [expr {$yr + $drain}] 500
        track [left_of A] [right_of B] [expr {$yr - $drain}] 500
        meet A [expr {$yr + $drain}]
        meet B [expr {$yr - $drain}]
        track [left_of INN] [right_of INP] [expr {$yr + $gate_y}]
        track [left_of INN] [right_of INP] [expr {$yr - $gate_y}]
        meet INN [expr {$yr + $gate_y}]
        meet INP [expr {$yr - $gate_y}]
    }
    tap_ring psd psc [expr {$x - $ring_x}] $bottom [expr {$x + $ring_x}] $top
    return $block
}

proc left_of {net} {
    global column
    expr {$column($net) - 140}
}

proc right_of {net} {
    global column
    expr {$column($net) + 140}
}

#------------------------------------------------------------------------------
# Mirror load and second-stage source
#------------------------------------------------------------------------------

# M3 (A, diode) and M4 (B) in the same ABBA rows as the pair, their gates
# on A, sources on VDD, and M6 (gate B, drain OUT) in a row of its own
# above them, all in one n-well inside a ring on VDD
proc mirror_block {x bottom} {
    global size variant mirror_device
    set w       [dict get $size mirror_finger]
    set l       [dict get $size $variant.l_mirror]
    set gate_y  [expr {$w / 2 + [kit_rule gate_to_polycont]}]
    set pitch   [expr {2 * $gate_y + 1800}]
    set centre  [expr {$bottom + 290 + 1000 + 165 + $gate_y + $pitch / 2}]
    set block   [centroid_block mirror $mirror_device $w $l 1 $x $centre]
    set rows    [dict get $block rows]
    set drain   [dict get $block drain]
    set ring_x  [dict get $block ring_x]
    set left    [expr {$x - $ring_x}]
    set right   [expr {$x + $ring_x}]

    foreach yr $rows {
        track [expr {$left - 20}] [expr {$right + 20}] $yr 500
        stripe_via [expr {$left + 145}] $yr vertical
        stripe_via [expr {$right - 145}] $yr vertical
        track [left_of A] [expr {$right - 600}] [expr {$yr + $drain}] 500
        track [expr {$left + 600}] [right_of B] [expr {$yr - $drain}] 500
        meet A [expr {$yr + $drain}]
        meet B [expr {$yr - $drain}]
        track [left_of A] [expr {$right - 600}] [expr {$yr + $gate_y}]
        track [left_of A] [expr {$right - 600}] [expr {$yr - $gate_y}]
        meet A [expr {$yr + $gate_y}]
        meet A [expr {$yr - $gate_y}]
    }

    # M6 above the rows, source to the ring, drain and gate out to the right
    # n-tap between the rows, which keeps every diffusion within 15 um of one
    tap_strip nsd nsc $left $right [expr {([lindex $rows 0] + [lindex $rows end]) / 2}]

    set drive_w [dict get $size $variant.w_drive]
    set drive_l [dict get $size $variant.l_drive]
    set drive_y [expr {[lindex $rows end] + $gate_y + 165 + 1500 + $drive_w / 2 + 440}]
    set drive [mos drive $mirror_device $drive_w $drive_l [dict get $size $variant.nf_drive] $x $drive_y]
    set offset [track_offset $drive]
    tap_stripes $drive even [expr {$drive_y - $offset}]
    tap_stripes $drive odd [expr {$drive_y + $offset}]
    tap_gates $drive bottom
    track [expr {$left - 20}] [last_stripe $drive] [expr {$drive_y - $offset}]
    stripe_via [expr {$left + 145}] [expr {$drive_y - $offset}] vertical
    track [first_stripe $drive] [right_of OUT] [expr {$drive_y + $offset}]
    meet OUT [expr {$drive_y + $offset}]
    track [expr {[lindex [dict get $drive fingers] 0] - 160}] [right_of B] [dict get $drive bottom]
    meet B [dict get $drive bottom]

    set top [expr {$drive_y + $drive_w / 2 + 440 + 1000 + 290}]
    tap_ring nsd nsc $left $bottom $right $top
    rect nwell [expr {$left - 200}] [expr {$bottom - 200}] [expr {$right + 200}] [expr {$top + 200}]
    dict create left $left right $right bottom $bottom top $top
}

#------------------------------------------------------------------------------
# Sinks, tail-gate filter and its capacitor
#------------------------------------------------------------------------------

# Width of the widest row of the sink block, without its ring, and whether
# the tail XT and the output sink XM7 share one row
proc sink_rows {limit} {
    global size variant unit
    lassign $unit(sink) - - l
    set tail [device_width $l [dict get $size $variant.m_tail]]
    set out  [device_width $l [dict get $size $variant.m_out]]
    lassign $unit(filter_c) - - cap_l
    set cap [expr {[device_width $cap_l [dict get $size aux.m_filter]] + 1360}]
    lassign $unit(filter_r) - - filter_l
    set filter [expr {[device_width $l 1] + 1500 + [device_width $filter_l 1]}]
    set shared [expr {$tail + 1500 + $out <= $limit}]
    set widest [expr {max($cap, $filter, $shared ? $tail + 1500 + $out : max($tail, $out))}]
    list $widest $shared
}

# Filter segments stacked from IBIAS up to TG beside the reference diode
# XB0, the tail-gate capacitor XCT under a VSS plate, and the sinks XT and
# XM7 on top, in one grounded ring from x left to right
proc sink_block {left right bottom shared} {
    global size variant unit
    set x [expr {($left + $right) / 2}]

    #--------------------------------------------------------------------------
    # Filter and reference diode
    #--------------------------------------------------------------------------

    lassign $unit(sink) sink_device sink_w sink_l
    lassign $unit(filter_r) filter_device filter_w filter_l
    set count [dict get $size aux.n_filter]
    set diode_width [device_width $sink_l 1]
    set filter_width [device_width $filter_l 1]
    set start [expr {$x - ($diode_width + 1500 + $filter_width) / 2}]
    set filter_x [expr {$start + $diode_width + 1500 + $filter_width / 2}]
    set base [expr {$bottom + 290 + 1000 + 1440}]
    set end [expr {$filter_l / 2 + 145}]

    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set row_y [expr {$base + $k * 2600}]
        set segment [mos filter_r[expr {$k + 1}] $filter_device $filter_w $filter_l 1 $filter_x $row_y {top}]
        stripe_via [expr {$filter_x - $end}] $row_y vertical
        stripe_via [expr {$filter_x + $end}] $row_y vertical
        stripe_via $filter_x [dict get $segment top] horizontal
        lappend gates [dict get $segment top]
    }

    # turns between segments, at the right end first
    for {set k 1} {$k < $count} {incr k} {
        set turn_x [expr {$k % 2 ? $filter_x + $end : $filter_x - $end}]
        set from [expr {$base + ($k - 1) * 2600}]
        rect m2 [expr {$turn_x - 160}] [expr {$from - 160}] [expr {$turn_x + 160}] [expr {$from + 2600 + 160}]
    }

    # gates to VDD, out to the right
    rect m2 [expr {$filter_x - 160}] [expr {[lindex $gates 0] - 160}] [expr {$filter_x + 160}] [expr {[lindex $gates end] + 160}]
    track [expr {$filter_x - 160}] [right_of VDD] [lindex $gates end]
    meet VDD [lindex $gates end]

    # TG from the far end of the last segment
    set last_y [expr {$base + ($count - 1) * 2600}]
    set tg_x [expr {$count % 2 ? $filter_x + $end : $filter_x - $end}]
    if {$count % 2} {
        error "aux.n_filter = $count leaves the filter's end on the right, where VDD leaves"
    }
    track [left_of TG] [expr {$tg_x + 160}] $last_y
    meet TG $last_y

    # reference diode, its drain on the filter's start and its gate out to IBIAS
    set diode_x [expr {$start + $diode_width / 2}]
    set diode_y [expr {$base + 3000}]
    set diode [mos diode $sink_device $sink_w $sink_l 1 $diode_x $diode_y {top}]
    lassign [dict get $diode stripes] source drain
    stripe_via $source $diode_y vertical
    track [expr {$left - 20}] [expr {$source + 160}] $diode_y
    stripe_via [expr {$left + 145}] $diode_y vertical
    stripe_via $drain $base vertical
    track [expr {$drain - 160}] [expr {$filter_x - $end + 160}] $base
    stripe_via $diode_x [dict get $diode top] horizontal
    rect m2 [expr {$drain - 160}] [expr {$base - 160}] [expr {$drain + 160}] [expr {[dict get $diode top] + 160}]
    track [left_of IBIAS] [expr {$drain + 160}] [dict get $diode top]
    meet IBIAS [dict get $diode top]
    set filter_top [expr {[lindex $gates end] + 160}]

    #--------------------------------------------------------------------------
    # Tail-gate capacitor
    #--------------------------------------------------------------------------

    # The capacitor's gates leave on metal1 at the left, because its metal2
    # plate on VSS keeps OUT on the Miller capacitor above away from TG.
    lassign $unit(filter_c) cap_device cap_w cap_l
    set cap_nf [dict get $size aux.m_filter]
    set half [expr {$cap_w / 2 + 440}]
    set cap_y [expr {$filter_top + 1000 + $half + 150}]
    tap_strip psd psc $left $right [expr {$filter_top + 500}]
    set cap [mos cap $cap_device $cap_w $cap_l $cap_nf [expr {$x + 680}] $cap_y]
    tap_stripes $cap even $cap_y
    tap_stripes $cap odd $cap_y
    set tap_x [expr {[lindex [dict get $cap outline] 0] - 600}]
    set gate_y [dict get $cap top]
    rect m1 [expr {$tap_x - 160}] [expr {$gate_y - 115}] [lindex [dict get $cap fingers] 0] [expr {$gate_y + 115}]
    stripe_via $tap_x $gate_y horizontal
    track [left_of TG] [expr {$tap_x + 160}] $gate_y
    meet TG $gate_y
    rect m2 [expr {$tap_x + 460}] [expr {$cap_y - $half - 150}] [expr {$right + 20}] [expr {$cap_y + $half + 150}]
    stripe_via [expr {$right - 145}] $cap_y vertical
    set cap_top [expr {$cap_y + $half + 150}]

    #--------------------------------------------------------------------------
    # Sinks
    #--------------------------------------------------------------------------

    # drains up (T or OUT), sources down to the ring, gates on TG, with a tap
    # strip under each row against latch-up
    set tail_nf [dict get $size $variant.m_tail]
    set out_nf  [dict get $size $variant.m_out]
    set sink_half [expr {$sink_w / 2 + 440}]
    set tail_y [expr {$cap_top + 1000 + $sink_half}]
    tap_strip psd psc $left $right [expr {$cap_top + 500}]
    if {$shared} {
        set total [expr {[device_width $sink_l $tail_nf] + 1500 + [device_width $sink_l $out_nf]}]
        set tail_x [expr {$x - $total / 2 + [device_width $sink_l $tail_nf] / 2}]
        set out_x  [expr {$x + $total / 2 - [device_width $sink_l $out_nf] / 2}]
        set out_y  $tail_y
    } else {
        set tail_x $x
        set out_x  $x
        set out_y  [expr {$tail_y + 2 * $sink_half + 1500}]
        tap_strip psd psc $left $right [expr {$tail_y + $sink_half + 750}]
    }
    set tail [mos tail $sink_device $sink_w $sink_l $tail_nf $tail_x $tail_y]
    set sink [mos sink $sink_device $sink_w $sink_l $out_nf $out_x $out_y]
    set offset [track_offset $tail]
    foreach device [list $tail $sink] {
        set yr [dict get $device y]
        tap_stripes $device odd [expr {$yr + $offset}]
        tap_stripes $device even [expr {$yr - $offset}]
        tap_gates $device top
        track [expr {$left - 20}] [expr {$right + 20}] [expr {$yr - $offset}]
        stripe_via [expr {$left + 145}] [expr {$yr - $offset}] vertical
        stripe_via [expr {$right - 145}] [expr {$yr - $offset}] vertical
    }
    track [left_of T_L] [last_stripe $tail] [expr {$tail_y + $offset}]
    meet T_L [expr {$tail_y + $offset}]
    track [first_stripe $sink] [right_of OUT] [expr {$out_y + $offset}]
    meet OUT [expr {$out_y + $offset}]
    if {$shared} {
        track [left_of TG] [last_finger $sink] [dict get $tail top]
        meet TG [dict get $tail top]
    } else {
        foreach device [list $tail $sink] {
            track [left_of TG] [last_finger $device] [dict get $device top]
            meet TG [dict get $device top]
        }
    }

    set top [expr {$out_y + $sink_half + 1000 + 290}]
    tap_ring psd psc $left $bottom $right $top
    dict create top $top
}

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

proc build {} {
    global cell variants variant sizes gds part size column unit zero_width

    if {![dict exists $variants $cell]} {
        error "set CELL to one of [join [dict keys $variants] {, }], got '$cell'"
    }
    set variant [dict get $variants $cell]
    set wanted [dict create aux.n_filter count aux.m_filter count]
    foreach name {w_pair l_pair w_mirror l_mirror w_drive l_drive l_zero cc_side} {
        dict set wanted $variant.$name length
    }
    foreach name {nf_pair nf_drive m_tail m_out cc_m} {
        dict set wanted $variant.$name count
    }
    set size [read_sizes $sizes $wanted]

    # four units a side, as the sizer splits them
    set nf_pair [dict get $size $variant.nf_pair]
    if {$nf_pair % 4 || $nf_pair == 0} {
        error "$variant.nf_pair = $nf_pair cannot be split into 4 equal units"
    }
    set finger [expr {[dict get $size $variant.w_pair] / $nf_pair}]
    if {$finger * $nf_pair != [dict get $size $variant.w_pair] || $finger % 10} {
        error "$variant.w_pair / $variant.nf_pair is not a multiple of 0.01 um"
    }
    set mirror [expr {[dict get $size $variant.w_mirror] / 4}]
    if {$mirror * 4 != [dict get $size $variant.w_mirror] || $mirror % 10} {
        error "$variant.w_mirror / 4 is not a multiple of 0.01 um"
    }
    foreach name {w_pair w_mirror w_drive} {
        in_range $variant.$name [dict get $size $variant.$name] 420 1000000
    }
    if {$finger < 420 || $mirror < 420} {
        error "a unit of $variant is below the 0.42 um minimum finger"
    }
    foreach name {m_tail m_out cc_m nf_drive} {
        if {[dict get $size $variant.$name] < 1} {
            error "$variant.$name = [dict get $size $variant.$name] is not a whole number of 1 or more"
        }
    }
    if {[dict get $size $variant.cc_m] % 2} {
        error "$variant.cc_m = [dict get $size $variant.cc_m] cannot fill two columns of capacitors"
    }
    in_range $variant.cc_side [dict get $size $variant.cc_side] 2000 30000
    in_range $variant.l_zero [dict get $size $variant.l_zero] 2000 100000
    dict set size pair_finger   $finger
    dict set size pair_fingers  [expr {$nf_pair / 4}]
    dict set size mirror_finger $mirror

    drc off
    crashbackups stop
    cellname rename (UNNAMED) $cell

    # Magic counts a MIM's metal4 over its bottom plate as wiring, so the
    # top plate's metal4 covers a fifth of each capacitor's width.
    set coverage 20

    #--------------------------------------------------------------------------
    # Floorplan
    #--------------------------------------------------------------------------

    set x 60000
    set cc [dict get $size $variant.cc_side]
    set cc_rows [expr {[dict get $size $variant.cc_m] / 2}]

    # Columns clear the Miller capacitors' capm by 1.34 um and every ring.
    set pair_l [dict get $size $variant.l_pair]
    set pair_half [expr {(4 * [device_width $pair_l [dict get $size pair_fingers]] + 2 * [device_width $pair_l 1] + 5 * 600) / 2}]
    set first [expr {max($pair_half + 1290 + 700, 1660 + $cc + 1340 + 300)}]
    lassign [sink_rows [expr {2 * ($first - 700 - 1290)}]] widest shared
    set first [expr {max($first, $widest / 2 + 1290 + 700)}]
    set offset $first
    foreach net {T_L A INN TG IBIAS} {
        set column($net) [expr {$x - $offset}]
        incr offset 1000
    }
    set outer_left [expr {$x - $offset + 1000}]
    set offset $first
    foreach net {T_R B INP OUT VDD C} {
        set column($net) [expr {$x + $offset}]
        incr offset 1000
    }
    set outer_right [expr {$x + $offset - 1000}]
    set ring_half [expr {$first - 700}]

    #--------------------------------------------------------------------------
    # Blocks
    #--------------------------------------------------------------------------

    set bottom 1000
    set sinks [sink_block [expr {$x - $ring_half}] [expr {$x + $ring_half}] $bottom $shared]
    set sink_top [dict get $sinks top]

    # Miller capacitors over the sinks and the mirror, the mirror raised
    # where they are taller than both
    set cc_height [expr {$cc_rows * ($cc + 1200) - 1200 + 400}]
    set mirror [mirror_block $x [expr {$sink_top + 1500}]]
    set rise [expr {$bottom + $cc_height - [dict get $mirror top]}]
    if {$rise > 0} {
        error "the Miller capacitors of $variant are [expr {$rise / 1000.0}] um taller than the blocks under them"
    }
    set pair_y [expr {[dict get $mirror top] + 1500}]
    set pair_rows [expr {2 * ($finger / 2 + [kit_rule gate_to_polycont]) + 1800}]
    set pair [pair_block $x [expr {$pair_y + 290 + 1000 + 165 + $finger / 2 + [kit_rule gate_to_polycont] + $pair_rows / 2}]]

    #--------------------------------------------------------------------------
    # Miller capacitors
    #--------------------------------------------------------------------------

    set cc_bottom [expr {$bottom + ([dict get $mirror top] - $bottom - $cc_height) / 10 * 5 + 200}]
    set units {}
    for {set row 0} {$row < $cc_rows} {incr row} {
        set cy [expr {$cc_bottom + $row * ($cc + 1200) + $cc / 2}]
        lappend units [mim cc_${row}_0 $cc $cc [expr {$x - 1660 - $cc / 2}] $cy $coverage]
        lappend units [mim cc_${row}_1 $cc $cc [expr {$x + 200 + $cc / 2}] $cy $coverage]
    }

    # bottom plates joined into one on OUT
    set plate_left [expr {$x - 1860 - $cc}]
    set plate_right [expr {$x + 1860 + $cc}]
    set plate_top [expr {$cc_bottom + $cc_height - 400 + 200}]
    rect m3 $plate_left [expr {$cc_bottom - 200}] $plate_right $plate_top

    # top plates on C, joined over the array and out to C's column
    set c_y [expr {$plate_top + 700}]
    set c_xs {}
    foreach side {0 1} {
        set first_unit [lindex $units $side]
        lassign [dict get $first_unit top_plate] x1 - x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        rect m4 [expr {$centre - 200}] [expr {$y2 - 400}] [expr {$centre + 200}] [expr {$c_y + 200}]
        lappend c_xs $centre
    }
    rect m4 [expr {[lindex $c_xs 0] - 200}] [expr {$c_y - 200}] [expr {$column(C) + 200}] [expr {$c_y + 200}]
    via3 $column(C) $c_y horizontal
    reach C $c_y

    # OUT on metal4 into the upper right plate's contact strip
    set last [lindex $units end]
    set strip_x [expr {[lindex [dict get $last outline] 2] - 260}]
    set out_y [expr {([lindex [dict get $last capm] 1] + [lindex [dict get $last capm] 3]) / 2}]
    rect m4 [expr {$strip_x - 240}] [expr {$out_y - 200}] [expr {$column(OUT) + 200}] [expr {$out_y + 200}]
    via3 $column(OUT) $out_y horizontal
    reach OUT $out_y

    #--------------------------------------------------------------------------
    # Zero resistor
    #--------------------------------------------------------------------------

    # RZ stands right of the columns, B on its upper head in the gap below
    # the pair's ring, where no other track runs
    set l_zero [dict get $size $variant.l_zero]
    set rz_x [expr {$outer_right + 1500 + $zero_width / 2}]
    set head_y [expr {$pair_y - 750}]
    set rz_y [expr {($head_y + 1080 - ($l_zero + 4160) / 2) / 5 * 5}]
    set rz [resistor rz $l_zero $rz_x $rz_y]
    lassign [dict get $rz high] - high_low - high_top
    lassign [dict get $rz low] - low_low - low_top
    set b_y [expr {($high_low + $high_top) / 2 / 5 * 5}]
    set c_head [expr {($low_low + $low_top) / 2 / 5 * 5}]
    stripe_via $rz_x $b_y vertical
    track [left_of B] [expr {$rz_x + 160}] $b_y
    meet B $b_y
    stripe_via $rz_x $c_head vertical
    track [left_of C] [expr {$rz_x + 160}] $c_head
    meet C $c_head
    if {$c_head - 700 < $bottom} {
        error "RZ of $variant reaches below the cell"
    }

    #--------------------------------------------------------------------------
    # Supplies and ports
    #--------------------------------------------------------------------------

    # VDD from the mirror's ring to its column
    set vdd_y [expr {[dict get $mirror bottom] + 145}]
    track [expr {[dict get $mirror right] - 860}] [right_of VDD] $vdd_y
    stripe_via [expr {[dict get $mirror right] - 700}] $vdd_y horizontal
    meet VDD $vdd_y

    # substrate rings joined on metal1 beyond the left columns
    set strap [expr {$outer_left - 1000}]
    foreach y [list [expr {$bottom + 145}] [expr {[dict get $pair bottom] + 145}]] ring [list $ring_half [dict get $pair ring_x]] {
        rect m1 [expr {$strap - 200}] [expr {$y - 145}] [expr {$x - $ring + 145}] [expr {$y + 145}]
    }
    rect m1 [expr {$strap - 200}] [expr {$bottom}] [expr {$strap + 200}] [expr {[dict get $pair bottom] + 290}]

    draw_columns

    set pair_top [lindex [dict get $pair rows] end]
    label_port INP m3 $column(INP) [expr {$pair_top - [dict get $pair gate_y]}] 1
    label_port INN m3 $column(INN) [expr {$pair_top + [dict get $pair gate_y]}] 2
    label_port OUT m3 $column(OUT) $out_y 3
    label_port IBIAS m3 $column(IBIAS) [tcl::mathfunc::min {*}$::reaches(IBIAS)] 4
    label_port VDD m1 $x [expr {[dict get $mirror top] - 145}] 5
    label_port VSS m1 $x [expr {[dict get $pair top] - 145}] 6
    label_net B m3 $column(B) $b_y

    write_gds $part $gds
    select top cell
    lassign [lmap value [box values] {internal_nm $value}] x1 y1 x2 y2
    select clear
    puts "wrote $gds, [expr {($x2 - $x1) / 1000.0}] x [expr {($y2 - $y1) / 1000.0}] um"
}

if {[catch build message]} {
    puts stderr "aux_amp: $message"
    if {$cell ne ""} {
        file delete -force $part
    }
    exit 1
}
quit -noprompt
