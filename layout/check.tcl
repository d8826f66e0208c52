#==============================================================================
# check.tcl   guard ring and VG shield check
#==============================================================================

namespace eval check {
    # The ring must be closed, because the pair's wiring crosses it on
    # metal2 and metal3 and needs no opening. Its inner edge must lie
    # closer than this to the pair's gates, so that a ring of a
    # neighbouring block does not stand in for it.
    variable reach 5000

    # The planes must reach this far past every edge of VG's metal2, more
    # than the 0.42 um from metal2 up to metal3, so that the fringe field
    # at VG's edges ends on VSS too.
    variable margin 500

    # A plane may open this far around a VG via, which holds the landing
    # pad at metal3's least area and the plane's 0.3 um spacing from it.
    variable landing 500

    # Magic writes .mag coordinates in lambda, 10 nm in sky130A.
    variable lambda 10

    # Magic types of each layer, the contacts on its plane included
    variable types [dict create \
        tap    {psubdiff psubdiffcont} \
        gate   {nmos nmoslvt nnmos mvnmos mvnnmos pmos pmoslvt pmoshvt pmosmvt mvpmos} \
        poly   {poly polycont} \
        li     {locali rlocali} \
        metal1 {metal1 rmetal1 viali via1} \
        metal2 {metal2 rmetal2 via1 via2} \
        metal3 {metal3 rmetal3 via2 via3} \
        metal4 {metal4 rmetal4 via3 via4} \
        metal5 {metal5 rm5 via4} \
        vias   {viali via1 via2 via3 via4}]

    # wires of VG off metal2, which the shield does not allow
    variable stray [dict create \
        li     {locali rlocali} \
        metal1 {metal1 rmetal1} \
        metal3 {metal3 rmetal3} \
        metal4 {metal4 rmetal4} \
        metal5 {metal5 rm5}]

    variable parts_known {ring shield}
}

#------------------------------------------------------------------------------
# Rectangles (nm, x1 y1 x2 y2)
#------------------------------------------------------------------------------

proc check::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc check::bbox {rects} {
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc check::grow {rects distance} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $distance}] [expr {$y1 - $distance}] [expr {$x2 + $distance}] [expr {$y2 + $distance}]
    }
}

proc check::intersect {first second} {
    set result {}
    foreach a $first {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $second {
            if {[overlaps $a $b]} {
                lassign $b bx1 by1 bx2 by2
                lappend result [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
                                     [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
            }
        }
    }
    return $result
}

# Parts of rects that no cutter covers
proc check::subtract {rects cutters} {
    set around [bbox $rects]
    if {$around eq ""} {
        return {}
    }
    foreach cutter $cutters {
        if {![overlaps $cutter $around]} {
            continue
        }
        lassign $cutter cx1 cy1 cx2 cy2
        set pieces {}
        foreach rect $rects {
            if {![overlaps $rect $cutter]} {
                lappend pieces $rect
                continue
            }
            lassign $rect x1 y1 x2 y2
            if {$y1 < $cy1} {
                lappend pieces [list $x1 $y1 $x2 $cy1]
            }
            if {$y2 > $cy2} {
                lappend pieces [list $x1 $cy2 $x2 $y2]
            }
            set low  [expr {max($y1, $cy1)}]
            set high [expr {min($y2, $cy2)}]
            if {$x1 < $cx1} {
                lappend pieces [list $x1 $low $cx1 $high]
            }
            if {$x2 > $cx2} {
                lappend pieces [list $cx2 $low $x2 $high]
            }
        }
        set rects $pieces
    }
    return $rects
}

proc check::inside {x y rects} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

# Lowest, then leftmost rectangle
proc check::first {rects} {
    lindex [lsort -integer -index 1 [lsort -integer -index 0 $rects]] 0
}

proc check::um {nm} {
    format %.3f [expr {$nm / 1000.0}]
}

proc check::place {rect} {
    lassign $rect x1 y1 x2 y2
    return "([um $x1], [um $y1]) to ([um $x2], [um $y2]) um"
}

#------------------------------------------------------------------------------
# Layout views
#------------------------------------------------------------------------------

# Paint and labels of a .mag file, in nm
proc check::read_mag {path} {
    variable lambda
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set scale [expr {double($lambda)}]
    set layer ""
    set paint [dict create]
    set labels {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign $words - numerator denominator
                set scale [expr {$lambda * double($numerator) / $denominator}]
            }
            << {
                set layer [lindex $words 1]
            }
            rect {
                dict lappend paint $layer [lmap value [lrange $words 1 4] {expr {round($value * $scale)}}]
            }
            rlabel -
            flabel {
                set rest [lrange $words 2 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                set box [lmap value [lrange $rest 0 3] {expr {round($value * $scale)}}]
                lappend labels [list [lindex $words end] [lindex $words 1] $box]
            }
        }
    }
    dict create paint $paint labels $labels
}

# Rectangles of the given types, or of a layer named in types
proc check::layer {view name} {
    variable types
    set wanted [expr {[dict exists $types $name] ? [dict get $types $name] : $name}]
    set result {}
    foreach type $wanted {
        if {[dict exists $view paint $type]} {
            lappend result {*}[dict get $view paint $type]
        }
    }
    return $result
}

proc check::label {view name} {
    foreach label [dict get $view labels] {
        if {[lindex $label 0] eq $name} {
            return $label
        }
    }
    error "the top cell has no $name label"
}

proc check::box_nm {rect} {
    box values {*}[lmap value $rect {format %.3fum [expr {$value / 1000.0}]}]
}

# Everything connected to the cell's own label, saved and read back. The
# net is followed from every type of the label's layer, because a label
# over a via lies on the via's own type.
proc check::net {top name scratch} {
    variable types
    lassign [label $top $name] - type rect
    set start $type
    foreach layer {poly li metal1 metal2 metal3 metal4 metal5} {
        if {$type in [dict get $types $layer]} {
            set start [join [dict get $types $layer] ,]
            break
        }
    }
    select clear
    box_nm $rect
    select net $start
    set path [file join $scratch [string tolower $name]_net]
    select save $path
    select clear
    set view [read_mag $path.mag]
    if {![llength [dict keys [dict remove [dict get $view paint] checkpaint]]]} {
        error "nothing is drawn on $type under the $name label at [place $rect]"
    }
    return $view
}

# GDS opens with a HEADER record and closes with ENDLIB, which some
# writers pad with zeros.
proc check::gds_complete {path} {
    set channel [open $path rb]
    set head [read $channel 4]
    seek $channel [expr {max(0, [file size $path] - 4096)}]
    set tail [string trimright [read $channel] \x00]
    close $channel
    expr {$head eq "\x00\x06\x00\x02" && [string range $tail end-2 end] eq "\x00\x04\x04"}
}

#------------------------------------------------------------------------------
# Guard ring
#------------------------------------------------------------------------------

# Region outside the ring: the window and a frame around it, less the
# walls, flooded from the frame by Magic's connectivity
proc check::outside {window walls scratch} {
    load ring_fill
    select top cell
    box_nm [lindex [grow [list $window] 1000] 0]
    paint metal1
    foreach wall $walls {
        box_nm $wall
        erase metal1
    }
    lassign $window x1 y1
    box_nm [list [expr {$x1 - 1000}] [expr {$y1 - 1000}] [expr {$x1 - 500}] [expr {$y1 - 500}]]
    select net metal1
    set path [file join $scratch outside]
    select save $path
    select clear
    layer [read_mag $path.mag] metal1
}

proc check::ring {nets scratch} {
    variable reach

    set vg_gates [layer [dict get $nets VG] gate]
    if {![llength $vg_gates]} {
        return [list FAIL "no pair found: no transistor has its gate on VG"]
    }
    set around [lindex [grow [list [bbox $vg_gates]] $reach] 0]
    set vref_gates {}
    foreach gate [layer [dict get $nets VREF_F] gate] {
        if {[overlaps $gate $around]} {
            lappend vref_gates $gate
        }
    }
    if {![llength $vref_gates]} {
        return [list FAIL "no pair found: no gate on VREF_F lies within [um $reach] um of the gates on VG"]
    }
    set gates [concat $vg_gates $vref_gates]
    set pair [bbox $gates]
    set found "pair found by its gates, [llength $vg_gates] on VG and [llength $vref_gates] on VREF_F, at [place $pair]"

    set window [lindex [grow [list $pair] $reach] 0]
    set walls [intersect [layer [dict get $nets VSS] tap] [list $window]]
    set outside [outside $window $walls $scratch]
    foreach gate $gates {
        lassign $gate x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        if {[inside $x $y $outside]} {
            return [list FAIL "$found, no closed p+ tap ring on VSS within [um $reach] um: the gate at ([um $x], [um $y]) um is not enclosed"]
        }
    }
    list PASS "$found, closed p+ tap ring on VSS within [um $reach] um"
}

#------------------------------------------------------------------------------
# VG shield
#------------------------------------------------------------------------------

proc check::shield {top nets} {
    variable margin
    variable landing
    variable stray
    set vg  [dict get $nets VG]
    set vss [dict get $nets VSS]

    # VG's metal2 drawn in the top cell itself, since every cell shields
    # its own wiring
    set wire [intersect [layer $vg metal2] [layer $top metal2]]
    if {![llength $wire]} {
        return [list FAIL "VG has no metal2 in the top cell"]
    }

    foreach plane {metal1 metal3} via {via1 via2} side {below above} {
        set landings [grow [layer $vg $via] $landing]
        set need [grow [subtract $wire $landings] $margin]
        set bare [subtract [subtract $need $landings] [layer $vss $plane]]
        if {[llength $bare]} {
            return [list FAIL "no VSS $plane $side VG at [place [first $bare]]"]
        }
    }

    set landings [grow [layer $vg vias] $landing]
    dict for {name types} $stray {
        set off [subtract [intersect [layer $vg $types] [layer $top $types]] $landings]
        if {[llength $off]} {
            return [list FAIL "VG runs on $name outside a via landing at [place [first $off]]"]
        }
    }

    list PASS "VG's metal2 in the top cell at [place [bbox $wire]] lies between VSS metal1 and metal3 reaching [um $margin] um past it, vias [um $landing] um clear"
}

#------------------------------------------------------------------------------
# Check
#------------------------------------------------------------------------------

proc check::run {gds cell parts scratch} {
    variable parts_known
    if {$gds eq "" || $cell eq ""} {
        error "set GDS to the layout and CELL to its top cell"
    }
    if {![file isfile $gds] || ![file readable $gds]} {
        error "layout $gds is missing or unreadable"
    }
    if {![gds_complete $gds]} {
        error "layout $gds is not a complete GDS file"
    }
    if {![llength $parts]} {
        error "no part to check, PARTS names none of $parts_known"
    }
    foreach part $parts {
        if {$part ni $parts_known} {
            error "unknown part '$part', not one of $parts_known"
        }
    }
    if {[tech name] ne "sky130A"} {
        error "Magic runs the [tech name] technology, not sky130A"
    }
    puts "checking $cell in $gds: [join $parts {, }]"

    # layout, its own paint and a flat copy
    gds read $gds
    if {[cellname list exists $cell] ne $cell} {
        error "layout $gds holds no cell $cell"
    }
    load $cell
    select top cell
    save [file join $scratch $cell]
    set top [read_mag [file join $scratch $cell.mag]]
    flatten check_flat
    load check_flat
    select top cell

    # Substrate ties count only through their own contacts, not through
    # the p-well that Magic draws around every device.
    erase pwell

    set names [expr {"ring" in $parts ? {VG VREF_F VSS} : {VG VSS}}]
    set nets [dict create]
    foreach name $names {
        dict set nets $name [net $top $name $scratch]
    }

    set results {}
    foreach part $parts {
        if {$part eq "ring"} {
            lappend results ring [ring $nets $scratch]
        } else {
            lappend results shield [shield $top $nets]
        }
    }
    return $results
}

proc check::main {} {
    global env
    set gds   [expr {[info exists env(GDS)] ? $env(GDS) : ""}]
    set cell  [expr {[info exists env(CELL)] ? $env(CELL) : ""}]
    set parts [expr {[info exists env(PARTS)] ? $env(PARTS) : "ring shield"}]
    drc off
    crashbackups stop

    set scratch [file join [pwd] check_[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set status [catch {run $gds $cell $parts $scratch} results]
    file delete -force $scratch

    if {$status} {
        puts "error: $results"
        puts FAIL
        exit 1
    }
    set verdict PASS
    foreach {part result} $results {
        lassign $result outcome text
        puts [format "%-7s %-5s %s" $part $outcome $text]
        if {$outcome ne "PASS"} {
            set verdict FAIL
        }
    }
    puts $verdict
    exit [expr {$verdict ne "PASS"}]
}

# The tests source this file for its procedures alone.
if {![info exists check::library]} {
    if {[catch {check::main} message]} {
        puts "error: $message"
        puts FAIL
        exit 1
    }
}
