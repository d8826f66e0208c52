#==============================================================================
# models.test   kit model limits that ngspice shows
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder  [scratch models]
set tt      [spice::corner [spice::corners signoff/channel.limits.toml] tt]
set sizes   [committed_sizes]
set kt4     [expr {4.0 * 1.380649e-23 * 300.15}]

set log [spice::bench tests/cases/res_xhigh_po_noise.sp netlist/bias.spice $tt [file join $folder divider]]
set values [spice::values $log {r_each en_tap en_vref}]

#------------------------------------------------------------------------------
# Body noise of res_xhigh_po
#------------------------------------------------------------------------------

# The kit writes the body of res_xhigh_po as a voltage-dependent resistor,
# which ngspice gives no thermal noise. Both cases stay listed until it does.
test models-1.1 {the divider is two 221 kOhm resistors} -body {
    near [dict get $values r_each] 221e3 0.02
} -result 1

listed_miss models-1.2 "res_xhigh_po divider noise at the tap within 20 % of sqrt(4 k T R / 2)" {
    set hand [expr {sqrt($kt4 * [dict get $values r_each] / 2.0)}]
    list [compare::agrees [dict get $values en_tap] $hand 0.2] \
        [format "%.3g V/rtHz in ngspice against %.3g by hand" [dict get $values en_tap] $hand]
}

listed_miss models-1.3 "bias cell VREF noise within 20 % of sqrt(4 k T R_div / 2)" {
    set r_div [bias::res_xhigh_po [dict get $sizes bias.w_res] [dict get $sizes bias.l_div]]
    set hand [expr {sqrt($kt4 * $r_div / 2.0)}]
    list [compare::agrees [dict get $values en_vref] $hand 0.2] \
        [format "%.3g V/rtHz in ngspice against %.3g by hand" [dict get $values en_vref] $hand]
}

cleanupTests
