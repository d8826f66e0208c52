#==============================================================================
# bias.tcl   bias cell: reference, dividers, replica, detector, filters
#==============================================================================

set cell  bias
set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
namespace import layout::*
set sizes [file join $root netlist sizes.tcl]
set gds   [file join $root build gds $cell.gds]
set part  $gds.part

#------------------------------------------------------------------------------
# Unit devices
#------------------------------------------------------------------------------

# Devices that the sizer draws at a fixed size (w and l in nm)
array set unit {
    p_unit   {sky130_fd_pr__pfet_01v8_lvt 10000 2000}
    p_low    {sky130_fd_pr__pfet_01v8_lvt 1000  4000}
    n_low    {sky130_fd_pr__nfet_01v8_lvt 1000  4000}
    det_p    {sky130_fd_pr__pfet_01v8     1000  4000}
    det_n    {sky130_fd_pr__nfet_01v8     1000  4000}
    reset    {sky130_fd_pr__nfet_01v8     420   1000}
    pullup   {sky130_fd_pr__pfet_01v8     420   20000}
    kick     {sky130_fd_pr__nfet_01v8     1000  1000}
    inv_n    {sky130_fd_pr__nfet_01v8     420   1000}
    inv_p    {sky130_fd_pr__pfet_01v8_lvt 420   1000}
    switch_n {sky130_fd_pr__nfet_01v8_lvt 1000  500}
    switch_p {sky130_fd_pr__pfet_01v8_lvt 2000  500}
}

# core width, divider stack in core units, MOS capacitor length
set core_w  10000
set stack   10
set cap_l   10000

# routing pitches
set track_pitch   700
set trunk_pitch   1000
set segment_pitch 1600

# longest resistor segment that the dividers are cut into
set segment_max 20000

#------------------------------------------------------------------------------
# Device specs
#------------------------------------------------------------------------------

# count + 1 stripe nets, first and second in turn
proc alternate {first second count} {
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$k % 2 ? $second : $first}]
    }
    return $result
}

# A transistor of a row: name, kit device, w and l of one finger, the net
# of every source or drain stripe from left to right and the gate net. A
# stripe on "" is shared diffusion inside a series stack.
proc spec {name kind nets gate {w ""} {l ""}} {
    global unit
    lassign $unit($kind) device unit_w unit_l
    if {$w eq ""} {
        set w $unit_w
    }
    if {$l eq ""} {
        set l $unit_l
    }
    dict create name $name device $device w $w l $l nets $nets gate $gate
}

proc spec_with {name device w l nets gate} {
    dict create name $name device $device w $w l $l nets $nets gate $gate
}

proc spec_width {spec} {
    set nf [expr {[llength [dict get $spec nets]] - 1}]
    expr {($nf - 1) * ([dict get $spec l] + 290) + [dict get $spec l] + 580}
}

proc specs_width {specs gap} {
    set total [expr {$gap * ([llength $specs] - 1)}]
    foreach spec $specs {
        incr total [spec_width $spec]
    }
    return $total
}

#------------------------------------------------------------------------------
# Terminals and tracks
#------------------------------------------------------------------------------

# A terminal is a via1 on metal1 (or a metal2 end) at x y, which a metal2
# stub joins to its net's metal3 track over the row.
proc terminal {row net x y {layer m1}} {
    global terminals
    lappend terminals($row) [list $net $x $y $layer]
}

# Near the stripes and gate row of a device shorter than 1 um, a via2 on a
# neighbouring stub would come within the metal2 spacing of the device's
# own via1, so no track is put there.
proc forbid {row y} {
    global forbidden
    lappend forbidden($row) [list [expr {$y - 500}] [expr {$y + 500}]]
}

proc via1 {x y} {
    centred m1 $x $y 260 320
    centred m2 $x $y 260 320
    via via1 $x $y
}

# Gives every net of the row a track from base upwards and draws the
# stubs. Returns the top of the last track.
proc route_row {row base} {
    global terminals forbidden tracks track_pitch
    if {![info exists terminals($row)]} {
        return $base
    }
    set nets [dict create]
    foreach item $terminals($row) {
        lassign $item net x
        dict lappend nets $net $x
    }
    set means {}
    dict for {net xs} $nets {
        lappend means [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    }

    set y [expr {$base + 350}]
    set track_y [dict create]
    foreach item [lsort -integer -index 1 $means] {
        set net [lindex $item 0]
        while {[info exists forbidden($row)]} {
            set clear 1
            foreach band $forbidden($row) {
                lassign $band low high
                if {$y > $low - 200 && $y < $high + 200} {
                    set clear 0
                }
            }
            if {$clear} {
                break
            }
            incr y $track_pitch
        }
        dict set track_y $net $y
        incr y $track_pitch
    }

    set top [expr {$y - $track_pitch + 350}]
    foreach item $terminals($row) {
        lassign $item net x y layer
        set ty [dict get $track_y $net]
        if {$layer eq "m1"} {
            via1 $x $y
        }
        rect m2 [expr {$x - 100}] $y [expr {$x + 100}] $ty
        via2 $x $ty vertical
    }
    dict for {net xs} $nets {
        lappend tracks($net) [list $row [dict get $track_y $net] \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $top
}

#------------------------------------------------------------------------------
# Rows of transistors
#------------------------------------------------------------------------------

# Places the specs from x to the right, centred on y, and joins their
# terminals: stripes on the supply go down to the tap strip at tap_y, the
# rest to the row's tracks. Returns each placed device by name.
proc place_specs {row specs x y gap supply tap_y {gates yes}} {
    set placed [dict create]
    foreach spec $specs {
        set width [spec_width $spec]
        set nf [expr {[llength [dict get $spec nets]] - 1}]
        set device [mos [dict get $spec name] [dict get $spec device] [dict get $spec w] \
            [dict get $spec l] $nf [expr {$x + $width / 2}] $y]
        set device [dict merge $device $spec]
        dict set placed [dict get $spec name] $device
        set x [expr {$x + $width + $gap}]

        foreach sx [dict get $device stripes] net [dict get $device nets] {
            if {$net eq ""} {
                continue
            }
            if {$net eq $supply} {
                via1 $sx $y
                rect m2 [expr {$sx - 100}] $tap_y [expr {$sx + 100}] $y
                via1 $sx $tap_y
            } else {
                terminal $row $net $sx $y
            }
        }
        if {$gates} {
            terminal $row [dict get $device gate] [lindex [dict get $device fingers] 0] [dict get $device top]
        }
        if {[dict get $device l] < 1000} {
            forbid $row $y
            forbid $row [dict get $device top]
        }
    }
    return $placed
}

# Row in the substrate (n) or in an n-well (p) over a tap strip on its own
# supply, from x and bottom. The strip is tied at its left end, by the
# caller on metal1 or here through a track. Returns the devices, the right
# end, the top and the tap strip's y.
proc device_row {row kind specs x bottom {gates yes} {tie edge}} {
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set height 0
    foreach spec $specs {
        set height [expr {max($height, [dict get $spec w] + 880)}]
    }
    set y [expr {($bottom + 690 + $height / 2) / 10 * 10}]
    set tap_y [expr {$bottom + 145}]
    set placed [place_specs $row $specs $x $y 600 $supply $tap_y $gates]

    set right $x
    set top $bottom
    dict for {name device} $placed {
        lassign [dict get $device outline] - - right_edge top_edge
        set right [expr {max($right, $right_edge)}]
        set top [expr {max($top, $top_edge)}]
    }
    if {$kind eq "n"} {
        tap_strip psd psc [expr {$x - 300}] [expr {$right + 300}] $tap_y
    } else {
        tap_strip nsd nsc [expr {$x - 300}] [expr {$right + 300}] $tap_y
    }
    if {$tie eq "track"} {
        rect m1 [expr {$x - 860}] [expr {$tap_y - 145}] [expr {$x - 300}] [expr {$tap_y + 145}]
        terminal $row $supply [expr {$x - 700}] $tap_y
    }
    dict create devices $placed left [expr {$x - 300}] right [expr {$right + 300}] \
        top $top tap_y $tap_y y $y kind $kind
}

#------------------------------------------------------------------------------
# Resistor segments
#------------------------------------------------------------------------------

# Chains of equal straight res_xhigh_po segments, each given as its
# segment length and the nets of its joints: the start at the first
# segment's foot, then every joint between two segments, heads and feet in
# turn, and the end. Joints on "" are only bridged. VSS must fall on a
# foot, which goes straight down to the tap strip.
proc resistor_row {row chains x bottom} {
    global segment_pitch
    set half 0
    foreach chain $chains {
        lassign $chain length
        set half [expr {max($half, $length / 2 + 2160)}]
    }
    set y [expr {($bottom + 690 + $half) / 10 * 10}]
    set tap_y [expr {$bottom + 145}]
    set left $x
    set count 0

    foreach chain $chains {
        lassign $chain length nets
        set segments [expr {[llength $nets] - 1}]
        set heads {}
        for {set k 0} {$k < $segments} {incr k} {
            set sx [expr {$x + $k * $segment_pitch}]
            set outline [place r$row[incr count] sky130_fd_pr__res_xhigh_po_0p69 \
                [list w 0.69 l [expr {$length / 1000.0}] guard 0] $sx $y]
            lassign $outline - low - high
            lappend heads [list $sx [expr {$high - 1080}] [expr {$low + 1080}]]
        }

        # joint j lies at the heads of segments j and j + 1 for odd j, at
        # their feet for even j
        for {set j 0} {$j <= $segments} {incr j} {
            set net [lindex $nets $j]
            set side [expr {$j % 2 ? 1 : 2}]
            if {$j == 0} {
                set sx [lindex $heads 0 0]
                set hy [lindex $heads 0 $side]
                set via_x [expr {$sx - $segment_pitch / 2}]
            } elseif {$j == $segments} {
                set sx [lindex $heads end 0]
                set hy [lindex $heads end $side]
                set via_x [expr {$sx + $segment_pitch / 2}]
            } else {
                set sx [lindex $heads [expr {$j - 1}] 0]
                set hy [lindex $heads [expr {$j - 1}] $side]
                set via_x [expr {$sx + $segment_pitch / 2}]
                rect m1 [expr {$sx - 295}] [expr {$hy - 300}] [expr {$sx + $segment_pitch + 295}] [expr {$hy + 300}]
            }
            if {$net eq ""} {
                continue
            }
            if {$net eq "VSS"} {
                if {$side != 2} {
                    error "VSS falls on a resistor head in row $row"
                }
                rect m1 [expr {$sx - 295}] $tap_y [expr {$sx + 295}] $hy
                continue
            }
            rect m1 [expr {min($sx, $via_x) - 160}] [expr {$hy - 160}] [expr {max($sx, $via_x) + 160}] [expr {$hy + 160}]
            terminal $row $net $via_x $hy
        }
        set x [expr {$x + ($segments + 1) * $segment_pitch}]
    }
    set right [expr {$x - $segment_pitch}]
    tap_strip psd psc [expr {$left - 1100}] [expr {$right + 300}] $tap_y
    dict create left [expr {$left - 1100}] right [expr {$right + 300}] top [expr {$y + $half}] \
        tap_y $tap_y kind n
}

# Equal segments of at most segment_max for a resistor of length l
proc segments_of {name length} {
    global segment_max
    set count [expr {($length + $segment_max - 1) / $segment_max}]
    set piece [expr {round(double($length) / $count / 10) * 10}]
    if {abs($piece * $count - $length) > $length / 1000} {
        error "$name = [expr {$length / 1000.0}] um cannot be cut into $count equal segments"
    }
    list $count $piece
}

#------------------------------------------------------------------------------
# Deep n-well pocket
#------------------------------------------------------------------------------

# One deep n-well holding isolated p-wells side by side, each given as its
# body net and devices, apart by n-well strips. Each p-well has its own p+
# tap ring on the body net, 0.4 um clear of the n-well.
proc pocket_row {row wells x bottom} {
    set height 0
    foreach well $wells {
        foreach spec [lindex $well 1] {
            set height [expr {max($height, [dict get $spec w] + 880)}]
        }
    }
    set hole_bottom [expr {$bottom + 1500}]
    set hole_top [expr {$hole_bottom + 2 * 1490 + $height}]
    set y [expr {($hole_bottom + 1490 + $height / 2) / 10 * 10}]

    set left [expr {$x + 1500}]
    set hole_left $left
    set placed [dict create]
    set count 0
    foreach well $wells {
        lassign $well body specs
        set devices [place_specs $row $specs [expr {$hole_left + 1490}] $y 600 "" 0]
        set placed [dict merge $placed $devices]
        set hole_right [expr {$hole_left + 1490 + [specs_width $specs 600] + 1490}]
        tap_ring psd psc [expr {$hole_left + 400}] [expr {$hole_bottom + 400}] \
                         [expr {$hole_right - 400}] [expr {$hole_top - 400}]
        terminal $row $body [expr {$hole_left + 545}] [expr {$hole_top - 545}]
        if {[incr count] < [llength $wells]} {
            rect nwell $hole_right $hole_bottom [expr {$hole_right + 2000}] $hole_top
        }
        set hole_left [expr {$hole_right + 2000}]
    }
    set right [expr {$hole_left - 2000}]

    # The n-well ring overlaps the deep n-well edge by 1.07 um inside and
    # 0.43 um outside.
    rect dnwell [expr {$left - 1070}] [expr {$hole_bottom - 1070}] [expr {$right + 1070}] [expr {$hole_top + 1070}]
    ring nwell [expr {$left - 1500}] [expr {$hole_bottom - 1500}] [expr {$right + 1500}] [expr {$hole_top + 1500}] 1500
    tap_ring nsd nsc [expr {$left - 895}] [expr {$hole_bottom - 895}] [expr {$right + 895}] [expr {$hole_top + 895}]
    dict create devices $placed left [expr {$left - 1500}] right [expr {$right + 1500}] \
        top [expr {$hole_top + 1500}] ring_right [expr {$right + 750}] y $y
}

#------------------------------------------------------------------------------
# Trunks
#------------------------------------------------------------------------------

# A net with tracks in more than one row gets a metal4 trunk of its own at
# the free slot nearest its tracks, and every track is stretched to it.
proc assign_trunks {low high {fixed {}}} {
    global tracks trunk_pitch
    set taken {}
    set result [dict create]
    foreach net [lsort [array names tracks]] {
        if {$net in {VDD VSS}} {
            continue
        }
        if {[llength $tracks($net)] < 2 && ![dict exists $fixed $net]} {
            continue
        }
        set sum 0
        foreach track $tracks($net) {
            lassign $track - - x1 x2
            incr sum [expr {($x1 + $x2) / 2}]
        }
        set want [expr {$sum / [llength $tracks($net)]}]
        set slot_low $low
        set slot_high $high
        if {[dict exists $fixed $net]} {
            lassign [dict get $fixed $net] slot_low slot_high
        }
        set best ""
        for {set sx $slot_low} {$sx <= $slot_high} {incr sx $trunk_pitch} {
            if {$sx in $taken} {
                continue
            }
            if {$best eq "" || abs($sx - $want) < abs($best - $want)} {
                set best $sx
            }
        }
        if {$best eq ""} {
            error "no free trunk slot for $net"
        }
        lappend taken $best
        dict set result $net $best
    }
    return $result
}

proc draw_tracks {trunks supply_x} {
    global tracks
    foreach net [array names tracks] {
        set ys {}
        foreach track $tracks($net) {
            lassign $track - ty x1 x2
            if {[dict exists $trunks $net]} {
                set tx [dict get $trunks $net]
                set x1 [expr {min($x1, $tx)}]
                set x2 [expr {max($x2, $tx)}]
                via3 $tx $ty horizontal
                lappend ys $ty
            }
            if {[dict exists $supply_x $net]} {
                set sx [dict get $supply_x $net]
                set x1 [expr {min($x1, $sx)}]
                set x2 [expr {max($x2, $sx)}]
                via2 $sx $ty vertical
            }
            rect m3 [expr {$x1 - 200}] [expr {$ty - 200}] [expr {$x2 + 200}] [expr {$ty + 200}]
        }
        if {[llength $ys] > 1} {
            set tx [dict get $trunks $net]
            rect m4 [expr {$tx - 200}] [expr {[tcl::mathfunc::min {*}$ys] - 200}] \
                    [expr {$tx + 200}] [expr {[tcl::mathfunc::max {*}$ys] + 200}]
        }
    }
}

# Track of a net, in the given row or the first, as x and y
proc track_of {net {row ""}} {
    global tracks
    foreach track $tracks($net) {
        lassign $track found ty x1
        if {$row eq "" || $found eq $row} {
            return [list $x1 $ty]
        }
    }
    error "$net has no track in row $row"
}

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

proc build {} {
    global cell sizes gds part unit core_w stack cap_l tracks segment_pitch trunk_pitch

    set wanted [dict create]
    foreach name {l_ref w_res l_rref l_div ma_w ma_l l_r1 pr_w pr_l cf_w pr1_w cg_side ct_side} {
        dict set wanted bias.$name length
    }
    foreach name {m_n1 m_n2 m_out m_low n_r1 m_x cf_m cf1_m det_k ct_m} {
        dict set wanted bias.$name count
    }
    set size [read_sizes $sizes $wanted]
    dict for {name value} $size {
        set [string map {bias. ""} $name] $value
    }

    if {$w_res != 690} {
        error "bias.w_res = [expr {$w_res / 1000.0}] um, but the segments are the kit's 0.69 um res_xhigh_po"
    }
    foreach name {m_n1 m_n2 m_out} {
        if {[set $name] % 2 || [set $name] < 2} {
            error "bias.$name = [set $name] is not an even count of 2 or more"
        }
    }
    foreach name {m_low m_x n_r1 cf_m cf1_m det_k} {
        if {[set $name] < 1} {
            error "bias.$name = [set $name] is not a count of 1 or more"
        }
    }
    if {$m_low < 4 || $m_x < 3} {
        error "bias.m_low = $m_low and bias.m_x = $m_x are below the 4 and 3 units that the rows hold"
    }
    if {$pr1_w % 40} {
        error "bias.pr1_w = [expr {$pr1_w / 1000.0}] um cannot be cut into four fingers on the 0.01 um grid"
    }
    in_range bias.l_ref $l_ref 500 4000
    in_range bias.l_div $l_div 2000 200000
    in_range bias.l_r1 $l_r1 2000 40000
    in_range bias.l_rref $l_rref 2000 40000
    in_range bias.cf_w $cf_w 1000 20000
    in_range bias.pr_w $pr_w 420 20000
    in_range bias.pr1_w $pr1_w 1680 80000
    in_range bias.cg_side $cg_side 1000 20000
    in_range bias.ct_side $ct_side 2000 30000

    drc off
    crashbackups stop
    cellname rename (UNNAMED) $cell

    set core sky130_fd_pr__nfet_01v8_lvt
    set gap 600
    set x0 2500

    #--------------------------------------------------------------------------
    # MOS capacitors under the timing capacitor
    #--------------------------------------------------------------------------

    set cap_a [device_row A n [list [spec_with cf sky130_fd_pr__nfet_01v8 $cf_w $cap_l [alternate VSS VSS $cf_m] VREF_F]] \
        $x0 0 no]
    set cap_b [device_row B n [list [spec_with cf1 sky130_fd_pr__nfet_01v8 $cf_w $cap_l [alternate VSS VSS $cf1_m] VREF_F1]] \
        $x0 [expr {[dict get $cap_a top] + 600}] no]

    set mim_pitch [expr {$ct_side + 1860}]
    set mim_bottom 0
    set mim_y [expr {$mim_bottom + 200 + $ct_side / 2}]
    set mims {}
    for {set k 0} {$k < $ct_m} {incr k} {
        lappend mims [mim ct$k $ct_side $ct_side [expr {$x0 + 200 + $ct_side / 2 + $k * $mim_pitch}] $mim_y]
    }
    set mim_top 0
    set mim_right $x0
    if {[llength $mims]} {
        set mim_top [expr {$mim_bottom + $ct_side + 400}]
        set mim_right [lindex [dict get [lindex $mims end] outline] 2]
    }
    set base [expr {max($mim_top, [dict get $cap_b top]) + 1500}]

    #--------------------------------------------------------------------------
    # Core row: stack, N1, start-up, detector sink, inverters, n switch
    #--------------------------------------------------------------------------

    # the divider stack, then N1's units and XSD on one diffusion, all on VN
    set stack_nets [list VL]
    for {set k 1} {$k < $stack} {incr k} {
        lappend stack_nets ""
    }
    lappend stack_nets {*}[alternate VSS VN $m_n1] SU
    set det_nets [list DA {*}[alternate VSS DY $det_k]]
    set row_c [device_row C n [list \
        [spec_with stack $core $core_w $l_ref $stack_nets VN] \
        [spec_with cg sky130_fd_pr__nfet_01v8 $cg_side $cg_side {VSS VSS} VGA] \
        [spec st kick {VP VSS} SU] \
        [spec det det_n $det_nets DA] \
        [spec rs reset {PT VSS} DY] \
        [spec i1n inv_n {POR VSS} PT] \
        [spec i2n inv_n {PORB VSS} POR] \
        [spec swn switch_n {VREF_F VREF VREF_F1} POR]] $x0 $base]

    # capacitor gates out to the right on metal2 and up to the core row
    set riser_x [expr {max([dict get $row_c right], [dict get $cap_a right], [dict get $cap_b right], $mim_right) + 1500}]
    foreach capacitor [list $cap_b $cap_a] name {cf1 cf} net {VREF_F1 VREF_F} {
        set device [dict get $capacitor devices $name]
        set fx [lindex [dict get $device fingers] end]
        set gy [dict get $device top]
        via1 $fx $gy
        rect m2 [expr {$fx - 130}] [expr {$gy - 160}] [expr {$riser_x + 100}] [expr {$gy + 160}]
        terminal C $net $riser_x $gy m2
        incr riser_x 1000
    }
    set right_edge $riser_x
    set top [route_row C $base]
    set top [expr {max($top, [dict get $row_c top])}]

    #--------------------------------------------------------------------------
    # Resistors: reference, both dividers and R_x
    #--------------------------------------------------------------------------

    lassign [segments_of bias.l_div $l_div] div_count div_piece
    set half [list VDD]
    for {set k 1} {$k < $div_count} {incr k} {
        lappend half ""
    }
    set vref_nets [concat $half VREF [lrange [lreverse $half] 0 end-1] VSS]
    set vc_nets [string map {VREF VC} $vref_nets]
    set rx_nets [list VX]
    for {set k 1} {$k < $n_r1} {incr k} {
        lappend rx_nets ""
    }
    lappend rx_nets VC
    set row_r [resistor_row R [list [list $l_rref {VSS NR}] [list $div_piece $vref_nets] \
        [list $div_piece $vc_nets] [list $l_r1 $rx_nets]] [expr {$x0 + 1100}] [expr {$top + 800}]]
    set top [route_row R [expr {$top + 800}]]

    # Return of the replica current beside the resistors, in rows whose tap
    # strips reach VSS through their tracks, so that no metal1 crosses the
    # resistors.
    set ns_count [expr {$m_x + 1}]
    set k1_first [expr {$ns_count / 2}]
    set k1_rest [expr {$ns_count - $k1_first}]
    set k2_first [expr {($ns_count + 1) / 2}]
    set k2_rest [expr {$ns_count - $k2_first}]
    set side_x [expr {[dict get $row_r right] + 2500}]
    set side_rows {}
    foreach row {H I J K} specs [list \
        [list [spec k1a n_low [list K1 {*}[alternate VSS KS $k1_first]] K1] [spec nk2 n_low {K2 K1} K2]] \
        [list [spec k1b n_low [alternate VSS KS $k1_rest] K1]] \
        [list [spec k2a n_low [alternate KS VC $k2_first] K2]] \
        [list [spec k2b n_low [alternate VC KS $k2_rest] K2]]] {
        set placed [device_row $row n $specs $side_x [expr {$top + 600}] yes track]
        lappend side_rows $placed
        set top [route_row $row [expr {$top + 600}]]
        set top [expr {max($top, [dict get $placed top])}]
    }
    set top [expr {max($top, [dict get $row_r top])}]

    #--------------------------------------------------------------------------
    # Deep n-well: N2 on NR, the replica on VC, the pseudo-resistors
    #--------------------------------------------------------------------------

    set pr_finger [expr {$pr1_w / 4}]
    set row_p [pocket_row P [list \
        [list NR [list [spec_with n2 $core $core_w $l_ref [alternate NR VP $m_n2] VN]]] \
        [list VC [list \
            [spec_with mg $core $ma_w $ma_l {GF VX} GF] \
            [spec_with mf $core $ma_w $ma_l {VGA VD} GF] \
            [spec_with mr $core $ma_w $ma_l {VD VC} VGA]]] \
        [list VREF [list [spec_with prb $core $pr_w $pr_l {VREF_F VREF} VREF_F]]] \
        [list VREF_F [list \
            [spec_with pra $core $pr_w $pr_l {VREF VREF_F} VREF] \
            [spec_with prd $core $pr_finger $pr_l [alternate VREF_F1 VREF_F 4] VREF_F1]]] \
        [list VREF_F1 [list [spec_with prc $core $pr_finger $pr_l [alternate VREF_F VREF_F1 4] VREF_F]]]] \
        $x0 [expr {$top + 1500}]]
    set top [route_row P [expr {$top + 1500}]]
    set top [expr {max($top, [dict get $row_p top])}]

    #--------------------------------------------------------------------------
    # pMOS rows in one n-well
    #--------------------------------------------------------------------------

    # Outputs of VP in common centroid about P1 and P2
    set outputs {IB_A0 IB_OA1 IB_OA2}
    set order {}
    for {set k 0} {$k < $m_out / 2} {incr k} {
        lappend order {*}$outputs
    }
    set mirror {}
    set index 0
    foreach net $order {
        lappend mirror [spec o[incr index] p_unit [list $net VDD] VP]
    }
    lappend mirror [spec p1 p_unit {VP VDD} VP] [spec p2 p_unit {VDD VN} VP]
    foreach net [lreverse $order] {
        lappend mirror [spec o[incr index] p_unit [list VDD $net] VP]
    }

    # The well keeps 4.5 um from the deep n-well, which lies 0.43 um inside
    # the pocket's edge.
    set well_bottom [expr {max($top + 1500, [dict get $row_p top] + 4100)}]
    set row_d [device_row D p [concat $mirror [list \
        [spec sp pullup {SU VDD} VSS] \
        [spec dp det_p {DA VDD} DA] \
        [spec i1p inv_p {POR VDD} PT] \
        [spec i2p inv_p {PORB VDD} POR] \
        [spec swp switch_p {VREF_F VREF VREF_F1} PORB]]] $x0 [expr {$well_bottom + 300}]]
    set top [route_row D [expr {$well_bottom + 300}]]
    set top [expr {max($top, [dict get $row_d top])}]

    # XPG and XPX on one diffusion, XPY with half of XPL, the other half
    set pl_first [expr {$m_low / 4 * 2}]
    set pl_rest [expr {$m_low - $pl_first}]
    set row_e [device_row E p [list [spec gx p_low [list GF {*}[alternate VDD VX [expr {$m_x - 1}]]] VL]] \
        $x0 [expr {$top + 600}]]
    set top [route_row E [expr {$top + 600}]]
    set top [expr {max($top, [dict get $row_e top])}]

    set row_f [device_row F p [list \
        [spec yl p_low [list VGA {*}[alternate VDD VL $pl_first]] VL] \
        [spec ku p_low {K2 VDD DY} VL] \
        [spec tm p_low {VDD "" PT} VL]] $x0 [expr {$top + 600}]]
    set top [route_row F [expr {$top + 600}]]
    set top [expr {max($top, [dict get $row_f top])}]

    set row_g [device_row G p [list [spec ll p_low [alternate VDD VL $pl_rest] VL]] $x0 [expr {$top + 600}]]
    set top [route_row G [expr {$top + 600}]]
    set top [expr {max($top, [dict get $row_g top])}]

    set well_left [expr {$x0 - 1000}]
    set well_right $well_left
    foreach row [list $row_d $row_e $row_f $row_g] {
        set well_right [expr {max($well_right, [dict get $row right] + 700)}]
    }
    rect nwell $well_left $well_bottom $well_right [expr {$top + 500}]
    set top [expr {$top + 500}]

    #--------------------------------------------------------------------------
    # Supplies and trunks
    #--------------------------------------------------------------------------

    set right_edge [expr {max($right_edge, $well_right, [dict get $row_p right] + 1000)}]
    foreach row [list $row_e $row_f $row_g {*}$side_rows] {
        set right_edge [expr {max($right_edge, [dict get $row right] + 1000)}]
    }
    set vss_x 500
    set vdd_x [expr {$right_edge + 500}]
    set width [expr {$vdd_x + 500}]
    set height $top
    rect m2 0 0 1000 $height
    rect m2 [expr {$vdd_x - 500}] 0 $width $height

    foreach row [list $cap_a $cap_b $row_c $row_r] {
        set tap_y [dict get $row tap_y]
        rect m1 [expr {$vss_x - 130}] [expr {$tap_y - 145}] [dict get $row left] [expr {$tap_y + 145}]
        via1 $vss_x $tap_y
    }
    foreach row [list $row_d $row_e $row_f $row_g] {
        set tap_y [dict get $row tap_y]
        rect m1 [dict get $row right] [expr {$tap_y - 145}] [expr {$vdd_x + 130}] [expr {$tap_y + 145}]
        via1 $vdd_x $tap_y
    }
    set ring_y [dict get $row_p y]
    rect m1 [dict get $row_p ring_right] [expr {$ring_y - 145}] [expr {$vdd_x + 130}] [expr {$ring_y + 145}]
    via1 $vdd_x $ring_y

    # timing capacitor: bottom plates to VSS on the left, top plates joined
    # above them on metal4, where the PT trunk comes down
    set slot_low [expr {$x0 + 1000}]
    set slot_high [expr {$right_edge - 2000}]
    set fixed [dict create]
    set bar_y [expr {$mim_top + 700}]
    if {[llength $mims]} {
        rect m3 [expr {$vss_x - 200}] [expr {$mim_y - 400}] [expr {$x0 + 200}] [expr {$mim_y + 400}]
        via2 $vss_x $mim_y vertical
        set centres {}
        foreach mim $mims {
            lassign [dict get $mim top_plate] px1 - px2 py2
            set cx [expr {($px1 + $px2) / 2}]
            lappend centres $cx
            rect m4 [expr {$cx - 300}] [expr {$py2 - 400}] [expr {$cx + 300}] [expr {$bar_y + 200}]
        }
        set first [lindex $centres 0]
        set last [lindex $centres end]
        rect m4 [expr {$first - 300}] [expr {$bar_y - 200}] [expr {$last + 300}] [expr {$bar_y + 200}]
        dict set fixed PT [list \
            [expr {$slot_low + ($first - $slot_low + $trunk_pitch - 1) / $trunk_pitch * $trunk_pitch}] \
            [expr {$slot_low + ($last - $slot_low) / $trunk_pitch * $trunk_pitch}]]
    }
    set trunks [assign_trunks $slot_low $slot_high $fixed]
    draw_tracks $trunks [dict create VSS $vss_x VDD $vdd_x]
    if {[llength $mims]} {
        set pt_x [dict get $trunks PT]
        lassign [lsort -integer -index 1 $tracks(PT)] lowest
        rect m4 [expr {$pt_x - 200}] [expr {$bar_y - 200}] [expr {$pt_x + 200}] [expr {[lindex $lowest 1] + 200}]
    }

    #--------------------------------------------------------------------------
    # Ports and labelled nets
    #--------------------------------------------------------------------------

    label_port VDD m2 $vdd_x [expr {$height / 2}] 1
    label_port VSS m2 $vss_x [expr {$height / 2}] 2
    set index 3
    foreach net {VREF VREF_F VREF_F1 IB_A0 IB_OA1 IB_OA2 VGA} {
        lassign [track_of $net] x y
        label_port $net m3 $x $y $index
        incr index
    }
    foreach net {DY PT POR PORB VN VP VL NR VC DA} {
        lassign [track_of $net] x y
        label_net $net m3 $x $y
    }

    write_gds $part $gds
    puts "wrote $gds, [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um"
}

generate $cell $part
