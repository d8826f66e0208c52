#==============================================================================
# channel.test   channel benches against hand figures
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join [pwd] bench noise_split.tcl]

set folder   [scratch channel]
set targets  [targets::read sizer/targets/channel.txt]
set sizes    [committed_sizes]
set corners  [spice::corners signoff/channel.limits.toml]
set tt       [spice::corner $corners tt]
set netlists [lmap cell {channel tia_amp bias servo aux_amp pseudo_resistor comp_bank} {file join netlist $cell.spice}]
set q        1.602176634e-19

proc bench_values {deck corner run params names {cells {}}} {
    if {$cells eq ""} {
        set cells $::netlists
    }
    set log [spice::bench $deck $cells $corner [file join $::folder $run] $params]
    set found [dict create]
    foreach name $names {
        set values {}
        foreach {- value} [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $log] {
            lappend values $value
        }
        if {[llength $values] == 0} {
            error "the bench printed no $name"
        }
        dict set found $name $values
    }
    return $found
}

#------------------------------------------------------------------------------
# Noise at tt against the three main sources by hand
#------------------------------------------------------------------------------

# At 500 kHz, C_E of 300 fF and every bank group set: the pseudo-resistor's
# shot noise at 4 nA times the kit's ratio, A0's input noise times w C_VG
# and OA_2's times w C_Z, in root sum. M_b and the rest add a little, so
# 25 % holds the sum and still catches a factor of 2 in any of the three.
test channel-1.1 {noise at 500 kHz within 25 % of the three sources by hand} -body {
    set bench [lindex [dict get [bench_values bench/noise.sp $tt noise {ileak 4e-9} in_500k_fa] in_500k_fa] end]
    set w [expr {2.0 * acos(-1) * 5e5}]
    set pr [spice::values [spice::bench bench/pseudo_resistor.sp netlist/pseudo_resistor.spice $tt [file join $folder pr]] in_p4]
    set open [spice::values [spice::bench bench/tia_open.sp netlist/tia_amp.spice $tt [file join $folder open]] en_500k]
    set aux [spice::values [spice::bench bench/aux_open.sp netlist/aux_amp.spice $tt [file join $folder aux]] en_500k_oa2]
    set model [sizer::corner_model $targets $sizes $tt [file join $folder op]]
    lassign [sizer::c_ext_bounds $targets $sizes] - c_max
    set c_vg [expr {$c_max - [targets::number $targets amp.c_wiring] + [dict get $model c_in] + [dict get $model c_f]}]
    set c_z [expr {[dict get $sizes servo.cz_m] * [amplifier::mim [dict get $sizes servo.cz_side]]}]
    set hand [expr {sqrt(pow([dict get $pr in_p4], 2) + pow([dict get $open en_500k] * $w * $c_vg, 2) \
        + pow([dict get $aux en_500k_oa2] * $w * $c_z, 2))}]
    compare::agrees $hand [expr {$bench * 1e-15}] 0.25
} -result 1

#------------------------------------------------------------------------------
# Bandwidth at tt against the sizer's loop
#------------------------------------------------------------------------------

# C_E of 30 fF at code 1: stray, C_E, C_Z and one bank unit on top of the
# bank's own switches, without the wiring estimate that the bench leaves out
test channel-2.1 {bandwidth within 25 % of the sizer's closed loop, and above beta GBW} -body {
    set bench [lindex [dict get [bench_values bench/tf.sp $tt tf {ileak 0} bw_hz] bw_hz] 0]
    set model [sizer::corner_model $targets $sizes $tt [file join $folder op]]
    lassign [sizer::c_ext_bounds $targets $sizes] c_min
    set c_ext [expr {$c_min - [targets::number $targets amp.c_wiring] + [bank::unit [bank::mim_corners] nom [dict get $sizes bank.side]]}]
    set c_vg [expr {$c_ext + [dict get $model c_in]}]
    set beta_gbw [expr {[dict get $model c_f] / ($c_vg + [dict get $model c_f]) * [dict get $model gbw]}]
    list [compare::agrees [amplifier::tia_bandwidth $model $c_vg] $bench 0.25] [expr {$bench > $beta_gbw}]
} -result {1 1}

#------------------------------------------------------------------------------
# Recovery after a code change against a hand estimate
#------------------------------------------------------------------------------

# Code 0 to 15 moves every top plate from VSS to VG, so the charge of the
# whole bank at VDD/2 lands on VG and OUT saturates. The servo takes it back
# through C_Z: OUT at its rail drives VDD/2 over R1, a current N times less
# slews VINT on C1 until C_Z has carried the charge, and the loop then
# settles from the rail to 10 mV with its own crossover. 50 % still
# catches a lost factor of 2 in either part.
test channel-4.1 {recovery at tt within 50 % of the slew and settling by hand} -body {
    foreach library {code_register iq_divider} {
        if {![file isfile build/digital/$library.so]} {
            error "build/digital/$library.so is missing; make digital builds it"
        }
    }
    set bench [lindex [dict get [bench_values bench/cosim.sp $tt cosim {} recovery_us] recovery_us] 0]
    set vdd [dict get $tt vdd]
    set mim [bank::mim_corners]
    set charge [expr {15 * [bank::unit $mim nom [dict get $sizes bank.side]] * $vdd / 2.0}]
    set c_z [expr {[dict get $sizes servo.cz_m] * [amplifier::mim [dict get $sizes servo.cz_side]]}]
    set c1 [expr {[dict get $sizes servo.c1_m] * [amplifier::mim [dict get $sizes servo.c1_side]]}]
    set slew [expr {$vdd / 2.0 / [targets::positive $targets servo.r1] / [dict get $sizes servo.n] / $c1}]
    regexp -line {^  tt +\S+ +\S+ +\S+ +\S+ +\S+ +(\S+) } [read_file netlist/report.txt] -> f_c_khz
    set hand [expr {$charge / $c_z / $slew + log($vdd / 2.0 / 0.01) / (2.0 * acos(-1) * $f_c_khz * 1e3)}]
    compare::agrees [expr {$hand * 1e6}] $bench 0.5
} -result 1

#------------------------------------------------------------------------------
# Carrier at the row's amplitude
#------------------------------------------------------------------------------

# The drive is corrected once from a first run, then scaled here in a copy,
# so that OUT's peak lands inside and just past the bench's 2 % at 1 MHz,
# where both runs are short. The correction itself lands within 0.2 % there
# (0.4007 V), so the factors keep 0.6 % from the limit.
proc carrier_peak {name factor} {
    set copy [file join $::folder carrier_$name]
    file mkdir $copy
    file copy -force bench/channel_start.inc bench/channel_op.inc $copy
    set line {let drive = $drive_v * 2 * peak / (first_high - first_low)}
    set text [read_file bench/offset_carrier.sp]
    if {[string first $line $text] < 0} {
        error "bench/offset_carrier.sp no longer sets the drive with '$line'"
    }
    write_file [file join $copy offset_carrier.sp] [string map [list $line "$line * $factor"] $text]
    if {[catch {spice::bench [file join $copy offset_carrier.sp] $::netlists $::tt [file join $::folder carrier_run_$name] {fstim 1e6}} log]} {
        if {[string match "*more than 2 % from the aim*" $log]} {
            return failed
        }
        error $log
    }
    set peak [dict get [spice::values $log out_peak_v] out_peak_v]
    if {abs($peak / (0.4 * $factor) - 1) > 0.005} {
        error "OUT reached $peak V peak, not 0.4 V times $factor"
    }
    return passed
}

test channel-5.1 {OUT's peak 1.4 % low passes, 2.2 % low or high fails} -body {
    list [carrier_peak low_in 0.984] [carrier_peak low_out 0.976] [carrier_peak high_out 1.02]
} -result {passed failed failed}

#------------------------------------------------------------------------------
# C_F of the gain row
#------------------------------------------------------------------------------

# The gain row holds the gain through the test capacitor against C_F at the
# corner, which the bench computes from the kit's MIM density and edge.
test channel-6.1 {the bench draws C_F at the sizes' amp.cf_side} -body {
    regexp -line {^\.param cf_side=(\S+)$} [read_file bench/tf.sp] -> side
    expr {$side == [dict get $sizes amp.cf_side]}
} -result 1

test channel-6.2 {the bench's C_F within 0.5 % of c_a (w + dw)^2 by hand at every corner} -body {
    set misses {}
    set side [dict get $sizes amp.cf_side]
    dict for {name corner} $corners {
        lassign [kit::mim [dict get $corner cap]] ca dw
        set hand [expr {$ca * pow($side + $dw, 2) * 1e15}]
        set bench [lindex [dict get [bench_values bench/tf.sp $corner cf_$name {ileak 0} cf_ff] cf_ff] 0]
        if {![compare::agrees $hand $bench 0.005]} {
            lappend misses "$name: [format %.2f $bench] fF against [format %.2f $hand] fF"
        }
    }
    set misses
} -result {}

#------------------------------------------------------------------------------
# Start-up over supply ramps
#------------------------------------------------------------------------------

# The failing case of the timed pulse: after a 1 ms ramp at the slow corner
# OUT settled about 2000 us after the ramp, with VREF_F 59 mV off VREF at
# 3 ms. The supply detector holds VREF_F until the ramp is over.
test channel-3.1 {start-up after a 1 ms supply ramp at the slow corner} -body {
    set slow [spice::corner $::corners slow]
    set values [bench_values bench/startup.sp $slow startup_1ms {ileak 4e-9 tramp 1m tstop 3m} {settle_us vref_f_end_mv}]
    list [expr {[lindex [dict get $values settle_us] 0] <= 200}] [expr {abs([lindex [dict get $values vref_f_end_mv] 0]) < 1}]
} -result {1 1}

# The corner crossing of fs at 1.62 V, 85 C, res low and cap high, where a
# 50 us ramp under the timed pulse left OUT outside 10 mV until 832 us after
# the ramp. Both start-up rows must hold there: 10 us, 50 us and 1 ms.
test channel-3.3 {start-up rows at fs, 1.62 V, 85 C, res low and cap high} -body {
    set crossing [dict create name fs_1v62_85c process fs vdd 1.62 temp 85 res low cap high]
    set misses {}
    foreach ramp {10u 50u 1m} {
        set values [bench_values bench/startup.sp $crossing fs_$ramp [list ileak 4e-9 tramp $ramp] {settle_us error_end_mv}]
        set settle [lindex [dict get $values settle_us] 0]
        set error [lindex [dict get $values error_end_mv] 0]
        if {$settle > 200 || ($ramp eq "10u" && $error > 1)} {
            lappend misses "$ramp: settles [format %.0f $settle] us after the ramp, [format %.2f $error] mV off at the end"
        }
    }
    set misses
} -result {}

#------------------------------------------------------------------------------
# Listed misses
#------------------------------------------------------------------------------

# Halving the input pair lowers C_VG more than it lowers gm, so the
# bandwidth rises and the row can't catch the fault. A run whose start
# check fails is a failed run, and the miss says so.
listed_miss channel-3.2 "input-pair W halved fails the bandwidth row at the cold corner" {
    set copy [file join $::folder half]
    file mkdir $copy
    file copy -force netlist $copy
    exec patch -p1 -d $copy -i [file normalize tests/faults/pair_w_half.patch]
    set cells [lmap cell {channel tia_amp bias servo aux_amp pseudo_resistor comp_bank} {file join $copy netlist $cell.spice}]
    set cold [spice::corner $::corners cold]
    if {[catch {bench_values bench/tf.sp $cold half {ileak 0} bw_hz $cells} values]} {
        if {![string match "*no start of the channel's own*" $values]} {
            error $values
        }
        list 0 "failed run: the copy's start check found no true operating point"
    } else {
        set whole [bench_values bench/tf.sp $cold whole {ileak 0} bw_hz]
        set half_bw [tcl::mathfunc::min {*}[dict get $values bw_hz]]
        set whole_bw [tcl::mathfunc::min {*}[dict get $whole bw_hz]]
        list [expr {$half_bw < 10e6}] [format "%.1f MHz with the fault against %.1f MHz without" \
            [expr {$half_bw / 1e6}] [expr {$whole_bw / 1e6}]]
    }
}

cleanupTests
