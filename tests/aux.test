#==============================================================================
# aux.test   OA_1 and OA_2 predictions, offset and ripple
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder  [scratch aux]
set targets [targets::read sizer/targets/channel.txt]
set sizes   [committed_sizes]
set tt      [spice::corner [spice::corners signoff/channel.limits.toml] tt]

#------------------------------------------------------------------------------
# Ripple on RA
#------------------------------------------------------------------------------

# the second review's case: R(M_a) = R1/2, a 20 MHz OA_1 and 0.4 V peak on
# OUT leave 0.2 V / |1.5 - 2j| = 80 mV on RA at 10 MHz
test aux-1.1 {ripple of OA_1 alone at 10 MHz is 80 mV by hand} -body {
    format %.1f [expr {[aux::ripple 0.4 230e3 115e3 0 0 20e6 10e6] * 1e3}]
} -result 80.0

# the same case with 1.7 pF from RA to ground peaks near 4 MHz at
# 0.2 V / 1.5 = 133 mV, between the band edges
test aux-1.2 {the worst ripple is found between the band edges} -body {
    lassign [aux::worst_ripple 0.4 230e3 115e3 0 1.7e-12 20e6 1e5 1e7] worst where
    list [format %.0f [expr {$worst * 1e3}]] [expr {$where > 3e6 && $where < 5e6}]
} -result {133 1}

test aux-1.3 {the worst ripple is the greater edge when the curve rises} -body {
    lassign [aux::worst_ripple 0.4 230e3 115e3 0 0 20e6 1e5 1e7] worst where
    list [format %.0f [expr {$worst * 1e3}]] [format %.0e $where]
} -result {80 1e+07}

# At 10 MHz: 1 + A = 1 - 2j and 1/R_Ma + j w C_RA = 8.70e-6 + 9.42e-5 j, so
# the bracket is 2.015e-4 + 7.68e-5 j with 1/R1 added, |.| = 2.156e-4, and
# v_ra = 0.4 / 230k / 2.156e-4 = 8.1 mV.
test aux-1.4 {the capacitor across M_a holds the ripple at 8.1 mV by hand} -body {
    format %.1f [expr {[aux::ripple 0.4 230e3 115e3 1.5e-12 0 20e6 10e6] * 1e3}]
} -result 8.1

#------------------------------------------------------------------------------
# Against ngspice at every corner
#------------------------------------------------------------------------------

set open_runs {}
dict for {name corner} [spice::corners signoff/channel.limits.toml] {
    dict set open_runs $name [list $corner [spice::values [spice::bench bench/aux_open.sp netlist/aux_amp.spice $corner \
        [file join $folder open_$name]] {gbw_oa1 gbw_oa2 en_500k_oa2 gm_pair_oa1 gm_pair_oa2}]]
}
set open [lindex [dict get $open_runs tt] 1]

proc gbw_misses {variant bench tolerance {figure gbw}} {
    set misses {}
    dict for {name run} $::open_runs {
        lassign $run corner values
        set table_corner [dict get $corner process]_[format %g [dict get $corner temp]]
        set predicted [dict get [aux::predict $::targets $::sizes $variant $table_corner [dict get $corner res] \
            [dict get $corner cap] [dict get $corner vdd]] $figure]
        if {![compare::agrees $predicted [dict get $values $bench] $tolerance]} {
            lappend misses "$name: [format %.4g $predicted] against [dict get $values $bench]"
        }
    }
    return $misses
}

test aux-2.1 {GBW of OA_1 within 20 % at every corner} -body {
    gbw_misses aux1 gbw_oa1 0.2
} -result {}

test aux-2.2 {GBW of OA_2 within 20 % at every corner} -body {
    gbw_misses aux2 gbw_oa2 0.2
} -result {}

test aux-2.4 {gm of both input pairs within 20 % at every corner} -body {
    concat [gbw_misses aux1 gm_pair_oa1 0.2 gm1] [gbw_misses aux2 gm_pair_oa2 0.2 gm1]
} -result {}

test aux-2.3 {input noise of OA_2 at 500 kHz within 15 %} -body {
    compare::agrees [dict get [aux::predict $targets $sizes aux2 tt_27 nom nom] en_500k] [dict get $open en_500k_oa2] 0.15
} -result 1

#------------------------------------------------------------------------------
# Offset over 30 mismatch samples
#------------------------------------------------------------------------------

# Thirty followers of OA_2 in one deck draw thirty independent samples,
# because the kit draws the mismatch of each device instance apart. The seed
# is fixed, since ngspice seeds from the clock otherwise. Thirty samples
# estimate sigma to about 13 %, so 40 % still catches a factor of 2.
test aux-3.1 {offset sigma of 30 samples against Pelgrom by hand} -body {
    set lines [list "thirty followers" {*}[spice::model_lines $tt 1] ".temp 27" ".option seed=7" \
        ".include [file normalize netlist/aux_amp.spice]" \
        "vdd vdd 0 1.8" "vref vref 0 0.9"]
    for {set i 0} {$i < 30} {incr i} {
        lappend lines "ib$i vdd ib$i dc 10u" "x$i vref out$i out$i ib$i vdd 0 aux_amp_oa2"
    }
    lappend lines .control op
    set names {}
    for {set i 0} {$i < 30} {incr i} {
        lappend lines "let os$i = v(out$i) - v(vref)" "print os$i"
        lappend names os$i
    }
    lappend lines .endc .end
    set values [spice::values [spice::run [file join $folder offset] offset [join $lines \n]] $names]
    set mean [expr {[tcl::mathop::+ {*}[dict values $values]] / 30.0}]
    set sum 0.0
    foreach value [dict values $values] {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / 29.0)}]

    # sqrt(2) A_VT / sqrt(W L) of the pair and the mirror scaled by gm3/gm1
    set hand [dict get [aux::predict $targets $sizes aux2 tt_27 nom nom] offset]
    compare::agrees $hand $sigma 0.4
} -result 1

test aux-3.2 {Pelgrom sigma of a 10 x 2 um nfet_01v8_lvt pair is 1.72 mV by hand} -body {
    format %.2f [expr {[aux::offset_sigma [aux::pelgrom nfet_01v8_lvt] 10 2 0.01 1 1 0] * 1e3}]
} -result 1.73

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test aux-4.1 {a kit device without mismatch data is refused} -body {
    aux::pelgrom nokit_nfet
} -returnCodes error -match glob -result {*no threshold mismatch*}

test aux-4.2 {a pair current that is no multiple of the reference is refused} -body {
    set text [string map {"aux2.i_pair      40e-6" "aux2.i_pair      45e-6"} [read_file sizer/targets/channel.txt]]
    aux::size [targets::read [write_file [file join $folder odd.txt] $text]] aux2
} -returnCodes error -match glob -result {aux2.i_pair must be a whole multiple*}

cleanupTests
