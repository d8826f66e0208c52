#==============================================================================
# bias.test   bias cell predictions against ngspice
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join $root sizer bias.tcl]

set folder  [scratch bias]
set targets [targets::read sizer/targets/channel.txt]
set sizes   [bias::size $targets]
set netlist [write_file [file join $folder bias.spice] [bias::netlist $sizes]]
set corners [spice::corners signoff/channel.limits.toml]
set tt      [spice::corner $corners tt]
set fast    [dict replace [spice::corner $corners fast] name fast_1v8 vdd 1.8]
set figures {ia0_ua ioa1_ua ioa2_ua iref_ua idd_ua idd_own_ua vref vref_f vga ma_ratio}

proc operating_point {corner} {
    set log [spice::bench bench/bias_op.sp $::netlist $corner [file join $::folder op_[dict get $corner name]]]
    spice::values $log $::figures
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# a copy of the targets with one line replaced
proc targets_with {name line} {
    set text [regsub -line "^[string map {. \\.} $name] .*\$" [read_file sizer/targets/channel.txt] $line]
    targets::read [write_file [file join $::folder $name.txt] $text]
}

#------------------------------------------------------------------------------
# Sizes and netlist
#------------------------------------------------------------------------------

test bias-1.1 {every size is named bias.*} -body {
    lsearch -all -inline -not -glob [dict keys $sizes] bias.*
} -result {}

test bias-1.2 {the cell has its ports in order} -body {
    set text [read_file $netlist]
    list [regexp -line {^\.subckt bias VDD VSS VREF VREF_F IB_A0 IB_OA1 IB_OA2 VGA$} $text] \
         [regexp -line {^\.ends bias$} $text]
} -result {1 1}

test bias-1.3 {every element of the cell is a kit device} -body {
    set kit {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt res_xhigh_po cap_mim_m3_1}
    set odd {}
    foreach line [split [read_file $netlist] \n] {
        if {[regexp {^\s*(\*|\.|$)} $line]} {
            continue
        }
        if {![regexp {^X\S+\s.*\ysky130_fd_pr__(\w+)\y} $line -> device] || $device ni $kit} {
            lappend odd $line
        }
    }
    set odd
} -result {}

test bias-1.4 {M_a, R1 and the reference resistor's copy in the operating-point bench match the sizes} -body {
    set bench [read_file bench/bias_op.sp]
    set n [format %g [targets::positive $targets servo.n]]
    list [regexp -line "^xma .* w=[dict get $sizes bias.ma_w] l=[dict get $sizes bias.ma_l] m=$n mult=$n\$" $bench] \
         [llength [regexp -all -line -inline "^xr1\[a-z\] .* w=[dict get $sizes bias.w_res] l=[dict get $sizes bias.l_r1]\$" $bench]] \
         [regexp -line "^xrr .* w=[dict get $sizes bias.w_res] l=[dict get $sizes bias.l_rref]\$" $bench]
} -result [list 1 [dict get [committed_sizes] bias.n_r1] 1]

#------------------------------------------------------------------------------
# Against ngspice at tt
#------------------------------------------------------------------------------

set model [bias::predict $targets $sizes $tt]
set op    [operating_point $tt]

test bias-2.1 {each output current within 5 %} -body {
    lmap {name figure} {i_a0 ia0_ua i_oa1 ioa1_ua i_oa2 ioa2_ua} {
        compare::agrees [expr {[dict get $model $name] * 1e6}] [dict get $op $figure] 0.05
    }
} -result {1 1 1}

test bias-2.2 {reference current within 5 %} -body {
    compare::agrees [expr {[dict get $model i_ref] * 1e6}] [dict get $op iref_ua] 0.05
} -result 1

test bias-2.3 {supply current of the cell within 10 %} -body {
    compare::agrees [expr {[dict get $model idd_own] * 1e6}] [dict get $op idd_own_ua] 0.1
} -result 1

test bias-2.4 {R(M_a) / R1 within 10 %} -body {
    compare::agrees [dict get $model ma_ratio] [dict get $op ma_ratio] 0.1
} -result 1

test bias-2.5 {VREF and VREF_F at VDD/2 within 2 mV} -body {
    list [near [dict get $op vref] 0.9 0.002] [near [dict get $op vref_f] 0.9 0.002]
} -result {1 1}

#------------------------------------------------------------------------------
# Against ngspice at ff, 85 C, low res and 1.8 V
#------------------------------------------------------------------------------

set model_fast [bias::predict $targets $sizes $fast]
set op_fast    [operating_point $fast]

test bias-3.1 {supply current of the cell within 10 %} -body {
    compare::agrees [expr {[dict get $model_fast idd_own] * 1e6}] [dict get $op_fast idd_own_ua] 0.1
} -result 1

test bias-3.2 {supply current with the outputs within 10 %} -body {
    compare::agrees [expr {[dict get $model_fast idd] * 1e6}] [dict get $op_fast idd_ua] 0.1
} -result 1

#------------------------------------------------------------------------------
# Start-up at tt
#------------------------------------------------------------------------------

set startup [spice::values [spice::bench bench/bias_startup.sp $netlist $tt [file join $folder startup]] \
    {t_ia0_us t_ioa1_us t_ioa2_us t_vref_f_us t_por_us}]

# R(M_a) / R1 over the corners and the settling of VREF_F are rows of the
# sign-off configuration, so only the predicted pulse is compared here.
test bias-5.1 {length of the power-on pulse within 25 %} -body {
    compare::agrees [expr {[dict get $model t_por] * 1e6}] [dict get $startup t_por_us] 0.25
} -result 1

test bias-5.3 {the power-on pulse outlasts the 10 us ramp and ends by 100 us} -body {
    within [dict get $startup t_por_us] 10 100
} -result 1

#------------------------------------------------------------------------------
# Bad targets
#------------------------------------------------------------------------------

test bias-6.1 {a missing target is named} -body {
    bias::size [targets_with bias.i_div ""]
} -returnCodes error -match glob -result {target bias.i_div is missing*}

test bias-6.2 {a garbled target is refused} -body {
    bias::size [targets_with bias.c_filt "bias.c_filt    5p         F"]
} -returnCodes error -match glob -result {target bias.c_filt *is '5p', not a number}

test bias-6.3 {a negative target is refused} -body {
    bias::size [targets_with bias.t_por "bias.t_por     -20e-6     s"]
} -returnCodes error -match glob -result {target bias.t_por *must be positive*}

test bias-6.4 {an output current that is no multiple of the reference is refused} -body {
    bias::size [targets_with bias.i_out "bias.i_out     12e-6      A"]
} -returnCodes error -match glob -result {bias.i_out must be a whole multiple*}

test bias-6.5 {a corner without a temperature can't be predicted} -body {
    bias::predict $targets $sizes [dict remove $tt temp]
} -returnCodes error -match glob -result {*without temp*}

cleanupTests
