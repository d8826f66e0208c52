#==============================================================================
# servo.test   servo loop equations
#==============================================================================

source [file join [pwd] tests common.tcl]

# published example of the reference, section II-A
test servo-1.1 {f_CL of the published values is 38.4 kHz} -body {
    set f [servo::f_cl 400e-15 2.5e-12 24 230e3 120e-15]
    format %.1f [expr {$f / 1e3}]
} -result 38.4

# f_z = 3.5n / (2 pi 400f 1.5 25.85m) by hand
test servo-1.2 {f_z at 3.5 nA, n = 1.5 and 27 C is 35.9 kHz} -body {
    format %.1f [expr {[servo::f_z 3.5e-9 400e-15 1.5 27] / 1e3}]
} -result 35.9

test servo-1.3 {phase margin estimate of the published values is 47 deg} -body {
    set f_cl [servo::f_cl 400e-15 2.5e-12 24 230e3 120e-15]
    format %.0f [servo::pm_est $f_cl [servo::f_z 3.5e-9 400e-15 1.5 27]]
} -result 47

test servo-1.4 {first proposal gives 40 kHz and 59 deg} -body {
    set f_cl [servo::f_cl 600e-15 3.6e-12 24 230e3 120e-15]
    list [format %.0f [expr {$f_cl / 1e3}]] [format %.0f [servo::pm_est $f_cl [servo::f_z 3.5e-9 600e-15 1.5 27]]]
} -result {40 59}

test servo-1.5 {R_pr = n V_T / I (1.5 x 25.865 mV / 3.5 nA), either sign} -body {
    list [format %.3f [expr {[servo::r_pr 1.5 27 3.5e-9] / 1e6}]] \
         [format %.3f [expr {[servo::r_pr 1.5 27 -3.5e-9] / 1e6}]]
} -result {11.085 11.085}

test servo-1.6 {margin falls at 0 C, where V_T is 9 % lower} -body {
    set f_cl [servo::f_cl 600e-15 3.6e-12 24 230e3 120e-15]
    expr {[servo::pm_est $f_cl [servo::f_z 3.5e-9 600e-15 1.5 0]] < [servo::pm_est $f_cl [servo::f_z 3.5e-9 600e-15 1.5 27]]}
} -result 1

#------------------------------------------------------------------------------
# Loop with extra poles
#------------------------------------------------------------------------------

# Published values at 3.5 nA, n = 1.5, 27 C, no extra pole. |T| is
# f_CL sqrt(f_z^2 + f^2) / f^2, so with x = f / f_CL and a = f_CL / f_z =
# 38.443 / 35.894, |T| = 1 gives x^4 = x^2 + 1 / a^2, x^2 = (1 + sqrt(1 +
# 4 / a^2)) / 2 = 1.5591, f_c = 48.00 kHz and the margin atan(48.00 /
# 35.894) = 53.2 deg.
set published [dict create c_z 400e-15 c1 2.5e-12 n 24 r1 230e3 c_f 120e-15 \
    r_pr [servo::r_pr 1.5 27 3.5e-9] poles {}]

test servo-3.1 {crossover and margin of the published loop by hand} -body {
    lassign [servo::margin $published] f_c pm
    list [format %.2f [expr {$f_c / 1e3}]] [format %.1f $pm]
} -result {48.00 53.2}

test servo-3.2 {a pole at the crossover takes a little under 45 deg} -body {
    lassign [servo::margin $published] f_c pm
    lassign [servo::margin [dict replace $published poles [list $f_c]]] f_pole pm_pole
    list [expr {$pm - $pm_pole > 40 && $pm - $pm_pole < 45}] [expr {$f_pole < $f_c}]
} -result {1 1}

test servo-3.3 {a loop that never crosses unity is refused} -body {
    servo::margin [dict replace $published c1 1e-30]
} -returnCodes error -match glob -result {*does not cross unity*}

#------------------------------------------------------------------------------
# Offset
#------------------------------------------------------------------------------

# 1 mV on OA_1 and 0.5 mV on OA_2 at R1 / R(M_a) = 3: 1 x 4 - 0.5 x 3
test servo-4.1 {output offset of two OA offsets by hand, both signs} -body {
    list [servo::offset 1e-3 0.5e-3 3] [servo::offset -1e-3 -0.5e-3 3]
} -result {0.0025 -0.0025}

# sqrt((0.6 x 4)^2 + (0.4 x 3)^2) = 2.683 mV, and with the sigmas swapped
# sqrt((0.4 x 4)^2 + (0.6 x 3)^2) = 2.408 mV
test servo-4.2 {OA_1 carries 1 + R1/R(M_a) and OA_2 R1/R(M_a), in both orders} -body {
    list [format %.3f [expr {[servo::offset_sigma 0.6e-3 0.4e-3 3] * 1e3}]] \
         [format %.3f [expr {[servo::offset_sigma 0.4e-3 0.6e-3 3] * 1e3}]]
} -result {2.683 2.408}

test servo-4.3 {a negative or garbled sigma is refused} -body {
    list [catch {servo::offset_sigma -1e-3 1e-3 3}] [catch {servo::offset_sigma 1e-3 1e-3x 3}]
} -result {1 1}

test servo-4.4 {the sized servo meets the offset budget at tt} -body {
    set targets [targets::read sizer/targets/channel.txt]
    set sizes [committed_sizes]
    set tt [spice::corner [spice::corners signoff/channel.limits.toml] tt]
    set ratio [expr {1.0 / [dict get [bias::predict $targets $sizes $tt] ma_ratio]}]
    set sigma [servo::offset_sigma [dict get [aux::predict $targets $sizes aux1 tt_27 nom nom] offset] \
        [dict get [aux::predict $targets $sizes aux2 tt_27 nom nom] offset] $ratio]
    expr {$sigma <= [targets::positive $targets servo.offset]}
} -result 1

#------------------------------------------------------------------------------
# Sizing
#------------------------------------------------------------------------------

# Two made-up corners whose only difference is R_pr, so that the margin
# picks its worst in both orders, with the target just past the margin of
# one step of C_Z.
proc toy_parts {order} {
    set base [dict create r1 230e3 r_pr 10e6 c_f 120e-15 c_a 2e-15 dw 0.15 n_slope 1.3 poles {20e6}]
    set parts [dict create]
    foreach name $order r_pr [expr {$order eq {a b} ? {10e6 8e6} : {8e6 10e6}}] {
        dict set parts $name [dict replace $base r_pr $r_pr]
    }
    return $parts
}

proc toy_targets {pm_min} {
    set text "servo.n 24 -\nservo.f_cl 40e3 Hz\nservo.pm_min $pm_min deg\nservo.r1 230e3 Ohm\nservo.cf 120e-15 F\nservo.cz_min 400e-15 F\n"
    targets::read [write_file [file join $::root build test servo_targets.txt] $text]
}

test servo-5.2 {one step less of C_Z misses the target, the chosen one meets it} -body {
    set parts [toy_parts {a b}]
    set sizes [servo::size [toy_targets 55] $parts]
    set worst {}
    foreach c_z [list [expr {[amplifier::mim [dict get $sizes servo.cz_side]] - 10e-15}] [amplifier::mim [dict get $sizes servo.cz_side]]] {
        lassign [kit::mim_units $c_z] cz_side cz_m
        lassign [kit::mim_units [expr {$c_z / (2.0 * acos(-1) * 40e3 * 24 * 230e3 * 120e-15)}]] c1_side c1_m
        set least 180
        dict for {name part} $parts {
            set least [expr {min($least, [lindex [servo::margin [servo::corner_loop $part 24 $cz_side $cz_m $c1_side $c1_m]] 1])}]
        }
        lappend worst [expr {$least >= 55}]
    }
    set worst
} -result {0 1}

test servo-5.3 {the same choice in either order of the corners} -body {
    expr {[dict get [servo::size [toy_targets 55] [toy_parts {a b}]] servo.cz_side] == [dict get [servo::size [toy_targets 55] [toy_parts {b a}]] servo.cz_side]}
} -result 1

test servo-5.4 {a margin out of reach is refused} -body {
    servo::size [toy_targets 89] [toy_parts {a b}]
} -returnCodes error -match glob -result {*no C_Z up to*}

#------------------------------------------------------------------------------
# Against the loop bench
#------------------------------------------------------------------------------

set folder   [scratch servo]
set targets  [targets::read sizer/targets/channel.txt]
set sizes    [committed_sizes]
set corners  [spice::corners signoff/channel.limits.toml]
set netlists {netlist/tia_amp.spice netlist/bias.spice netlist/servo.spice netlist/aux_amp.spice netlist/pseudo_resistor.spice}
set report   [read_file netlist/report.txt]

# the sizer's crossover and margin of each corner, from its report
proc reported {name} {
    if {![regexp -line "^  $name +\\S+ +\\S+ +\\S+ +\\S+ +\\S+ +(\\S+) +(\\S+) " $::report -> f_c pm]} {
        error "the report has no servo row for $name"
    }
    list [expr {$f_c * 1e3}] $pm
}

set loop_runs {}
dict for {name corner} $corners {
    foreach idc {-3.5e-9 3.5e-9} {
        set log [spice::bench bench/loop.sp $netlists $corner [file join $folder loop_${name}_$idc] [list idc $idc]]
        lappend loop_runs [list $name $idc [spice::values $log {f_c_hz pm_deg}]]
    }
}

test servo-6.1 {crossover within 20 % and margin within 5 deg at every corner} -body {
    set misses {}
    foreach run $loop_runs {
        lassign $run name idc bench
        lassign [reported $name] f_c pm
        if {![compare::agrees $f_c [dict get $bench f_c_hz] 0.2] || abs($pm - [dict get $bench pm_deg]) > 5} {
            lappend misses "$name $idc: [format %.0f $f_c] Hz and [format %.1f $pm] deg against [dict get $bench f_c_hz] and [dict get $bench pm_deg]"
        }
    }
    set misses
} -result {}

# The inductor closes the loop at DC and the capacitor drives the
# pseudo-resistor above a few Hz, so a probe with a swapped current or sign
# would miss this by far more than 3 %.
test servo-6.2 {Middlebrook's probe against a break by L and C at tt, +3.5 nA} -body {
    set tt [spice::corner $corners tt]
    set lc [spice::values [spice::bench tests/cases/loop_lc.sp $netlists $tt [file join $folder lc] {idc 3.5e-9}] {f_c_hz pm_deg}]
    set probe [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 1 $loop_runs 3.5e-9] tt] 2]
    list [compare::agrees [dict get $lc f_c_hz] [dict get $probe f_c_hz] 0.03] \
        [expr {abs([dict get $lc pm_deg] - [dict get $probe pm_deg]) < 2}]
} -result {1 1}

# Thirty mismatch samples of the loop at DC. R(M_a) moves from sample to
# sample with the replica's own mismatch, so OUT is fitted by least squares
# to a V_os1 + b V_os2 over the thirty: a must come out near 1 + R1/R(M_a)
# and b near -R1/R(M_a), which a lost factor or a swapped sign would miss.
# The sigma of the thirty against the sizer's catches a factor of 2.
set offset_runs {}
set tt [spice::corner $corners tt]
for {set seed 1} {$seed <= 30} {incr seed} {
    set log [spice::bench tests/cases/servo_offset.sp $netlists $tt [file join $folder offset_$seed] {idc 0} $seed]
    lappend offset_runs [spice::values $log {out_mv os1_mv os2_mv}]
}

test servo-6.3 {OUT follows (1 + r) V_os1 - r V_os2 over 30 samples, within 25 %} -body {
    set ratio [expr {1.0 / [dict get [bias::predict $targets $sizes $tt] ma_ratio]}]
    lassign {0 0 0 0 0} s11 s12 s22 s1y s2y
    foreach run $offset_runs {
        set x1 [dict get $run os1_mv]
        set x2 [dict get $run os2_mv]
        set y [dict get $run out_mv]
        set s11 [expr {$s11 + $x1 * $x1}]
        set s12 [expr {$s12 + $x1 * $x2}]
        set s22 [expr {$s22 + $x2 * $x2}]
        set s1y [expr {$s1y + $x1 * $y}]
        set s2y [expr {$s2y + $x2 * $y}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    set a [expr {($s22 * $s1y - $s12 * $s2y) / $det}]
    set b [expr {($s11 * $s2y - $s12 * $s1y) / $det}]
    list [compare::agrees $a [expr {1.0 + $ratio}] 0.25] [compare::agrees $b [expr {-$ratio}] 0.25]
} -result {1 1}

test servo-6.4 {sigma of 30 samples within 30 % of the sizer's} -body {
    set values [lmap run $offset_runs {dict get $run out_mv}]
    set mean [expr {[tcl::mathop::+ {*}$values] / 30.0}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + pow($value - $mean, 2)}]
    }
    set sigma [expr {sqrt($sum / 29.0) * 1e-3}]
    regexp {sigma_out_mv (\S+)} $report -> predicted
    compare::agrees [expr {$predicted * 1e-3}] $sigma 0.3
} -result 1

# The report's share of RS that reaches VGA, against the N + 1 units and
# the bias cell in ngspice, with RS moving all their channel terminals
test servo-6.5 {VGA coupling at 500 kHz within 15 % of a deck} -body {
    regexp -line {^  5e\+05 +(\S+)$} $report -> predicted
    set log [spice::bench tests/cases/vga_coupling.sp netlist/bias.spice $tt [file join $folder vga]]
    compare::agrees $predicted [dict get [spice::values $log vga_over_rs] vga_over_rs] 0.15
} -result 1

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

test servo-7.1 {C_RA returns to RS, OA_1 takes VREF_F1 and OA_2 VREF_F, M_a is N units} -body {
    set text [read_file netlist/servo.spice]
    list [regexp -line {^XCRA +RA +RS } $text] [regexp -line {^XOA1 +VREF_F1 +RA +RS } $text] \
        [regexp -line {^XOA2 +VREF_F +RB +VINT } $text] \
        [regexp -line "^XMA .* m=[dict get $sizes servo.n] mult=[dict get $sizes servo.n]\$" $text]
} -result {1 1 1 1}

test servo-7.2 {R1 is drawn in equal segments that add up to 230 kOhm} -body {
    set text [read_file netlist/servo.spice]
    set lengths [regexp -all -line -inline {^XR1\d +\S+ +\S+ +VSS +sky130_fd_pr__res_xhigh_po w=\S+ l=(\S+)$} $text]
    set total [expr {[dict get $sizes bias.n_r1] * [bias::res_xhigh_po [dict get $sizes bias.w_res] [dict get $sizes bias.l_r1]]}]
    list [expr {[llength $lengths] / 2}] [near $total 230e3 0.01]
} -result [list [dict get [committed_sizes] bias.n_r1] 1]

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test servo-2.1 {zero C1 is refused} -body {
    servo::f_cl 400e-15 0 24 230e3 120e-15
} -returnCodes error -match glob -result {*must all be positive*}

test servo-2.2 {R_pr at zero current is refused} -body {
    servo::r_pr 1.5 27 0
} -returnCodes error -match glob -result {*unbounded*}

test servo-2.3 {a temperature below absolute zero is refused} -body {
    servo::v_t -300
} -returnCodes error -match glob -result {*absolute zero*}

cleanupTests
