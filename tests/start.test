#==============================================================================
# start.test   operating-point start and its check
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder   [scratch start]
set corners  [spice::corners signoff/channel.limits.toml]
set netlists [lmap cell {channel tia_amp bias servo aux_amp pseudo_resistor comp_bank} {file join netlist $cell.spice}]

#------------------------------------------------------------------------------
# Check on a stand-in
#------------------------------------------------------------------------------

# Sources stand in for the channel's nets, so each condition of the check
# can be set just inside and just past its limit. OUT and RA sit over_out
# and over_ra above VDD, mid-supply by default. A clamp of 1e-18 A passes
# 0.9 pA at 354.4 mV and 1.1 pA at 359.6 mV beyond its rail at 27 C.
proc standin {name params {drop {}}} {
    set values [dict merge {dvref 0 head 0 rbrs 0 over_out -0.9 over_ra -0.9 por 0} $params]
    set deck [list "Start check stand-in" \
        ".param vdd=1.8 ileak=0 [join [lmap {key value} $values {string cat $key = $value}]]" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "vref vref 0 {vdd/2}" "vg vg 0 {vdd/2}" \
        "vout out 0 {vdd + over_out}" \
        "xchannel vdd vss vg out vref standin" \
        ".subckt standin vdd vss vg out vref" \
        "vf vref_f vref {dvref}" "vf1 vref_f1 vref 0" "vi vint vg {head}" "xservo vdd servo_standin" \
        "xbias vdd bias_standin" "xamp vdd amp_standin" \
        "vb0 ib_a0 0 0.79" "vb1 ib_oa1 0 0.74" "vb2 ib_oa2 0 0.74" "vga vga 0 1.25" ".ends" \
        ".subckt bias_standin vdd" "vdy dy 0 0" "vpt pt 0 {vdd}" "vpor por 0 {por}" "vporb porb 0 {vdd}" \
        "vn vn 0 0.47" "vp vp 0 1.13" "vl vl 0 1.35" "vnr nr 0 0.1" "vc vc 0 0.9" "vda da 0 0.65" ".ends" \
        ".subckt amp_standin vdd" "vd1 d1 0 1.3" "vd2 d2 0 1.3" ".ends" \
        ".subckt servo_standin vdd" \
        "vra ra 0 {vdd + over_ra}" "vrs rs 0 0.9" "vrb rb rs {rbrs}" \
        "vn1 rn1 0 0.9" "vn2 rn2 0 0.9" "vn3 rn3 0 0.9" ".ends"]
    # KLU finds no matrix entry for a nodeset on a net that only sources
    # drive, so the stand-in keeps ngspice's default solver
    foreach line [split [read_file bench/channel_start.inc] \n] {
        regexp {^\S*} $line first
        if {$first ni [list .options {*}$drop]} {
            lappend deck $line
        }
    }
    lappend deck .control {*}[split [read_file bench/channel_op.inc] \n] .endc .end
    set log [spice::run [file join $::folder standin] $name [join $deck \n]]
    dict get [spice::values $log start_step] start_step
}

# 1 when the stand-in passes the check, 0 when the check fails it
proc holds {name params {drop {}}} {
    if {[catch {standin $name $params $drop} message]} {
        if {[string match "*no start of the channel's own*" $message]} {
            return 0
        }
        error $message
    }
    return 1
}

test start-1.1 {a true start passes at the first step} -body {
    standin true {}
} -result 1.0

test start-1.2 {VREF_F 0.99 mV off passes, 1.01 mV fails, either sign} -body {
    list [holds vref_in {dvref 0.99e-3}] [holds vref_out {dvref 1.01e-3}] [holds vref_below {dvref -1.01e-3}]
} -result {1 0 0}

test start-1.3 {VINT 0.449 V from VG passes, 0.451 V fails, either sign} -body {
    list [holds head_in {head 0.449}] [holds head_out {head 0.451}] [holds head_below {head -0.451}]
} -result {1 0 0}

test start-1.4 {RB 0.099 mV from RS passes, 0.101 mV fails, either sign} -body {
    list [holds rb_in {rbrs 0.099e-3}] [holds rb_out {rbrs 0.101e-3}] [holds rb_below {rbrs -0.101e-3}]
} -result {1 0 0}

test start-1.8 {POR at 0.09 V passes, at 0.11 V fails} -body {
    list [holds por_in {por 0.09}] [holds por_out {por 0.11}]
} -result {1 0}

test start-1.5 {a clamp at 0.9 pA passes, at 1.1 pA fails} -body {
    list [holds clamp_in {over_out 0.3544}] [holds clamp_out {over_out 0.3596}]
} -result {1 0}

test start-1.6 {the larger of two clamps decides, in either order} -body {
    list [holds pair_out_first {over_out 0.3596 over_ra 0.3400}] \
        [holds pair_out_second {over_out 0.3400 over_ra 0.3596}] \
        [holds pair_in {over_out 0.3400 over_ra 0.3544}]
} -result {0 0 1}

test start-1.7 {a missing clamp is an error, not a pass} -body {
    list [catch {standin no_clamp {} dlint} message] [string match "*no start*" $message]
} -result {1 0}

#------------------------------------------------------------------------------
# Start on labelled nets against the earlier one
#------------------------------------------------------------------------------

# The offset bench with the earlier start, which also set R1's inner model
# nodes, in a copy beside the same check
set earlier [file join $folder earlier]
file mkdir $earlier
file copy -force bench/offset.sp bench/channel_op.inc $earlier
file copy -force tests/cases/channel_start_full.inc [file join $earlier channel_start.inc]

proc start_figures {deck corner run params {seed 0} {cells {}}} {
    if {$cells eq ""} {
        set cells $::netlists
    }
    set log [spice::bench $deck $cells $corner [file join $::folder $run] $params $seed]
    spice::values $log {offset_mv start_vref_f_mv start_headroom_v start_step}
}

test start-2.1 {labelled nets give the earlier start's operating point within 0.1 mV at every corner} -body {
    set misses {}
    dict for {name corner} $corners {
        foreach ileak {-4e-9 0 4e-9} {
            set now [start_figures bench/offset.sp $corner now_${name}_$ileak [list ileak $ileak]]
            set then [start_figures [file join $earlier offset.sp] $corner then_${name}_$ileak [list ileak $ileak]]
            foreach key {offset_mv start_vref_f_mv} {
                set difference [expr {abs([dict get $now $key] - [dict get $then $key])}]
                if {$difference > 0.1} {
                    lappend misses "$name $ileak $key differs by $difference mV"
                }
            }
            if {abs([dict get $now start_headroom_v] - [dict get $then start_headroom_v]) > 1e-4} {
                lappend misses "$name $ileak VINT - VG differs"
            }
        }
    }
    set misses
} -result {}

#------------------------------------------------------------------------------
# Tolerances
#------------------------------------------------------------------------------

# The same check with reltol 1e-6 at its first step, a hundred times lower.
# Cold sample 12 is where the default gmin left VREF_F 1.25 mV off.
proc op_copy {name map {start_map {}}} {
    set copy [file join $::folder $name]
    file mkdir $copy
    file copy -force bench/offset.sp $copy
    write_file [file join $copy channel_start.inc] [string map $start_map [read_file bench/channel_start.inc]]
    write_file [file join $copy channel_op.inc] [string map $map [read_file bench/channel_op.inc]]
    file join $copy offset.sp
}

# KLU finds no operating point at reltol 1e-6 at cold sample 12, so the
# reference solves on Sparse 1.3
set tight [op_copy tight {"gmin=1e-15 reltol=1e-4" "gmin=1e-15 reltol=1e-6"} {".options klu" ".options sparse"}]
set leaky [op_copy leaky {"gmin=1e-15 reltol=1e-4" "gmin=1e-12 reltol=1e-4"}]

proc vref_f_difference {name ileak seed} {
    set corner [spice::corner $::corners $name]
    set bench [start_figures bench/offset.sp $corner tol_${name}_${ileak}_$seed [list ileak $ileak] $seed]
    set fine [start_figures $::tight $corner fine_${name}_${ileak}_$seed [list ileak $ileak] $seed]
    expr {abs([dict get $bench start_vref_f_mv] - [dict get $fine start_vref_f_mv])}
}

test start-3.1 {VREF_F within 10 uV of its value at reltol 1e-6 at tt} -body {
    list [expr {[vref_f_difference tt -4e-9 0] <= 0.01}] [expr {[vref_f_difference tt 4e-9 0] <= 0.01}]
} -result {1 1}

# At cold sample 12 VREF_F moves between 18 and 32 uV from VREF as reltol
# goes from 1e-4 to 1e-6, with no trend, and neither abstol nor vntol
# moves it.
listed_miss start-3.2 "VREF_F within 10 uV of its value at reltol 1e-6 at cold, sample 12" {
    set difference [vref_f_difference cold 0 12]
    list [expr {$difference <= 0.01}] [format "differs by %.1f uV" [expr {$difference * 1e3}]]
}

# gmin pulls VREF_F in proportion, since the pull is gmin's current through
# the pseudo-resistor, so the error at the default 1e-12 S, a thousand
# times over, bounds the error at the check's 1e-15 S.
test start-3.3 {VREF_F's pull at gmin 1e-12, scaled to 1e-15, within 10 uV} -body {
    set corner [spice::corner $corners cold]
    set error [expr {abs([dict get [start_figures $leaky $corner leaky_cold_12 {ileak 0} 12] start_vref_f_mv])}]
    list [expr {$error > 0.1}] [expr {$error * 1e-3 < 0.01}]
} -result {1 1}

#------------------------------------------------------------------------------
# Samples that landed on false states
#------------------------------------------------------------------------------

# With the earlier start these samples read -807, -1868, -2034 and -980 mV,
# and the loop sample gave no margin. Each must now reach a true state, or
# fail its start check, and never print a figure from a false one.
proc sample_outcome {deck corner run params seed names} {
    if {[catch {spice::bench $deck $::netlists $corner [file join $::folder $run] $params $seed} log]} {
        if {[string match "*no start of the channel's own*" $log]} {
            return "start check failed"
        }
        error $log
    }
    spice::values $log $names
}

test start-4.1 {offset samples 59, 33, 13 and 8 reach a true state or fail their start} -body {
    set misses {}
    foreach {name ileak seed} {slow 4e-9 59 cold 0 33 fast -4e-9 13 fast 0 8} {
        set outcome [sample_outcome bench/offset.sp [spice::corner $corners $name] sample_$seed [list ileak $ileak] $seed offset_mv]
        if {$outcome ne "start check failed" && abs([dict get $outcome offset_mv]) > 10} {
            lappend misses "sample $seed at $name: [dict get $outcome offset_mv] mV"
        }
    }
    set misses
} -result {}

test start-4.2 {loop sample 16 at cold reaches the servo's state or fails its start} -body {
    set outcome [sample_outcome bench/loop.sp [spice::corner $corners cold] loop_16 {idc 0} 16 pm_deg]
    expr {$outcome eq "start check failed" || [dict get $outcome pm_deg] > 45}
} -result 1

cleanupTests
