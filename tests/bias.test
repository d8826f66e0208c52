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
    list [regexp -line {^\.subckt bias VDD VSS VREF VREF_F VREF_F1 IB_A0 IB_OA1 IB_OA2 VGA$} $text] \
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
# Supply detector at tt
#------------------------------------------------------------------------------

set detector [spice::values [spice::bench bench/detector.sp $netlist $tt [file join $folder detector]] \
    {v_det_v t_delay_us vth_n_v vth_p_v i_det_ua}]

# Drop of a diode below its threshold in weak inversion, n V_T ln(I_th / I)
# with I_th = 2 n mu C_ox (W/L) V_T^2 and n = 1.4 at 27 C
proc weak_drop {mu_cox device current} {
    lassign $device - width length
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set i_th [expr {2.0 * 1.4 * $mu_cox * $width / $length * $vt * $vt}]
    expr {1.4 * $vt * log($i_th / $current)}
}

# Both diodes carry a det_k-th of the pull-up unit at the threshold. The
# thresholds are ngspice's own for the two diodes, and mu C_ox is taken as
# 250 uA/V2 for the nMOS and 80 uA/V2 for the pMOS of the 4.1 nm oxide.
test bias-5.1 {threshold within 5 % of both thresholds less their weak-inversion drops} -body {
    set current [expr {[targets::positive $targets bias.i_unit] / [dict get $sizes bias.det_k]}]
    set hand [expr {[dict get $detector vth_n_v] + [dict get $detector vth_p_v] \
        - [weak_drop 250e-6 $bias::det_n $current] - [weak_drop 80e-6 $bias::det_p $current]}]
    compare::agrees $hand [dict get $detector v_det_v] 0.05
} -result 1

test bias-5.2 {predicted threshold within 10 % of ngspice} -body {
    compare::agrees [dict get $model v_det] [dict get $detector v_det_v] 0.1
} -result 1

# The capacitor charges to VDD/2 from half a unit, 5 nA, with the kit's
# nominal 2 fF/um2 and 0.15 um of edge on each unit.
test bias-5.3 {delay within 25 % of C VDD / 2 over half a unit by hand} -body {
    set side [dict get $sizes bias.ct_side]
    set c_t [expr {[dict get $sizes bias.ct_m] * 2e-15 * pow($side + 0.15, 2)}]
    set hand [expr {$c_t * [dict get $tt vdd] / 2.0 / ([targets::positive $targets bias.i_unit] / 2.0)}]
    compare::agrees [expr {$hand * 1e6}] [dict get $detector t_delay_us] 0.25
} -result 1

test bias-5.4 {predicted delay within 25 % of ngspice} -body {
    compare::agrees [expr {[dict get $model t_delay] * 1e6}] [dict get $detector t_delay_us] 0.25
} -result 1

# The stack's devices are 1 um wide, a tenth of the tables' width, and draw
# about a third more at 1.8 V than the tables give.
test bias-5.5 {predicted current of the detector's stack at 1.8 V within 40 % of ngspice} -body {
    compare::agrees [expr {[dict get $model i_det] * 1e6}] [dict get $detector i_det_ua] 0.4
} -result 1

test bias-5.6 {the predicted threshold lies below 1.62 V at every corner} -body {
    set misses {}
    dict for {name corner} $corners {
        set v_det [dict get [bias::predict $targets $sizes $corner] v_det]
        if {$v_det >= 1.62} {
            lappend misses "$name [format %.3f $v_det] V"
        }
    }
    set misses
} -result {}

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
    bias::size [targets_with bias.t_delay "bias.t_delay   -20e-6     s"]
} -returnCodes error -match glob -result {target bias.t_delay *must be positive*}

test bias-6.4 {an output current that is no multiple of the reference is refused} -body {
    bias::size [targets_with bias.i_out "bias.i_out     12e-6      A"]
} -returnCodes error -match glob -result {bias.i_out must be a whole multiple*}

test bias-6.6 {a threshold that no detector mirror reaches is refused} -body {
    bias::size [targets_with bias.v_det "bias.v_det     0.8        V"]
} -returnCodes error -match glob -result {no detector mirror up to 16 keeps the threshold at or below 0.8 V*}

test bias-6.5 {a corner without a temperature can't be predicted} -body {
    bias::predict $targets $sizes [dict remove $tt temp]
} -returnCodes error -match glob -result {*without temp*}

cleanupTests
