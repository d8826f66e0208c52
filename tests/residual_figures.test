#==============================================================================
# residual_figures.test   least residual from the bench log
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join [pwd] bench residual_figures.tcl]

set folder [scratch residual_figures]
set case [read_file tests/cases/residual_run.txt]

proc case_search {text} {
    bank::search [residual_figures::read_log [write_file [file join $::folder run.log] $text]]
}

proc rounded {pair} {
    lassign $pair code residual
    list $code [format %.4g $residual]
}

#------------------------------------------------------------------------------
# Hand values
#------------------------------------------------------------------------------

# code 5 is |-5 + 4j| = 6.403 at 10 MHz, 5.001 at 100 kHz
test residual_figures-1.1 {the greatest magnitude over the band judges each code} -body {
    rounded [case_search $case]
} -result {5 6.403}

test residual_figures-1.2 {the lines may come in any order} -body {
    set lines [split [string trim $case] \n]
    rounded [case_search [join [lreverse $lines] \n]]
} -result {5 6.403}

# code 4 made |6 + 0.5j| = 6.021 beats |-5 + 4j| = 6.403
test residual_figures-1.3 {the quadrature part counts against a code} -body {
    set text [string map {"bank_residual 4 100000 20 0.08" "bank_residual 4 100000 6 0.08"
                          "bank_residual 4 500000 20 0.4"  "bank_residual 4 500000 6 0.4"
                          "bank_residual 4 1E+07 20 3.2"   "bank_residual 4 1E+07 6 0.5"} $case]
    rounded [case_search $text]
} -result {4 6.021}

test residual_figures-1.4 {the script prints residual_ff and residual_code} -body {
    write_file [file join $folder run.log] $case
    exec env SIGNOFF_DIR=$folder tclsh bench/residual_figures.tcl
} -result "residual_ff = 6.403\nresidual_code = 5"

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test residual_figures-2.1 {a missing log is refused} -body {
    residual_figures::read_log [file join $folder none.log]
} -returnCodes error -match glob -result {*does not exist*}

test residual_figures-2.2 {a missing line is refused} -body {
    case_search [regsub -line {^bank_residual 9 500000 .*$} $case ""]
} -returnCodes error -match glob -result {*no residual of code 9 at 5e5 Hz*}

test residual_figures-2.3 {a garbled line is refused} -body {
    case_search [string map {"bank_residual 7 1E+07 -55 5.6" "bank_residual 7 1E+07 -55 5.6,x"} $case]
} -returnCodes error -match glob -result {*can't read 'bank_residual 7 1E+07 -55 5.6,x'*}

test residual_figures-2.4 {a failed value is refused} -body {
    case_search [string map {"bank_residual 7 1E+07 -55 5.6" "bank_residual 7 1E+07 nan 5.6"} $case]
} -returnCodes error -match glob -result {*can't read*}

test residual_figures-2.5 {a line printed twice is refused} -body {
    case_search "$case\nbank_residual 3 500000 45 0.3\n"
} -returnCodes error -match glob -result {*code 3 at 500000 Hz twice*}

test residual_figures-2.6 {a frequency off the band is refused} -body {
    case_search [string map {"bank_residual 2 500000 70 0.2" "bank_residual 2 400000 70 0.2"} $case]
} -returnCodes error -match glob -result {*frequency 400000 of code 2*}

test residual_figures-2.7 {a code beyond 15 is refused} -body {
    case_search "$case\nbank_residual 16 100000 -280 0.32\n"
} -returnCodes error -match glob -result {*code 16*}

test residual_figures-2.8 {the script fails without SIGNOFF_DIR} -body {
    exec env -u SIGNOFF_DIR tclsh bench/residual_figures.tcl
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test residual_figures-2.9 {an empty log fails} -body {
    case_search ""
} -returnCodes error -match glob -result {*no residual of code 0*}

cleanupTests
