#==============================================================================
# shield_cell.tcl   VG wire between VSS planes, for the layout check
#==============================================================================

source [file join $::env(PROJECT_ROOT) layout lib.tcl]
namespace import layout::*

drc off
crashbackups stop

# Options from the test, over these defaults: the planes below and above,
# how far they reach past the wire, how far they open around each via,
# the net of the plane above, a VG run on metal4 in the top cell, and the
# VG label.
set options [dict merge {
    below     1
    above     1
    margin    500
    hole      500
    above_net VSS
    stray     0
    vg_label  1
} $::env(SHIELD)]
dict with options {}

set length 20000
set half   200

# opening of a plane about a via at x 0
proc opening {layer x size} {
    box values [um [expr {$x - $size / 2}]] [um [expr {-$size / 2}]] [um [expr {$x + $size / 2}]] [um [expr {$size / 2}]]
    erase $layer
}

#------------------------------------------------------------------------------
# Pin cell
#------------------------------------------------------------------------------

# VG's own wiring in a subcell, unshielded, which the check leaves to the
# cell: metal4 from the landing, and a metal2 stub below it
load pin
via3 $length 0 horizontal
if {!$stray} {
    rect m4 $length -200 [expr {$length + 3000}] 200
}
via3 [expr {$length + 3000}] 0 horizontal
via2 [expr {$length + 3000}] 0 horizontal
rect m2 [expr {$length + 2800}] -200 [expr {$length + 5000}] 200

#------------------------------------------------------------------------------
# Top cell
#------------------------------------------------------------------------------

load shield
box values 0 0 0 0
getcell pin child 0 0 parent 0 0

# planes, each with a tab out to the VSS tie below the wire
set x1 [expr {-$half - $margin}]
set x2 [expr {$length + $half + $margin}]
set y1 [expr {-$half - $margin}]
set y2 [expr {$half + $margin}]
if {$below} {
    rect m1 $x1 $y1 $x2 $y2
    rect m1 9000 -3000 11000 $y1
    opening m1 0 [expr {260 + 2 * $hole}]
}
if {$above} {
    rect m3 $x1 $y1 $x2 $y2
    rect m3 9000 -3000 11000 $y1
    opening m3 $length [expr {280 + 2 * $hole}]
}

# VSS tie of both planes
stripe_via 10000 -2500 horizontal
rect m2 9800 -2700 10200 -2300
if {$above_net eq "VSS"} {
    via2 10000 -2500 horizontal
}
rect m1 9000 -3000 11000 -2000
label_port VSS m1 10000 -2500 2
if {$above && $above_net ne "VSS"} {
    label_net $above_net m3 10500 -2700
}

# VG: metal2 wire, down to a metal1 pad at the left end, up to a metal3
# pad at the right end
rect m2 -$half -$half [expr {$length + $half}] $half
stripe_via 0 0 horizontal
via2 $length 0 horizontal
centred m3 $length 0 500 500
if {$stray} {
    rect m4 $length -200 [expr {$length + 3000}] 200
}
if {$vg_label} {
    label_port VG m2 [expr {$length / 2}] 0 1
}

gds write $::env(OUT)
quit -noprompt
