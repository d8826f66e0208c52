#==============================================================================
# pr_figures.test   pseudo-resistor bench figures
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join [pwd] bench pr_figures.tcl]

set folder [scratch pr_figures]
set case [read_file tests/cases/pr_run.txt]

proc figure {pairs name} {
    set found {}
    foreach {key value} $pairs {
        if {$key eq $name} {
            lappend found [format %.4g $value]
        }
    }
    return $found
}

proc case_figures {text {temp 27}} {
    set path [write_file [file join $::folder run.log] $text]
    pr_figures::figures [pr_figures::read_log $path] $temp
}

#------------------------------------------------------------------------------
# Hand values
#------------------------------------------------------------------------------

test pr_figures-1.1 {headroom is |V| at each polarity} -body {
    figure [case_figures $case] headroom_v
} -result {0.3 0.33}

# 100 x 0.03 / 0.30
test pr_figures-1.2 {asymmetry is over the smaller voltage} -body {
    figure [case_figures $case] asym_pct
} -result 10

test pr_figures-1.3 {asymmetry is the same with the larger voltage first} -body {
    set swapped [string map {"v_p4 = -3.000000e-01" "v_p4 = -3.300000e-01" "v_m4 = 3.300000e-01" "v_m4 = 3.000000e-01"} $case]
    list [figure [case_figures $swapped] asym_pct] [figure [case_figures $swapped] headroom_v]
} -result {10 {0.33 0.3}}

# sqrt(2 q 4n) = 35.80 fA, so 47 fA gives 1.313 and 40 fA gives 1.117
test pr_figures-1.4 {noise ratio against the shot noise of 4 nA} -body {
    figure [case_figures $case] noise_ratio
} -result {1.313 1.117}

# n = 0.07 / (25.865 mV ln 10) = 1.175, R = 0.07 / (ln 10 x 3.5 nA) = 8.686 MOhm
test pr_figures-1.5 {slope factor and hand resistance at 27 C} -body {
    set pairs [case_figures $case]
    list [lindex [figure $pairs n_slope] 0] [lindex [figure $pairs r_hand_mohm] 0] [lindex [figure $pairs r_ratio] 0]
} -result {1.175 8.686 1.036}

test pr_figures-1.6 {the slope factor follows the temperature, the hand resistance does not} -body {
    set pairs [case_figures $case 0]
    list [lindex [figure $pairs n_slope] 0] [lindex [figure $pairs r_hand_mohm] 0]
} -result {1.292 8.686}

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test pr_figures-2.1 {a missing log is refused} -body {
    pr_figures::read_log [file join $folder none.log]
} -returnCodes error -match glob -result {*does not exist*}

test pr_figures-2.2 {a missing figure is refused} -body {
    case_figures [regsub -line {^in_m4 = .*$} $case ""]
} -returnCodes error -match glob -result {*prints no in_m4*}

test pr_figures-2.3 {a garbled figure is refused} -body {
    case_figures [string map {"r_p35 = 9.000000e+06" "r_p35 = 9.0e+06,x"} $case]
} -returnCodes error -match glob -result {*r_p35 = '9.0e+06,x'*}

test pr_figures-2.4 {a failed measure is refused} -body {
    case_figures [string map {"v_m4 = 3.300000e-01" "v_m4 = failed"} $case]
} -returnCodes error -match glob -result {*not a number*}

test pr_figures-2.5 {a figure printed twice is refused} -body {
    case_figures "$case\nv_p4 = -3.1e-01\n"
} -returnCodes error -match glob -result {*prints v_p4 twice*}

test pr_figures-2.6 {a bad temperature is refused} -body {
    case_figures $case hot
} -returnCodes error -match glob -result {*not a temperature*}

test pr_figures-2.7 {no voltage at 4 nA is refused} -body {
    case_figures [string map {"v_m4 = 3.300000e-01" "v_m4 = 0"} $case]
} -returnCodes error -match glob -result {*no voltage*}

test pr_figures-2.8 {the script fails without SIGNOFF_DIR} -body {
    exec env -u SIGNOFF_DIR SIGNOFF_TEMP=27 tclsh bench/pr_figures.tcl
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test pr_figures-2.9 {the script prints each figure as name = value} -body {
    write_file [file join $folder run.log] $case
    set text [exec env SIGNOFF_DIR=$folder SIGNOFF_TEMP=27 tclsh bench/pr_figures.tcl]
    lindex [split $text \n] 0
} -result {headroom_v = 0.3}

cleanupTests
