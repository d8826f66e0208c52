#==============================================================================
# comp_bank.tcl   compensation bank: MIM array and switches
#==============================================================================

set cell  comp_bank
set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]
namespace import layout::*
set sizes [file join $root netlist sizes.tcl]
set gds   [file join $root build gds $cell.gds]
set part  $gds.part

#------------------------------------------------------------------------------
# Array plan
#------------------------------------------------------------------------------

# Bit of every core unit, rows from the top. Each group is symmetric about
# the middle unit, which is the LSB, so all four share its centre.
set pattern {
    {3 3 3}
    {2 1 2}
    {3 0 3}
    {2 1 2}
    {3 3 3}
}

# Each core row reaches the lane above or below it, by bit. A lane holds
# the wire of the row above and the wire of the row below.
set reach {
    {3 up}
    {2 up 1 down}
    {3 up 0 down}
    {1 up 2 down}
    {3 down}
}

# The kit's bottom-plate contact of every unit stands 0.36 um to 0.84 um
# right of its capm, in the column gap, so the lanes run between rows. A
# capm must stand 1.34 um from the next row's metal3 across a lane's slot,
# which sets the lane of one wire.
set end_spacing  400
set column_gap   1000
set lane_single  1600
set lane_double  2100
set wire_width   400
set wire_inset   650
set sheet_margin 300

# Magic counts metal4 over a MIM's bottom plate as wiring to CMP, so the
# top plates' contacts cover a fifth of the unit's width.
set coverage 20

#------------------------------------------------------------------------------
# MIM units
#------------------------------------------------------------------------------

# Unit with its capm centred at x y. Returns the metal4 strip on its top
# plate contact and the metal4 of its bottom-plate contact.
proc unit {name side x y} {
    global end_spacing coverage
    set parameters [list w [expr {$side / 1000.0}] l [expr {$side / 1000.0}] ccov $coverage \
        end_spacing [expr {$end_spacing / 1000.0}]]
    set outline [place $name sky130_fd_pr__cap_mim_m3_1 $parameters $x $y]
    shift $name [expr {$x - ([lindex $outline 0] + 200 + $side / 2)}] 0
    set half [expr {$side / 2}]
    set contact [expr {max(($side - 400) * $coverage / 100, 320) / 2 + 5}]
    dict create x $x y $y half $half \
        strip [list [expr {$x - $contact}] [expr {$y - $half + 195}] [expr {$x + $contact}] [expr {$y + $half - 195}]] \
        pad [list [expr {$x + $half + $end_spacing - 40}] [expr {$y - $half - 140}] \
                  [expr {$x + $half + $end_spacing + 440}] [expr {$y + $half + 140}]]
}

# Core groups and lane wires from the plan, checked: 2^n units of bit n,
# each group centred on the array, and one net a wire.
proc plan {} {
    global pattern reach
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set count [dict create 0 0 1 0 2 0 3 0]
    set sum [dict create]
    set r 0
    foreach line $pattern {
        if {[llength $line] != $columns} {
            error "row $r of the bank pattern has [llength $line] units, not $columns"
        }
        set c 0
        foreach bit $line {
            dict incr count $bit
            dict lappend sum $bit [list $r $c]
            incr c
        }
        incr r
    }
    dict for {bit units} $sum {
        if {[dict get $count $bit] != (1 << $bit)} {
            error "bit $bit has [dict get $count $bit] units, not [expr {1 << $bit}]"
        }
        set rs 0
        set cs 0
        foreach unit $units {
            lassign $unit ur uc
            incr rs [expr {2 * $ur - ($rows - 1)}]
            incr cs [expr {2 * $uc - ($columns - 1)}]
        }
        if {$rs || $cs} {
            error "bit $bit is not centred on the array"
        }
    }

    # lane k lies above core row k, with its upper and lower wire
    set wires [dict create]
    set r 0
    foreach line $pattern directions $reach {
        foreach bit [lsort -unique $line] {
            if {![dict exists $directions $bit]} {
                error "core row $r has bit $bit but no lane for it"
            }
        }
        dict for {bit direction} $directions {
            if {$bit ni $line} {
                error "core row $r reaches a lane for bit $bit, which it does not hold"
            }
            set key [expr {$direction eq "up" ? [list $r lower] : [list [expr {$r + 1}] upper]}]
            if {[dict exists $wires $key]} {
                error "lane [lindex $key 0] has two nets on its [lindex $key 1] wire"
            }
            dict set wires $key $bit
        }
        incr r
    }
    return $wires
}

#------------------------------------------------------------------------------
# Transistors
#------------------------------------------------------------------------------

# Kit transistor without a guard ring, centred at x y, with w the finger
# width. The source and drain stripes are read from the drawn outline,
# because the kit widens the finger pitch of tall devices. Returns the
# stripes, fingers and the two gate rows.
proc transistor {name device w l nf x y} {
    set parameters [list w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf $nf guard 0]
    lassign [place $name $device $parameters $x $y] left bottom right top
    set inset [expr {[string match *pfet* $device] ? 325 : 145}]
    set span [expr {$right - $left - 2 * $inset}]
    if {$span % $nf || ($span / $nf) % 5} {
        error "$name is drawn [expr {$right - $left}] nm wide, which $nf fingers do not divide"
    }
    set pitch [expr {$span / $nf}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$left + $inset + $k * $pitch}]
    }
    set fingers [lmap a [lrange $stripes 0 end-1] b [lrange $stripes 1 end] {expr {($a + $b) / 2}}]
    set gate_y [expr {$w / 2 + [kit_rule gate_to_polycont]}]
    dict create x $x y $y w $w nf $nf stripes $stripes fingers $fingers pitch $pitch \
        top [expr {$y + $gate_y}] bottom [expr {$y - $gate_y}] outline [list $left $bottom $right $top]
}

# Gate contacts padded, because the kit's metal1 over a lone contact is
# below the least area
proc pad_gates {device} {
    foreach row {top bottom} {
        foreach fx [contacted $device $row] {
            centred m1 $fx [dict get $device $row] 400 230
        }
    }
}

# A lone finger has gate contacts on both rows. Several fingers alternate,
# the first on the bottom row.
proc contacted {device row} {
    set result {}
    set k 0
    foreach x [dict get $device fingers] {
        if {[dict get $device nf] == 1 || ($k % 2 == 0) == ($row eq "bottom")} {
            lappend result $x
        }
        incr k
    }
    return $result
}

# Metal1 bar over a gate row, stretched to x, with a via1 there
proc gate_bar {device row x} {
    set xs [contacted $device $row]
    set y [dict get $device $row]
    rect m1 [expr {min([lindex $xs 0] - 145, $x - 160)}] [expr {$y - 115}] \
            [expr {max([lindex $xs end] + 145, $x + 160)}] [expr {$y + 115}]
    centred m2 $x $y 260 320
    stripe_via $x $y horizontal
}

proc via1 {x y} {
    centred m1 $x $y 260 320
    centred m2 $x $y 260 320
    via via1 $x $y
}

# Stripe down or up to a tap strip on metal2
proc to_tap {x y tap_y} {
    via1 $x $y
    rect m2 [expr {$x - 130}] [expr {min($y, $tap_y)}] [expr {$x + 130}] [expr {max($y, $tap_y)}]
    via1 $x $tap_y
}

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

proc build {} {
    global cell sizes gds part pattern column_gap lane_single lane_double wire_width wire_inset sheet_margin

    set wanted [dict create bank.side length bank.l_switch length bank.w_inv_n length bank.l_inv_n length \
        bank.w_inv_p length bank.l_inv_p length]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set wanted bank.w_tg$bit length
        dict set wanted bank.nf_tg$bit count
        dict set wanted bank.w_vss$bit length
        dict set wanted bank.nf_vss$bit count
    }
    set size [read_sizes $sizes $wanted]
    set side [dict get $size bank.side]
    set length [dict get $size bank.l_switch]
    in_range bank.side $side 2000 10000
    in_range bank.l_switch $length 150 500
    foreach name {w_inv_n w_inv_p} {
        in_range bank.$name [dict get $size bank.$name] 420 2000
    }
    foreach name {l_inv_n l_inv_p} {
        in_range bank.$name [dict get $size bank.$name] 150 500
    }
    if {($side / 2) % 5} {
        error "bank.side = [expr {$side / 1000.0}] um has no centre on the 5 nm grid"
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set nf [dict get $size bank.nf_tg$bit]
        set width [dict get $size bank.w_tg$bit]
        if {$nf < 1 || ($nf > 1 && $nf % 2)} {
            error "bank.nf_tg$bit = $nf is neither 1 nor an even count"
        }
        if {$width % $nf || ($width / $nf) % 10} {
            error "bank.w_tg$bit / $nf = [expr {$width / 1000.0 / $nf}] um is not a multiple of 0.01 um"
        }
        set finger($bit) [expr {$width / $nf}]
        in_range "bank.w_tg$bit / nf" $finger($bit) 420 12000
        if {[dict get $size bank.nf_vss$bit] != 1} {
            error "bank.nf_vss$bit = [dict get $size bank.nf_vss$bit], but the VSS switch is drawn as one finger"
        }
        in_range bank.w_vss$bit [dict get $size bank.w_vss$bit] 420 2000
    }
    set wires [plan]

    drc off
    crashbackups stop
    cellname rename (UNNAMED) $cell

    #--------------------------------------------------------------------------
    # Array rows and lanes
    #--------------------------------------------------------------------------

    set core_rows [llength $pattern]
    set core_columns [llength [lindex $pattern 0]]
    set rows [expr {$core_rows + 2}]
    set columns [expr {$core_columns + 2}]

    # lane k lies between array rows k and k + 1, counted from the top
    set gaps {}
    for {set lane 0} {$lane <= $core_rows} {incr lane} {
        set both [expr {[dict exists $wires [list $lane upper]] && [dict exists $wires [list $lane lower]]}]
        lappend gaps [expr {$both ? $lane_double : $lane_single}]
    }
    set height [expr {$rows * $side + [tcl::mathop::+ {*}$gaps]}]

    set array_bottom 600

    set row_y {}
    set y [expr {$array_bottom + $height - $side / 2}]
    for {set r 0} {$r < $rows} {incr r} {
        lappend row_y $y
        if {$r < $rows - 1} {
            set y [expr {$y - $side - [lindex $gaps $r]}]
        }
    }
    # wire y of each lane
    set lane_wire [dict create]
    for {set lane 0} {$lane <= $core_rows} {incr lane} {
        set top [expr {[lindex $row_y $lane] - $side / 2}]
        set bottom [expr {[lindex $row_y [expr {$lane + 1}]] + $side / 2}]
        foreach position {upper lower} {
            if {![dict exists $wires [list $lane $position]]} {
                continue
            }
            if {[lindex $gaps $lane] == $lane_single} {
                set wy [expr {($top + $bottom) / 2}]
            } elseif {$position eq "upper"} {
                set wy [expr {$top - $wire_inset}]
            } else {
                set wy [expr {$bottom + $wire_inset}]
            }
            dict set lane_wire [list $lane $position] $wy
        }
    }

    #--------------------------------------------------------------------------
    # Switch rows
    #--------------------------------------------------------------------------

    # rows from the bottom: VDD tap, inverter pMOS, inverter nMOS, VSS tap,
    # VSS switches, transmission-gate nMOS, transmission-gate pMOS, VDD tap
    set w_tg 0
    set w_s 0
    for {set bit 0} {$bit < 4} {incr bit} {
        set w_tg [expr {max($w_tg, $finger($bit))}]
        set w_s [expr {max($w_s, [dict get $size bank.w_vss$bit])}]
    }
    set w_n [dict get $size bank.w_inv_n]
    set w_p [dict get $size bank.w_inv_p]
    set y_vdd_low 600
    set y_ps  [expr {$y_vdd_low + 145 + 300 + $w_p / 2 + 390}]
    set y_ns  [expr {$y_ps + $w_p / 2 + 390 + 1000 + $w_n / 2 + 390}]
    set y_vss [expr {$y_ns + $w_n / 2 + 390 + 300 + 145}]
    set y_s   [expr {($y_vss + 145 + 300 + $w_s / 2 + 390 + 9) / 10 * 10}]
    set y_tn  [expr {($y_s + $w_s / 2 + 390 + 600 + $w_tg / 2 + 390 + 9) / 10 * 10}]
    set y_tp  [expr {$y_tn + $w_tg + 1200}]
    set y_vdd_high [expr {$y_tp + $w_tg / 2 + 390 + 300 + 145}]
    set y_mid [expr {$y_ps + $w_p / 2 + 390 + 500}]

    # one slice a bit, LSB on the left, from the VDD column and VG's edge
    set x_vdd 800
    set x [expr {$x_vdd + 1000}]
    set slices {}
    set bars {}

    # T bar of each bit wanted about the pMOS row's middle
    set bar_offsets {-1200 -400 400 1200}
    for {set bit 0} {$bit < 4} {incr bit} {
        set nf [dict get $size bank.nf_tg$bit]
        set w $finger($bit)
        set reach_y [expr {$w / 30 * 10}]
        set c_nb [expr {$x + 200}]

        # transmission gate, its stripes T and VG in turn from the left
        set stripe0 [expr {$c_nb + 600}]
        set probe [transistor probe$bit sky130_fd_pr__nfet_01v8 $w $length $nf 0 $y_tn]
        set centre [expr {$stripe0 - [lindex [dict get $probe stripes] 0]}]
        select cell probe$bit
        delete
        select clear
        set tn [transistor tn$bit sky130_fd_pr__nfet_01v8 $w $length $nf $centre $y_tn]
        set tp [transistor tp$bit sky130_fd_pr__pfet_01v8 $w $length $nf $centre $y_tp]
        if {[dict get $tn stripes] ne [dict get $tp stripes]} {
            error "the transmission gate of bit $bit has unequal stripes in its nMOS and pMOS"
        }
        set stripes [dict get $tn stripes]
        set c_b [expr {[lindex $stripes end] + 600}]

        # VSS switch under the first T stripe, inverter and buffer below
        set s [transistor s$bit sky130_fd_pr__nfet_01v8 [dict get $size bank.w_vss$bit] $length 1 \
            [expr {$stripe0 + 220}] $y_s]
        set l_n [dict get $size bank.l_inv_n]
        set l_p [dict get $size bank.l_inv_p]
        set in [transistor in$bit sky130_fd_pr__nfet_01v8 $w_n $l_n 1 [expr {$c_nb + 220}] $y_ns]
        set ip [transistor ip$bit sky130_fd_pr__pfet_01v8 $w_p $l_p 1 [expr {$c_nb + 220}] $y_ps]
        set bn [transistor bn$bit sky130_fd_pr__nfet_01v8 $w_n $l_n 1 [expr {$c_b - 220}] $y_ns]
        set bp [transistor bp$bit sky130_fd_pr__pfet_01v8 $w_p $l_p 1 [expr {$c_b - 220}] $y_ps]
        foreach device [list $tn $tp $in $ip $bn $bp $s] {
            pad_gates $device
        }
        foreach device [list $in $ip] {
            if {[lindex [dict get $device stripes] 0] != $c_nb} {
                error "the inverter of bit $bit misses its NB column"
            }
        }
        foreach device [list $bn $bp] {
            if {[lindex [dict get $device stripes] 1] != $c_b} {
                error "the buffer of bit $bit misses its B column"
            }
        }
        if {[lindex [dict get $s stripes] 0] != $stripe0} {
            error "the VSS switch of bit $bit misses its T stripe"
        }
        if {$c_b - $c_nb < 1440} {
            error "the slice of bit $bit is too narrow for its inverter and buffer"
        }

        # T stripes down to the VSS switch, VG stripes between the gates
        set k 0
        foreach sx $stripes {
            if {$k % 2 == 0} {
                set low [expr {$k == 0 ? $y_s : $y_tn - $reach_y}]
                rect m2 [expr {$sx - 130}] [expr {$low - 160}] [expr {$sx + 130}] [expr {$y_tp + $reach_y + 160}]
            } else {
                rect m2 [expr {$sx - 130}] [expr {$y_tn - $reach_y - 160}] [expr {$sx + 130}] [expr {$y_tp + $reach_y + 160}]
            }
            foreach y [list [expr {$y_tn - $reach_y}] [expr {$y_tn + $reach_y}] [expr {$y_tp - $reach_y}] [expr {$y_tp + $reach_y}]] {
                stripe_via $sx $y vertical
            }
            incr k
        }
        stripe_via $stripe0 $y_s vertical

        # T bar, with the feed's landing left of the first stripe. The feed
        # runs to the crossbar on metal4, clear of the other feeds and of the
        # lanes that reach further left.
        set y_bar ""
        set want [expr {$y_tp + [lindex $bar_offsets $bit]}]
        for {set y [expr {$y_tp - $reach_y + 400}]} {$y <= $y_tp + $reach_y - 400} {incr y 100} {
            set clear 1
            foreach taken $bars {
                if {abs($y - $taken) < 800} {
                    set clear 0
                }
            }
            dict for {key other} $wires {
                if {$other <= $bit && abs($y - [dict get $lane_wire $key]) < 800} {
                    set clear 0
                }
            }
            if {$clear && ($y_bar eq "" || abs($y - $want) < abs($y_bar - $want))} {
                set y_bar $y
            }
        }
        if {$y_bar eq ""} {
            error "the feed of T$bit finds no track clear of the lanes"
        }
        lappend bars $y_bar
        set t_xs {}
        set k 0
        foreach sx $stripes {
            if {$k % 2 == 0} {
                lappend t_xs $sx
                via2 $sx $y_bar vertical
            }
            incr k
        }
        set landing [expr {$stripe0 - 500}]
        rect m3 [expr {$landing - 190}] [expr {$y_bar - 165}] [expr {[lindex $t_xs end] + 165}] [expr {$y_bar + 165}]
        via3 $landing $y_bar horizontal

        # gates: NB on the left column, B on the right
        gate_bar $tp top $c_nb
        gate_bar $tp bottom $c_nb
        gate_bar $tn top $c_b
        gate_bar $tn bottom $c_b
        gate_bar $s bottom $c_nb
        rect m2 [expr {$c_nb - 130}] [expr {$y_ps - 160}] [expr {$c_nb + 130}] [expr {[dict get $tp top] + 160}]
        rect m2 [expr {$c_b - 130}] [expr {$y_ps - 160}] [expr {$c_b + 130}] [expr {[dict get $tn top] + 160}]

        # inverter CODE to NB, buffer NB to B, sources on the taps
        foreach {device tap} [list $in $y_vss $ip $y_vdd_low] {
            lassign [dict get $device stripes] left right
            via1 $left [dict get $device y]
            to_tap $right [dict get $device y] $tap
        }
        foreach {device tap} [list $bn $y_vss $bp $y_vdd_low] {
            lassign [dict get $device stripes] left right
            to_tap $left [dict get $device y] $tap
            via1 $right [dict get $device y]
        }
        to_tap [lindex [dict get $s stripes] 1] $y_s $y_vss
        foreach {n p} [list $in $ip $bn $bp] {
            set fx [lindex [dict get $n fingers] 0]
            rect m1 [expr {$fx - 145}] [expr {[dict get $p top] - 115}] [expr {$fx + 145}] [expr {[dict get $n bottom] + 115}]
        }
        set bx [expr {[lindex [dict get $bn fingers] 0] - 400}]
        rect m1 [expr {$bx - 160}] [expr {$y_mid - 130}] [lindex [dict get $bn fingers] 0] [expr {$y_mid + 130}]
        stripe_via $bx $y_mid horizontal
        rect m2 [expr {$c_nb - 130}] [expr {$y_mid - 130}] [expr {$bx + 160}] [expr {$y_mid + 130}]

        # CODE from the inverter's lower gate row down to the cell's edge
        set code_x [expr {$c_nb - 220}]
        set fx [lindex [dict get $ip fingers] 0]
        set code_y [dict get $ip bottom]
        rect m1 [expr {$code_x - 160}] [expr {$code_y - 130}] $fx [expr {$code_y + 130}]
        stripe_via $code_x $code_y horizontal
        rect m2 [expr {$code_x - 130}] 0 [expr {$code_x + 130}] [expr {$code_y + 160}]

        lappend slices [dict create bit $bit stripes $stripes y_bar $y_bar landing $landing code_x $code_x]
        set x [expr {$c_b + 800}]
    }
    set switch_right [expr {$x + 200}]

    #--------------------------------------------------------------------------
    # VG, wells and taps
    #--------------------------------------------------------------------------

    set vg_y $y_tn
    set vg_right 0
    foreach slice $slices {
        set k 0
        foreach sx [dict get $slice stripes] {
            if {$k % 2} {
                via2 $sx $vg_y vertical
                set vg_right [expr {max($vg_right, $sx)}]
            }
            incr k
        }
    }
    rect m3 0 [expr {$vg_y - 200}] [expr {$vg_right + 165}] [expr {$vg_y + 200}]

    set tap_left [expr {$x_vdd - 500}]
    tap_strip nsd nsc $tap_left $switch_right $y_vdd_low
    tap_strip psd psc $tap_left $switch_right $y_vss
    tap_strip nsd nsc $tap_left $switch_right $y_vdd_high
    rect nwell [expr {$tap_left - 180}] [expr {$y_vdd_low - 145 - 180}] [expr {$switch_right + 180}] \
        [expr {$y_ps + $w_p / 2 + 500}]
    rect nwell [expr {$tap_left - 180}] [expr {$y_tp - $w_tg / 2 - 400}] [expr {$switch_right + 180}] \
        [expr {$y_vdd_high + 145 + 180}]
    to_tap $x_vdd $y_vdd_low $y_vdd_high
    set switch_top [expr {$y_vdd_high + 145 + 180}]

    #--------------------------------------------------------------------------
    # MIM array
    #--------------------------------------------------------------------------

    # crossbar columns of T0 to T3 between the switches and the array
    set cross_x {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend cross_x [expr {$switch_right + 600 + $bit * 800}]
    }
    set array_left [expr {[lindex $cross_x end] + 200 + 1400}]
    set column_x {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend column_x [expr {$array_left + $side / 2 + $c * ($side + $column_gap)}]
    }

    # units: ring dummies tied to their own bottom-plate contact
    set lane_reach [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set placed [unit u${r}_$c $side [lindex $column_x $c] [lindex $row_y $r]]
            lassign [dict get $placed strip] sx1 sy1 sx2 sy2
            set cx [lindex $column_x $c]
            set cy [lindex $row_y $r]
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
                rect m4 $cx [expr {$cy - 200}] [expr {[lindex [dict get $placed pad] 0] + 100}] [expr {$cy + 200}]
                continue
            }
            set bit [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
            set direction [dict get [lindex $::reach [expr {$r - 1}]] $bit]
            if {$direction eq "up"} {
                set key [list [expr {$r - 1}] lower]
                set wy [dict get $lane_wire $key]
                rect m4 [expr {$cx - $wire_width / 2}] $sy2 [expr {$cx + $wire_width / 2}] [expr {$wy + $wire_width / 2}]
            } else {
                set key [list $r upper]
                set wy [dict get $lane_wire $key]
                rect m4 [expr {$cx - $wire_width / 2}] [expr {$wy - $wire_width / 2}] [expr {$cx + $wire_width / 2}] $sy1
            }
            set reached [expr {[dict exists $lane_reach $key] ? [dict get $lane_reach $key] : $cx}]
            dict set lane_reach $key [expr {max($reached, $cx)}]
        }
    }

    # Bottom plates on a comb of metal3, a strip a row joined at the right.
    # The lanes run over the slots, which keeps their wires off CMP, since
    # a wire's coupling to CMP would add to its own group alone.
    set sheet_left [expr {$array_left - $sheet_margin}]
    set spine_left [expr {[lindex $column_x end] + $side / 2 + 560}]
    set sheet_right [expr {$spine_left + 300 + $sheet_margin}]
    set sheet_bottom [expr {$array_bottom - $sheet_margin}]
    set sheet_top [expr {$array_bottom + $height + $sheet_margin}]
    foreach y $row_y {
        set low [expr {$y == [lindex $row_y end] ? $sheet_bottom : $y - $side / 2 - 200}]
        set high [expr {$y == [lindex $row_y 0] ? $sheet_top : $y + $side / 2 + 200}]
        rect m3 $sheet_left $low $sheet_right $high
    }
    rect m3 $spine_left $sheet_bottom $sheet_right $sheet_top

    #--------------------------------------------------------------------------
    # Lanes, crossbar and feeds
    #--------------------------------------------------------------------------

    set spans [dict create]
    dict for {key bit} $wires {
        set wy [dict get $lane_wire $key]
        set cx [lindex $cross_x $bit]
        rect m4 [expr {$cx - 200}] [expr {$wy - $wire_width / 2}] [expr {[dict get $lane_reach $key] + $wire_width / 2}] \
            [expr {$wy + $wire_width / 2}]
        via3 $cx $wy horizontal
        dict lappend spans $bit $wy
    }
    foreach slice $slices {
        set bit [dict get $slice bit]
        set cx [lindex $cross_x $bit]
        set y_bar [dict get $slice y_bar]
        rect m4 [expr {[dict get $slice landing] - 200}] [expr {$y_bar - 200}] [expr {$cx + 200}] [expr {$y_bar + 200}]
        via3 $cx $y_bar horizontal
        dict lappend spans $bit $y_bar
        set ys [dict get $spans $bit]
        rect m3 [expr {$cx - 200}] [expr {[tcl::mathfunc::min {*}$ys] - 190}] [expr {$cx + 200}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 190}]
    }

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------

    label_port VG m3 200 $vg_y 1
    label_port CMP m3 [expr {$sheet_right - 200}] [expr {($sheet_bottom + $sheet_top) / 2}] 2
    foreach slice $slices {
        set bit [dict get $slice bit]
        label_port CODE$bit m2 [dict get $slice code_x] 200 [expr {3 + $bit}]
    }
    label_port VDD m1 [expr {$tap_left + 200}] $y_vdd_low 7
    label_port VSS m1 [expr {$tap_left + 200}] $y_vss 8
    # top plates, between two vias of their crossbar column
    dict for {bit ys} $spans {
        lassign [lsort -integer $ys] low high
        label_net T$bit m3 [lindex $cross_x $bit] [expr {($low + $high) / 2}]
    }

    set width [expr {$sheet_right}]
    set top [expr {max($sheet_top, $switch_top)}]
    write_gds $part $gds
    puts "wrote $gds, [expr {$width / 1000.0}] x [expr {$top / 1000.0}] um"
}

generate $cell $part
