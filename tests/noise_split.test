#==============================================================================
# noise_split.test   noise split by device
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join [pwd] bench noise_split.tcl]

set folder [scratch noise_split]
set case   [read_file tests/cases/noise_small.txt]

proc rounded {rows} {
    lmap row $rows {
        list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {format %.4g [expr {$value * 1e15}]}]
    }
}

proc variant {name from to} {
    write_file [file join $::folder $name.raw] [string map [list $from $to] $::case]
}

#------------------------------------------------------------------------------
# Split
#------------------------------------------------------------------------------

# Gain 10 at both points. The MOS device gives 3 and 6 fA, the resistor's
# body and head add to 4 and sqrt(2^2 + 6^2) fA.
test noise_split-1.1 {each device referred to the input, resistor parts summed} -body {
    rounded [noise_split::devices [noise_split::read_raw tests/cases/noise_small.txt]]
} -result {{xa.xr1 4 6.325} {xa.xm1 3 6}}

# The MOS device raised to 7 fA at 500 kHz, with the totals to match
test noise_split-1.2 {the greatest at the last frequency comes first, either order} -body {
    set raised [variant raised \
        "\t8.717798e-15\n\t6.000000e-14\n\t6.000000e-14\n\t2.000000e-14\n\t2.000000e-14\n\t6.000000e-14\n\t8.717798e-14" \
        "\t9.433981e-15\n\t7.000000e-14\n\t7.000000e-14\n\t2.000000e-14\n\t2.000000e-14\n\t6.000000e-14\n\t9.433981e-14"]
    list [lmap row [noise_split::devices [noise_split::read_raw tests/cases/noise_small.txt]] {lindex $row 0}] \
        [lmap row [noise_split::devices [noise_split::read_raw $raised]] {lindex $row 0}]
} -result {{xa.xr1 xa.xm1} {xa.xm1 xa.xr1}}

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test noise_split-2.1 {a missing raw file is refused} -body {
    noise_split::read_raw [file join $folder none.raw]
} -returnCodes error -match glob -result {*does not exist*}

test noise_split-2.2 {a garbled value is refused} -body {
    noise_split::read_raw [variant garbled "\t3.000000e-14\n\t3.000000e-14" "\t3.00x000e-14\n\t3.000000e-14"]
} -returnCodes error -match glob -result {*not a number*}

test noise_split-2.3 {a short Values section is refused} -body {
    noise_split::read_raw [variant short "\t8.717798e-14\n" ""]
} -returnCodes error -match glob -result {*values where*}

test noise_split-2.4 {a vector of no known kind is refused} -body {
    noise_split::devices [noise_split::read_raw [variant unknown "onoise_r.xa.xr1.rhead" "onoise.q.xa.xq1"]]
} -returnCodes error -match glob -result {*no device of a known kind*}

test noise_split-2.5 {shares that miss the total by more than 1 % are refused} -body {
    noise_split::devices [noise_split::read_raw [variant apart "\t4.000000e-14\n\t4.000000e-14" "\t4.500000e-14\n\t4.000000e-14"]]
} -returnCodes error -match glob -result {*add up to*}

test noise_split-2.6 {a plot without the input noise is refused} -body {
    noise_split::devices [noise_split::read_raw [variant nototal "inoise_spectrum" "inoise_other"]]
} -returnCodes error -match glob -result {*no inoise_spectrum*}

cleanupTests
