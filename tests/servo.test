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
