#==============================================================================
# supply.test   supply current of the cells against ngspice
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder   [scratch supply]
set targets  [targets::read sizer/targets/channel.txt]
set sizes    [committed_sizes]
set corners  [spice::corners signoff/channel.limits.toml]
set netlists {netlist/bias.spice netlist/tia_amp.spice netlist/aux_amp.spice}

proc simulated {corner} {
    set log [spice::bench bench/supply.sp $::netlists $corner [file join $::folder [dict get $corner name]]]
    expr {[dict get [spice::values $log idd_ma] idd_ma] * 1e-3}
}

# A0, OA_1, OA_2 and the bias cell, with the amplifiers' own currents
# scaled by the bias cell's output current at the corner
test supply-1.1 {prediction at tt within 10 %} -body {
    set corner [spice::corner $corners tt]
    set bias [bias::predict $targets $sizes $corner]
    compare::agrees [sizer::channel_supply $targets $sizes $bias] [simulated $corner] 0.1
} -result 1

test supply-1.2 {prediction at ff, 85 C, low res and 1.8 V within 10 %} -body {
    set corner [dict replace [spice::corner $corners fast] name fast_1v8 vdd 1.8]
    set bias [bias::predict $targets $sizes $corner]
    compare::agrees [sizer::channel_supply $targets $sizes $bias] [simulated $corner] 0.1
} -result 1

cleanupTests
