#==============================================================================
# spice.test   corners, kit models and ngspice runs
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder [scratch spice]

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------

test spice-1.1 {the four corners of the specification} -body {
    set corners [spice::corners signoff/channel.limits.toml]
    list [dict keys $corners] [dict get $corners cold]
} -result {{tt slow fast cold} {name cold process ss vdd 1.62 temp 0 res high cap low}}

test spice-1.2 {tt takes nominal res and cap} -body {
    dict get [spice::corners signoff/channel.limits.toml] tt res
} -result nom

test spice-1.3 {a corner without temperature is refused} -body {
    set path [write_file [file join $folder notemp.toml] "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 1.8\n"]
    spice::corners $path
} -returnCodes error -match glob -result {*corner x has no temp*}

test spice-1.4 {a file without corners is refused} -body {
    spice::corners [write_file [file join $folder none.toml] "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {*no \[\[corner\]\]*}

test spice-1.5 {an unknown corner is refused} -body {
    spice::corner [spice::corners signoff/channel.limits.toml] hot
} -returnCodes error -match glob -result {no corner named hot*}

#------------------------------------------------------------------------------
# Model lines
#------------------------------------------------------------------------------

test spice-2.1 {the cold corner swaps in high res and low cap} -body {
    set lines [spice::model_lines [spice::corner [spice::corners signoff/channel.limits.toml] cold]]
    lmap name {parameters_fet_ss parameters_res_high parameters_cap_low res_high__cap_low.spice} {
        expr {[lsearch -glob $lines "*$name*"] >= 0}
    }
} -result {1 1 1 1}

test spice-2.2 {no nominal passive file is left at the fast corner} -body {
    set lines [spice::model_lines [spice::corner [spice::corners signoff/channel.limits.toml] fast]]
    list [lsearch -glob $lines *_nom.spice] [lsearch -glob $lines *typical*]
} -result {-1 -1}

test spice-2.3 {an unknown process is refused} -body {
    spice::model_lines {name x process xx res nom cap nom}
} -returnCodes error -match glob -result {*process 'xx'*}

test spice-2.4 {a PDK_ROOT without the kit is refused} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $folder nokit]
} -body {
    spice::model_lines {name x process tt res nom cap nom}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*PDK_ROOT must name*}

# The runner appends the corner's vdd after the deck's own default, as
# sign-off does, so the last .param must win.
test spice-3.8 {a bench runs at the corner's supply, not the deck's default} -body {
    set deck [write_file [file join $folder supply.sp] "supply bench\n.param vdd=1.8\nvdd vdd 0 {vdd}\nr1 vdd 0 1k\n.control\nop\nlet supply = v(vdd)\nprint supply\n.endc\n.end\n"]
    set slow [spice::corner [spice::corners signoff/channel.limits.toml] slow]
    dict get [spice::values [spice::bench $deck {} $slow [file join $folder supply]] supply] supply
} -result 1.62

test spice-3.9 {a parameter given to a bench overrides the deck's own} -body {
    set deck [write_file [file join $folder load.sp] "load bench\n.param vdd=1.8 rload=1k\nvdd vdd 0 {vdd}\nr1 vdd 0 {rload}\n.control\nop\nlet load = -i(vdd)\nprint load\n.endc\n.end\n"]
    set tt [spice::corner [spice::corners signoff/channel.limits.toml] tt]
    format %.4g [dict get [spice::values [spice::bench $deck {} $tt [file join $folder load] {rload 2k}] load] load]
} -result 0.0009

test spice-3.10 {a garbled parameter name is refused} -body {
    set tt [spice::corner [spice::corners signoff/channel.limits.toml] tt]
    spice::bench [file join $folder load.sp] {} $tt [file join $folder load] {{r load} 2k}
} -returnCodes error -match glob -result {*not a parameter name*}

#------------------------------------------------------------------------------
# Kit parameters
#------------------------------------------------------------------------------

test spice-4.1 {the low cap corner is the nominal plus one step} -body {
    list [kit::corner_value parameters_cap_low.spice sw_cap_mim_ca] [kit::corner_value parameters_res_high.spice sw_sky130_fd_pr__res_xhigh_po_rs]
} -result {1.78e-15 2300.0}

test spice-4.2 {a parameter the kit lacks is refused} -body {
    kit::corner_value parameters_cap_nom.spice sw_nokit_ca
} -returnCodes error -match glob -result {*no corner form*}

test spice-4.3 {a parameter file the kit lacks is refused} -body {
    kit::corner_value parameters_cap_nokit.spice sw_cap_mim_ca
} -returnCodes error -match glob -result {*no parameter file*}

# 6.13 pF over units of at most 25 um: 1.265 pF each, so 5 units of
# 1.226 pF, sqrt(1.226 pF / 2 fF/um2) - 0.15 = 24.61 um
test spice-4.4 {a large MIM splits into equal units of 25 um or less} -body {
    kit::mim_units 6.13e-12
} -result {24.61 5}

#------------------------------------------------------------------------------
# Parallel units
#------------------------------------------------------------------------------

test spice-5.1 {every kit device of the channel takes mult, its own cells do not} -body {
    lmap device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt cap_mim_m3_1 res_xhigh_po res_high_po aux_amp_oa1} {
        kit::takes_mult [expr {$device eq "aux_amp_oa1" ? $device : "sky130_fd_pr__$device"}]
    }
} -result {1 1 1 1 1 1 1 0}

test spice-5.2 {units carry mult equal to m on kit devices, m alone on own cells} -body {
    list [kit::units "sky130_fd_pr__nfet_01v8_lvt w=1 l=2" 24] \
         [kit::units "sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41" 1] \
         [kit::units aux_amp_oa1 2]
} -result {{sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=24} {sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 m=1 mult=1} {aux_amp_oa1 m=2}}

test spice-5.3 {a count of units that is not a whole number of 1 or more is refused} -body {
    lmap count {0 2.5 x {}} {
        catch {kit::units "sky130_fd_pr__nfet_01v8_lvt w=1 l=2" $count}
    }
} -result {1 1 1 1}

test spice-5.4 {a device the kit lacks is refused} -body {
    kit::units "sky130_fd_pr__nokit w=1 l=2" 2
} -returnCodes error -match glob -result {*kit has no subcircuit sky130_fd_pr__nokit*}

test spice-5.5 {a card without a device is refused} -body {
    kit::units "  " 2
} -returnCodes error -match glob -result {*names no device*}

# M_a's unit at m=24 in three groups of 40 per run, over seeds 1 to 20, so
# each spread is pooled over 800 devices and the ratio is known to about
# 4 %. mult should bring the spread to 1/sqrt(24) = 0.204 of m alone. The
# band of 0.8 to 1.2 times that refuses a missing mult (1.0), a doubled
# one (0.707) and a halved one (1.41).
set units_tt [spice::corner [spice::corners signoff/channel.limits.toml] tt]
set units_sums {0.0 0.0 0.0}
for {set seed 1} {$seed <= 20} {incr seed} {
    set log [spice::bench tests/cases/mult_spread.sp {} $units_tt [file join $folder spread_$seed] {} $seed]
    set values [spice::values $log {spread_alone spread_units spread_doubled}]
    set units_sums [lmap sum $units_sums name {spread_alone spread_units spread_doubled} {
        expr {$sum + [dict get $values $name] ** 2}
    }]
}
lassign [lmap sum $units_sums {expr {sqrt($sum / 20.0)}}] spread_alone spread_units spread_doubled

test spice-5.6 {mult equal to m cuts the current spread of 24 units to 1/sqrt(24)} -body {
    set nominal [expr {1.0 / sqrt(24.0)}]
    set ratio [expr {$spread_units / $spread_alone}]
    set doubled [expr {$spread_doubled / $spread_alone}]
    list [expr {$ratio >= 0.8 * $nominal && $ratio <= 1.2 * $nominal}] \
         [expr {$doubled >= 0.8 * $nominal && $doubled <= 1.2 * $nominal}]
} -result {1 0}

#------------------------------------------------------------------------------
# Printed values
#------------------------------------------------------------------------------

test spice-3.1 {values are read by name} -body {
    spice::values "x\nv_1 = 3.0e-01\nhi_1 = 2.5e+01\n" {v_1 hi_1}
} -result {v_1 0.3 hi_1 25.0}

test spice-3.2 {a value not printed is refused} -body {
    spice::values "v_1 = 3.0e-01\n" {v_1 hi_1}
} -returnCodes error -match glob -result {*no value of hi_1*}

test spice-3.3 {a value printed twice is refused} -body {
    spice::values "v_1 = 3.0e-01\nv_1 = 3.1e-01\n" {v_1}
} -returnCodes error -match glob -result {*printed v_1 2 times*}

test spice-3.4 {a garbled value is refused} -body {
    spice::values "v_1 = nan\n" {v_1}
} -returnCodes error -match glob -result {*not a number*}

test spice-3.5 {an ngspice error fails the run} -body {
    spice::run [file join $folder bad] bad "bad deck\nr1 a 0 1k\n.control\nprint v(nowhere)\n.endc\n.end\n"
} -returnCodes error -match glob -result {*ngspice*}

# ngspice exits with 0 here, so only the printed error can fail the run
test spice-3.7 {an error line fails a run that exits cleanly} -body {
    spice::run [file join $folder quiet] quiet "quiet error\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nlet bad = nowhere + 1\n.endc\n.end\n"
} -returnCodes error -match glob -result {*reported 'Error*}

test spice-3.6 {a good run returns its log} -body {
    set log [spice::run [file join $folder good] good "good deck\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n"]
    dict get [spice::values $log va] va
} -result 1.0

cleanupTests
