#==============================================================================
# ring_cell.tcl   two gates in a substrate ring, for the layout check
#==============================================================================

source [file join $::env(PROJECT_ROOT) layout lib.tcl]
namespace import layout::*

drc off
crashbackups stop

# Options from the test, over these defaults: the distance from the gates
# to the ring's inner edge, and whether the second gate crosses the
# diffusion.
set options [dict merge {
    distance 4995
    vref     1
} $::env(RING)]
dict with options {}

load ring

# gates on VG and VREF_F across one diffusion, from x 700 to 2300
rect ndiff 0 0 3000 1000
rect poly 700 -300 850 1300
if {$vref} {
    rect poly 2150 -300 2300 1300
} else {
    rect poly 2150 1100 2300 1300
}
label_net VG poly 775 1200
label_net VREF_F poly 2225 1200

# tap ring, contacted along its lower side
set x1 [expr {700 - $distance - 290}]
set y1 [expr {-$distance - 290}]
set x2 [expr {2300 + $distance + 290}]
set y2 [expr {1000 + $distance + 290}]
ring psd $x1 $y1 $x2 $y2 290
rect psc [expr {$x1 + 500}] [expr {$y1 + 60}] [expr {$x2 - 500}] [expr {$y1 + 230}]
rect li $x1 $y1 $x2 [expr {$y1 + 290}]
label_port VSS li [expr {($x1 + $x2) / 2}] [expr {$y1 + 145}] 1

gds write $::env(OUT)
quit -noprompt
