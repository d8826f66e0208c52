#==============================================================================
# amplifier.test   A0 predictions against ngspice
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder  [scratch amplifier]
set targets [targets::read sizer/targets/channel.txt]
set sizes   [dict filter [committed_sizes] key amp.*]
set tt      [spice::corner [spice::corners signoff/channel.limits.toml] tt]
set model   [amplifier::stages $targets $sizes tt_27 nom nom]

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
# Against ngspice at tt
#------------------------------------------------------------------------------

set open [spice::values [spice::bench bench/tia_open.sp netlist/tia_amp.spice $tt [file join $folder open]] \
    {gm_pair gbw_hz en_500k}]

test amplifier-2.1 {gm of the input pair within 20 %} -body {
    compare::agrees [dict get $model gm1] [dict get $open gm_pair] 0.2
} -result 1

test amplifier-2.2 {GBW within 20 %} -body {
    compare::agrees [dict get $model gbw] [dict get $open gbw_hz] 0.2
} -result 1

# The Miller part C_gd A1/2 is about 0.6 pF of the 1.5 pF, so 10 % catches
# its loss as well as a factor of 2. C_F is in both figures.
test amplifier-2.3 {input capacitance with C_F within 10 %} -body {
    set cin [spice::values [spice::bench bench/tia_cin.sp netlist/tia_amp.spice $tt [file join $folder cin]] c_vg_pf]
    compare::agrees [expr {([dict get $model c_in] + [dict get $model c_f]) * 1e12}] [dict get $cin c_vg_pf] 0.1
} -result 1

test amplifier-2.4 {input noise at 500 kHz within 15 %} -body {
    compare::agrees [dict get $model en_500k] [dict get $open en_500k] 0.15
} -result 1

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
    set text [string map {"amp.i_fold     40e-6" "amp.i_fold     45e-6"} [read_file sizer/targets/channel.txt]]
    amplifier::size [targets::read [write_file [file join $folder odd.txt] $text]]
} -returnCodes error -match glob -result {amp.i_fold must be a whole multiple*}

cleanupTests
