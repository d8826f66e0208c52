#==============================================================================
# amplifier.test   A0 predictions against ngspice
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder  [scratch amplifier]
set targets [targets::read sizer/targets/channel.txt]
set sizes   [dict filter [committed_sizes] key amp.*]
set tt      [spice::corner [spice::corners signoff/channel.limits.toml] tt]
set model   [amplifier::stages $targets $sizes tt_27 nom nom 1.0 1.8 [amplifier::voltages $targets $sizes $tt 1.0 [file join $folder op]]]

#------------------------------------------------------------------------------
# Agreement rule
#------------------------------------------------------------------------------

test amplifier-1.1 {a prediction 19.9 % high or low agrees within 20 %} -body {
    list [compare::agrees 1.199 1.0 0.2] [compare::agrees 0.801 1.0 0.2]
} -result {1 1}

test amplifier-1.2 {a prediction 20.1 % high or low does not} -body {
    list [compare::agrees 1.201 1.0 0.2] [compare::agrees 0.799 1.0 0.2]
} -result {0 0}

test amplifier-1.3 {the error keeps its sense} -body {
    list [format %.2f [compare::error_of 1.5 1.0]] [format %.2f [compare::error_of 1.0 1.5]]
} -result {0.50 -0.33}

test amplifier-1.4 {a garbled value is refused} -body {
    compare::agrees 1.0 1.0e0x 0.2
} -returnCodes error -match glob -result {*not a number*}

test amplifier-1.5 {a zero simulation is refused} -body {
    compare::agrees 1.0 0 0.2
} -returnCodes error -match glob -result {*zero*}

#------------------------------------------------------------------------------
# Against ngspice at every corner
#------------------------------------------------------------------------------

set corners [spice::corners signoff/channel.limits.toml]
set open_runs {}
dict for {name corner} $corners {
    set run [file join $folder open_$name]
    set open [spice::values [spice::bench bench/tia_open.sp netlist/tia_amp.spice $corner $run] {gm_pair gbw_hz en_500k}]
    set cin [spice::values [spice::bench bench/tia_cin.sp netlist/tia_amp.spice $corner [file join $folder cin_$name]] c_vg_pf]
    set table_corner [dict get $corner process]_[format %g [dict get $corner temp]]
    set corner_model [amplifier::stages $targets $sizes $table_corner [dict get $corner res] [dict get $corner cap] 1.0 \
        [dict get $corner vdd] [amplifier::voltages $targets $sizes $corner 1.0 [file join $folder op]]]
    dict set open_runs $name [list $corner_model [dict merge $open $cin]]
}
set open [lindex [dict get $open_runs tt] 1]

# figures of the model and the benches that miss by more than the tolerance
proc open_misses {figure bench tolerance {scale 1.0}} {
    set misses {}
    dict for {name run} $::open_runs {
        lassign $run model values
        set predicted [expr {[dict get $model $figure] * $scale}]
        if {![compare::agrees $predicted [dict get $values $bench] $tolerance]} {
            lappend misses "$name: [format %.4g $predicted] against [dict get $values $bench]"
        }
    }
    return $misses
}

test amplifier-2.1 {gm of the input pair within 20 % at every corner} -body {
    open_misses gm1 gm_pair 0.2
} -result {}

test amplifier-2.2 {GBW within 20 % at every corner} -body {
    open_misses gbw gbw_hz 0.2
} -result {}

# The Miller part C_gd A1/2 is a third of C_in, so 10 % catches its loss as
# well as a factor of 2. C_F is in both figures.
test amplifier-2.3 {input capacitance with C_F within 10 % at every corner} -body {
    dict for {name run} $open_runs {
        lassign $run model values
        dict set open_runs $name [list [dict set model c_total [expr {[dict get $model c_in] + [dict get $model c_f]}]] $values]
    }
    open_misses c_total c_vg_pf 0.1 1e12
} -result {}

test amplifier-2.4 {input noise at 500 kHz within 15 %} -body {
    compare::agrees [dict get $model en_500k] [dict get $open en_500k] 0.15
} -result 1

#------------------------------------------------------------------------------
# Noise in the TIA configuration
#------------------------------------------------------------------------------

source [file join [pwd] bench noise_split.tcl]
set corners [spice::corners signoff/channel.limits.toml]
set full    [committed_sizes]
lassign [sizer::c_ext_bounds $targets $full] c_min c_max

# bench and prediction at each corner and both ends of C_VG
set noise_runs {}
dict for {name corner} $corners {
    foreach c_ext [list $c_min $c_max] {
        set run [file join $folder noise_${name}_[format %.2f [expr {$c_ext * 1e12}]]]
        set log [spice::bench bench/tia_noise.sp {netlist/tia_amp.spice netlist/bias.spice} $corner $run [list cext $c_ext]]
        lappend noise_runs [list $name $c_ext $run [spice::values $log {in_100k_fa in_500k_fa}] \
            [amplifier::tia_noise $targets $full $corner $c_ext [file join $folder filter]]]
    }
}

proc noise_run {name c_ext} {
    foreach run $::noise_runs {
        if {[lindex $run 0] eq $name && [lindex $run 1] == $c_ext} {
            return $run
        }
    }
    error "no noise run at $name and $c_ext F"
}

proc noise_misses {frequency} {
    set misses {}
    foreach run $::noise_runs {
        lassign $run name c_ext - simulated predicted
        set bench [expr {[dict get $simulated in_${frequency}_fa] * 1e-15}]
        if {![compare::agrees [dict get $predicted in_$frequency] $bench 0.15]} {
            lappend misses [format "%s %.2f pF: %.1f against %.1f fA" $name [expr {$c_ext * 1e12}] \
                [expr {[dict get $predicted in_$frequency] * 1e15}] [expr {$bench * 1e15}]]
        }
    }
    return $misses
}

test amplifier-4.1 {noise at 500 kHz within 15 % at every corner and C_VG} -body {
    noise_misses 500k
} -result {}

test amplifier-4.2 {noise at 100 kHz within 15 % at every corner and C_VG} -body {
    noise_misses 100k
} -result {}

# The tail part alone, against the devices of the tail path in the split,
# catches a lost factor of 2 or a missing balance at VREF_F.
test amplifier-4.3 {tail path within 30 % of its devices in the split at tt} -body {
    lassign [noise_run tt $c_max] - - run - predicted
    set power 0.0
    foreach row [noise_split::devices [noise_split::read_raw [file join $run tia_noise.raw]]] {
        if {[regexp {^(xamp\.(xt1|xb0|xrf[0-9]+)|xbias\.(xp1|xp2|xn1|xn2|xia0))$} [lindex $row 0]]} {
            set power [expr {$power + pow([lindex $row end], 2)}]
        }
    }
    compare::agrees [dict get $predicted tail_500k] [expr {sqrt($power)}] 0.3
} -result 1

test amplifier-4.4 {the bench's default and the row's C_VG are the sizer's bounds} -body {
    set deck [read_file bench/tia_noise.sp]
    set config [read_file signoff/channel.toml]
    list [regexp "cext=[format %.2f [expr {$c_min * 1e12}]]p" $deck] \
        [regexp [format {cext = \["%.2fp", "%.2fp"\]} [expr {$c_min * 1e12}] [expr {$c_max * 1e12}]] $config]
} -result {1 1}

test amplifier-4.5 {tail-gate filter corner within 10 % of the cell's AC response} -body {
    set tt_run [lindex [noise_run tt $c_min] end]
    set log [spice::bench tests/cases/tail_filter.sp netlist/tia_amp.spice $tt [file join $folder tail_filter]]
    compare::agrees [dict get $tt_run f_tail] [dict get [spice::values $log f_tail] f_tail] 0.1
} -result 1

# The case that found the tail path: ideal IBIAS and VREF_F, 300 fF of C_E
# and +4 nA through the pseudo-resistor, with a noiseless integrator.
proc ideal_case {netlist run} {
    spice::values [spice::bench tests/cases/tia_noise_ideal.sp [list $netlist netlist/pseudo_resistor.spice] \
        $::tt $run] {in_100k_fa in_500k_fa}
}

test amplifier-4.6 {the failing case meets 80 fA at 500 kHz} -body {
    expr {[dict get [ideal_case netlist/tia_amp.spice [file join $folder ideal]] in_500k_fa] <= 80}
} -result 1

# The case gave 184 fA on the netlist it was found on. A0 has changed since,
# so without the filter it must still fail the 80 fA row by far, led by the
# reference diode.
test amplifier-4.7 {without the tail-gate filter the case fails again, led by the diode} -body {
    set copy [file join $folder unfiltered]
    file mkdir $copy/netlist $copy/layout
    file copy -force netlist/tia_amp.spice $copy/netlist
    file copy -force layout/tia_amp.tcl $copy/layout
    exec patch -p1 -d $copy -i [file normalize tests/faults/tail_filter_removed.patch]
    set run [file join $folder ideal_unfiltered]
    set values [ideal_case $copy/netlist/tia_amp.spice $run]
    set top [lindex [noise_split::devices [noise_split::read_raw [file join $run tia_noise.raw]]] 0]
    list [expr {[dict get $values in_500k_fa] > 120}] [lindex $top 0]
} -result {1 xamp.xb0}

#------------------------------------------------------------------------------
# Netlist and bad input
#------------------------------------------------------------------------------

test amplifier-3.1 {C_F is a cap_mim_m3_1 from VG to OUT} -body {
    regexp -line {^XCF +VG +OUT +sky130_fd_pr__cap_mim_m3_1 } [read_file netlist/tia_amp.spice]
} -result 1

test amplifier-3.2 {a bench that does not exist is refused} -body {
    spice::bench bench/none.sp netlist/tia_amp.spice $tt [file join $folder none]
} -returnCodes error -match glob -result {*does not exist*}

test amplifier-3.3 {a current that is no multiple of the reference is refused} -body {
    set text [string map {"amp.i_fold     80e-6" "amp.i_fold     85e-6"} [read_file sizer/targets/channel.txt]]
    amplifier::size [targets::read [write_file [file join $folder odd.txt] $text]] $tt [file join $folder odd]
} -returnCodes error -match glob -result {amp.i_fold must be a whole multiple*}

cleanupTests
