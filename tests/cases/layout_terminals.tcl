#==============================================================================
# layout_terminals.tcl   kit devices wired at the library's terminals
#==============================================================================

source [file join $::env(PROJECT_ROOT) layout lib.tcl]
namespace import layout::*

drc off
crashbackups stop
cellname rename (UNNAMED) terminals

# four fingers: drains on the even stripes, sources on the odd, gate from
# the top row
set device [mos unit sky130_fd_pr__nfet_01v8 2000 1000 4 0 0]
foreach {parity y net} {even 500 D odd -500 S} {
    set xs [stripes $device $parity]
    foreach x $xs {
        stripe_via $x $y vertical
    }
    rect m2 [expr {[lindex $xs 0] - 160}] [expr {$y - 160}] [expr {[lindex $xs end] + 160}] [expr {$y + 160}]
    label_net $net m2 [lindex $xs 0] $y
}
set x [lindex [dict get $device fingers] 0]
stripe_via $x [dict get $device top] horizontal
label_net G m2 $x [dict get $device top]

# MIM, a pad and a label on each plate
set cap [mim cap 5000 4000 20000 0]
lassign [dict get $cap top_plate] left bottom right top
centred m4 [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}] 600 600
label_net TOP m4 [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]
lassign [dict get $cap outline] left bottom right top
rect m3 $left [expr {$bottom + 500}] [expr {$left + 300}] [expr {$bottom + 1300}]
label_net BOT m3 [expr {$left + 150}] [expr {$bottom + 900}]

# resistor, a pad and a label on each head
set resistor [resistor res 4760 -10000 0]
foreach head {high low} net {RH RL} {
    lassign [dict get $resistor $head] left bottom right top
    rect m1 $left $bottom $right $top
    label_net $net m1 [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]
}

extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o terminals.spice
quit -noprompt
