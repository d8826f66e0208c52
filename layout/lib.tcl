#==============================================================================
# lib.tcl   shared procedures of the layout generators
#==============================================================================

namespace eval layout {
    namespace export *

    # Sizes lie on a 10 nm grid, so that half of any size, where a device is
    # centred, stays on the kit's 5 nm manufacturing grid.
    variable size_grid 10
    variable grid      5

    # via areas as Magic draws them: the cut and its own metal enclosure
    variable via_size [dict create via1 260 via2 280 via3 320]
}

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------

# Reads the sizes file and returns the wanted sizes, given as name and kind.
# A length comes back in nm and must lie on the size grid, a count is a
# whole number.
proc layout::read_sizes {path wanted} {
    variable size_grid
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

    set missing {}
    dict for {name kind} $wanted {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "$path lacks [join $missing {, }]"
    }

    set result [dict create]
    dict for {name kind} $wanted {
        set value [dict get $found $name]
        switch -- $kind {
            length {
                dict set result $name [to_nm $name $value $size_grid]
            }
            count {
                if {![string is integer -strict $value] || $value < 0} {
                    error "$name = $value is not a whole number"
                }
                dict set result $name [expr {int($value)}]
            }
            default {
                error "unknown kind of size '$kind' for $name"
            }
        }
    }
    return $result
}

# A length in um as whole nm on the given grid
proc layout::to_nm {name value grid} {
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid} {
        error "$name = $value um is off the [expr {$grid / 1000.0}] um grid"
    }
    return $nm
}

# Range check of a length in nm, reported in um
proc layout::in_range {name value low high} {
    if {$value < $low || $value > $high} {
        error "$name = [expr {$value / 1000.0}] um is outside [expr {$low / 1000.0}] to [expr {$high / 1000.0}] um"
    }
}

#------------------------------------------------------------------------------
# Drawing (nm)
#------------------------------------------------------------------------------

proc layout::um {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc layout::centred {layer x y width height} {
    set half_width  [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
                [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Band of the given width just inside the outline x1 y1 x2 y2
proc layout::ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tap ring: 0.29 um of diffusion, li and metal1 over a 0.17 um contact row.
# The contacts stop short of the corners, where the tap and li could not
# enclose them by 0.12 um and 0.08 um in one direction.
proc layout::tap_ring {diffusion contact x1 y1 x2 y2} {
    ring $diffusion $x1 $y1 $x2 $y2 290
    ring li         $x1 $y1 $x2 $y2 290
    ring m1         $x1 $y1 $x2 $y2 290
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 500}] [expr {$y1 + 60}]  [expr {$x2 - 500}] [expr {$y1 + 230}]
        rect $layer [expr {$x1 + 500}] [expr {$y2 - 230}] [expr {$x2 - 500}] [expr {$y2 - 60}]
        rect $layer [expr {$x1 + 60}]  [expr {$y1 + 500}] [expr {$x1 + 230}] [expr {$y2 - 500}]
        rect $layer [expr {$x2 - 230}] [expr {$y1 + 500}] [expr {$x2 - 60}]  [expr {$y2 - 500}]
    }
}

# Tap strip of the same make as a ring's side, from x1 to x2 centred on y,
# for a ring's sides to join
proc layout::tap_strip {diffusion contact x1 x2 y} {
    foreach layer [list $diffusion li m1] {
        rect $layer $x1 [expr {$y - 145}] $x2 [expr {$y + 145}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 500}] [expr {$y - 85}] [expr {$x2 - 500}] [expr {$y + 85}]
    }
}

proc layout::via {type x y} {
    variable via_size
    set size [dict get $via_size $type]
    centred $type $x $y $size $size
}

# Via1 on a 0.23 um metal1 stripe, which is narrower than the via: a pad
# gives the 0.03 um enclosure along the stripe.
proc layout::stripe_via {x y direction} {
    if {$direction eq "vertical"} {
        centred m1 $x $y 260 320
    } else {
        centred m1 $x $y 320 260
    }
    via via1 $x $y
}

# Via2 with the metal2 enclosure of 0.045 um more along the direction and
# 0.025 um of metal3 all round
proc layout::via2 {x y direction} {
    if {$direction eq "vertical"} {
        centred m2 $x $y 280 370
    } else {
        centred m2 $x $y 370 280
    }
    centred m3 $x $y 330 330
    via via2 $x $y
}

# Via3 with 0.03 um more metal3 along the direction and 0.005 um of
# metal4 all round
proc layout::via3 {x y direction} {
    if {$direction eq "vertical"} {
        centred m3 $x $y 320 380
    } else {
        centred m3 $x $y 380 320
    }
    centred m4 $x $y 330 330
    via via3 $x $y
}

proc layout::label_port {name layer x y index} {
    box values [um [expr {$x - 100}]] [um [expr {$y - 100}]] [um [expr {$x + 100}]] [um [expr {$y + 100}]]
    label $name c $layer
    port make $index
}

# Label of an inner net that benches reach
proc layout::label_net {name layer x y} {
    box values [um [expr {$x - 100}]] [um [expr {$y - 100}]] [um [expr {$x + 100}]] [um [expr {$y + 100}]]
    label $name c $layer
}

proc layout::internal_nm {value} {
    expr {round([magic::i2u $value] * 1000.0)}
}

proc layout::kit_rule {name} {
    expr {round([dict get $sky130::ruleset $name] * 1000.0)}
}

#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------

# Places a kit device through its generator with the centre of its outline
# at x y and returns the outline. Every generated device used here is drawn
# symmetric about its own origin.
proc layout::place {instance device parameters x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$parameters
    if {[instance list celldef $instance] eq ""} {
        error "$device $instance was not placed"
    }
    lassign [outline $instance] left bottom right top
    shift $instance [expr {$x - ($left + $right) / 2}] [expr {$y - ($bottom + $top) / 2}]
}

proc layout::outline {instance} {
    select cell $instance
    set result [lmap value [box values] {internal_nm $value}]
    select clear
    return $result
}

# Moves an instance by dx dy and returns its new outline
proc layout::shift {instance dx dy} {
    variable grid
    if {$dx % $grid || $dy % $grid} {
        error "$instance would move by $dx, $dy nm, off the $grid nm grid"
    }
    lassign [outline $instance] left bottom right top
    select cell $instance
    box values [um $left] [um $bottom] [um $right] [um $top]
    move to [um [expr {$left + $dx}]] [um [expr {$bottom + $dy}]]
    select clear
    outline $instance
}

# Transistor without its own guard ring, centred at x y. The gate contacts
# of each row in bars are joined by a metal1 bar. Returns the terminals: x
# of every source or drain stripe, from left to right, x of every finger,
# and y of the two gate rows.
proc layout::mos {instance device w l nf x y {bars {top bottom}}} {
    set gate_to_diffcont [kit_rule gate_to_diffcont]
    set gate_to_polycont [kit_rule gate_to_polycont]
    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    set parameters [list w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf $nf guard 0]
    set outline [place $instance $device $parameters $x $y]

    # Outline expected from the kit's rules, which the terminals rely on. The
    # kit draws a pMOS device's own n-well, up to 0.18 um past the rest.
    set end [expr {$gate_to_diffcont + [kit_rule contact_size] / 2 + [kit_rule diff_surround]}]
    set reach [expr {$gate_to_polycont + [kit_rule contact_size] / 2 + [kit_rule poly_surround]}]
    lassign $outline left bottom right top
    set width [expr {($nf - 1) * $pitch + $l + 2 * $end}]
    set height [expr {$w + 2 * $reach}]
    set well_x [expr {$right - $left - $width}]
    set well_y [expr {$top - $bottom - $height}]
    if {$well_x < 0 || $well_x > 360 || $well_y < 0 || $well_y > 360} {
        error "$instance is drawn [expr {$right - $left}] x [expr {$top - $bottom}] nm, the rules give $width x $height nm"
    }

    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + (2 * $k - $nf) * $pitch / 2}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$x + (2 * $k + 1 - $nf) * $pitch / 2}]
    }
    set gate_y [expr {$w / 2 + $gate_to_polycont}]

    # gate bars over the contact pads of the rows asked for
    set pad [expr {max($l - 2 * [kit_rule poly_surround], [kit_rule contact_size]) / 2 + 60}]
    foreach bar $bars {
        set row [expr {$bar eq "top" ? $y + $gate_y : $y - $gate_y}]
        rect m1 [expr {[lindex $fingers 0] - $pad}] [expr {$row - 115}] \
                [expr {[lindex $fingers end] + $pad}] [expr {$row + 115}]
    }

    dict create x $x y $y w $w l $l nf $nf pitch $pitch outline $outline \
        stripes $stripes fingers $fingers \
        top [expr {$y + $gate_y}] bottom [expr {$y - $gate_y}]
}

# Stripes of a transistor: the even ones counted from the left, or the odd
proc layout::stripes {device parity} {
    set result {}
    set k 0
    foreach x [dict get $device stripes] {
        if {($k % 2 == 0) == ($parity eq "even")} {
            lappend result $x
        }
        incr k
    }
    return $result
}

# Via1 on every stripe of a parity at y
proc layout::tap_stripes {device parity y} {
    foreach x [stripes $device $parity] {
        stripe_via $x $y vertical
    }
}

# Via1 on every finger of a gate row
proc layout::tap_gates {device row} {
    foreach x [dict get $device fingers] {
        stripe_via $x [dict get $device $row] horizontal
    }
}

# Offset of the two tracks over a transistor's diffusion
proc layout::track_offset {device} {
    expr {[dict get $device w] / 20 * 5}
}

# MIM capacitor with its capm centred at x y. The bottom plate is metal3
# over the whole outline, 0.2 um past the capm and further on the right
# under the plate's own contact, and the top plate is the metal4 over the
# capm contact, a strip of the given percent of the width about the centre.
proc layout::mim {instance w l x y {coverage 100}} {
    set parameters [list w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] ccov $coverage]
    set outline [place $instance sky130_fd_pr__cap_mim_m3_1 $parameters $x $y]
    set left [lindex $outline 0]
    set outline [shift $instance [expr {$x - ($left + 200 + $w / 2)}] 0]
    set capm [list [expr {$x - $w / 2}] [expr {$y - $l / 2}] [expr {$x + $w / 2}] [expr {$y + $l / 2}]]
    lassign $capm left bottom right top
    set contact [expr {max(($w - 400) * $coverage / 100, 320) / 2 + 5}]
    dict create outline $outline capm $capm \
        top_plate [list [expr {$x - $contact}] [expr {$bottom + 195}] [expr {$x + $contact}] [expr {$top - 195}]]
}

# High-resistance poly resistor of width 1.41 um centred at x y. Returns the
# metal1 boxes of its two heads, each 2.1 um long.
proc layout::resistor {instance l x y} {
    set outline [place $instance sky130_fd_pr__res_high_po_1p41 [list w 1.41 l [expr {$l / 1000.0}] guard 0] $x $y]
    lassign $outline left bottom right top
    dict create outline $outline x $x \
        high [list [expr {$x - 655}] [expr {$top - 2135}] [expr {$x + 655}] [expr {$top - 30}]] \
        low  [list [expr {$x - 655}] [expr {$bottom + 30}] [expr {$x + 655}] [expr {$bottom + 2135}]]
}

#------------------------------------------------------------------------------
# Common-centroid arrays
#------------------------------------------------------------------------------

# Rows of units of two sides A and B, ABBA and BAAB in turn, with a dummy D
# at both ends of every row. Each row must hold both sides equally and in
# whole ABBA groups.
proc layout::centroid_rows {units rows} {
    if {![string is integer -strict $units] || $units < 1} {
        error "a side needs a whole number of units of 1 or more, got '$units'"
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "an array needs a whole number of rows of 1 or more, got '$rows'"
    }
    if {$units % (2 * $rows)} {
        error "$units units a side cannot be balanced in $rows ABBA rows"
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set group [expr {$row % 2 ? {B A A B} : {A B B A}}]
        set line D
        for {set k 0} {$k < $units / $rows / 2} {incr k} {
            lappend line {*}$group
        }
        lappend line D
        lappend result $line
    }
    return $result
}

# Rows of units of side A about one unit of side B at the array's centre,
# with a dummy D at both ends of every row. The units lie in the most
# nearly square grid of odd rows, so that B and the mean of A coincide
# wherever the columns are odd too.
proc layout::centred_rows {units} {
    if {![string is integer -strict $units] || $units < 1} {
        error "side A needs a whole number of units of 1 or more, got '$units'"
    }
    set total [expr {$units + 1}]
    set rows 1
    for {set count 3} {$count * $count <= $total} {incr count 2} {
        if {$total % $count == 0} {
            set rows $count
        }
    }
    set columns [expr {$total / $rows}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set line D
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [expr {$row == ($rows - 1) / 2 && $column == ($columns - 1) / 2 ? "B" : "A"}]
        }
        lappend line D
        lappend result $line
    }
    return $result
}

# Centres of every unit of the rows, about the array's centre, as kind,
# row, column, x and y. Units are unit_width wide, dummies dummy_width, and
# gap apart.
proc layout::array_positions {rows unit_width dummy_width gap row_pitch} {
    set count [llength $rows]
    set result {}
    set row 0
    foreach line $rows {
        set widths [lmap kind $line {expr {$kind eq "D" ? $dummy_width : $unit_width}}]
        set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $line] - 1)}]
        set x [expr {-$total / 2}]
        set y [expr {($row - ($count - 1) / 2.0) * $row_pitch}]
        set column 0
        foreach kind $line width $widths {
            lappend result [list $kind $row $column [expr {$x + $width / 2}] [expr {round($y)}]]
            set x [expr {$x + $width + $gap}]
            incr column
        }
        incr row
    }
    return $result
}

# Mean x and y of the units of one kind
proc layout::centroid {positions kind} {
    set xs {}
    set ys {}
    foreach position $positions {
        lassign $position found - - x y
        if {$found eq $kind} {
            lappend xs $x
            lappend ys $y
        }
    }
    if {![llength $xs]} {
        error "the array holds no unit of kind $kind"
    }
    list [expr {double([tcl::mathop::+ {*}$xs]) / [llength $xs]}] \
         [expr {double([tcl::mathop::+ {*}$ys]) / [llength $ys]}]
}

# Places the array with its centre at x y: units of the given fingers,
# dummies of one finger, all of width w and length l. A's gates are joined
# on the upper contact row and B's on the lower one. Returns each unit's
# kind, row and terminals.
proc layout::place_array {prefix device w l fingers rows gap row_pitch x y} {
    set pitch [expr {$l + 2 * [kit_rule gate_to_diffcont]}]
    set end [expr {$l + 2 * ([kit_rule gate_to_diffcont] + [kit_rule contact_size] / 2 + [kit_rule diff_surround])}]
    set unit_width [expr {($fingers - 1) * $pitch + $end}]
    set units {}
    foreach position [array_positions $rows $unit_width $end $gap $row_pitch] {
        lassign $position kind row column cx cy
        set nf [expr {$kind eq "D" ? 1 : $fingers}]
        set name $prefix[string tolower $kind]_${row}_$column
        set bars [dict get {A top B bottom D top} $kind]
        set placed [mos $name $device $w $l $nf [expr {$x + $cx}] [expr {$y + $cy}] $bars]
        lappend units [dict merge $placed [dict create kind $kind row $row column $column]]
    }
    return $units
}

#------------------------------------------------------------------------------
# Cell output
#------------------------------------------------------------------------------

# Writes the GDS through a partial file, renamed only once it is complete
proc layout::write_gds {part gds} {
    file mkdir [file dirname $gds]
    gds write $part
    file rename -force $part $gds
}

# Runs the generator's build. On an error the partial file goes, and Magic
# exits non-zero, so that make stops.
proc layout::generate {cell part} {
    if {[catch {uplevel #0 build} message]} {
        puts stderr "$cell: $message"
        file delete -force $part
        exit 1
    }
    quit -noprompt
}
