#==============================================================================
# digital.test   Icarus testbenches, planted bugs and the library check
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join $root digital check_library.tcl]

set folder [scratch digital]

# Runs a module's testbench from a copy of digital/. Gives the exit status of
# vvp, whether it stopped on $fatal, and whether it printed its pass line.
proc testbench {copy module} {
    set binary [file join $copy $module.vvp]
    exec iverilog -g2012 -o $binary [file join $copy ${module}_tb.v] [file join $copy $module.v]
    if {[catch {exec vvp -n $binary 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "vvp did not run: $output"
        }
        set status [lindex $code 2]
    } else {
        set status 0
    }
    list $status [regexp {FATAL} $output] [regexp -line "^$module: \\d+ checks passed$" $output]
}

# a copy of the project's digital/ under the scratch folder
proc copy_digital {name} {
    set copy [file join $::folder $name]
    file mkdir $copy
    file copy [file join $::root digital] $copy
    return $copy
}

#------------------------------------------------------------------------------
# Testbenches and planted bugs
#------------------------------------------------------------------------------

set copy [file join [copy_digital plain] digital]

test digital-1.1 {code register testbench passes on the module} -body {
    testbench $copy code_register
} -result {0 0 1}

test digital-1.2 {I/Q divider testbench passes on the module} -body {
    testbench $copy iq_divider
} -result {0 0 1}

foreach {patch module} {
    code_register_falling_sclk code_register
    iq_divider_q_leads         iq_divider
} {
    test digital-2.$patch "$module testbench fails with $patch" -body {
        set copy [copy_digital $patch]
        exec patch -p1 -d $copy -i [file join $::root tests faults $patch.patch]
        testbench [file join $copy digital] $module
    } -result {1 1 0}
}

#------------------------------------------------------------------------------
# Library check
#------------------------------------------------------------------------------

# object folder and make -n output as vlnggen leaves them
proc library {name inputs outputs commands} {
    set path [file join $::folder $name]
    file mkdir $path
    write_file [file join $path inputs.h]  "/* Generated code: do not edit. */\n$inputs"
    write_file [file join $path outputs.h] "/* Generated code: do not edit. */\n$outputs"
    write_file [file join $path commands.txt] $commands
    return $path
}

set inputs   "VL_DATA(8,CLK,0,0)\nVL_DATA(8,RESET,0,0)\n"
set outputs  "VL_DATA(8,I,0,0)\nVL_DATA(8,IB,0,0)\nVL_DATA(8,Q,0,0)\nVL_DATA(8,QB,0,0)\n"
set compile  "c++ -Os -I. -MMD -fpic -c -o verilated.o verilated.cpp\n"
set link     "c++ verilated.o Vlng__ALL.a -pthread -o Vlng\n"
set expected {CLK RESET I IB Q QB}

test digital-3.1 {library check passes on a good build} -body {
    set path [library good $inputs $outputs $compile$link]
    check_library::check $path $path/commands.txt $expected
} -result {}

test digital-3.2 {library check fails on another port order} -body {
    set path [library order "VL_DATA(8,RESET,0,0)\nVL_DATA(8,CLK,0,0)\n" $outputs $compile$link]
    check_library::check $path $path/commands.txt $expected
} -returnCodes error -match glob -result {*ports*are 'RESET CLK I IB Q QB'*}

test digital-3.3 {library check fails on -march in a compile line} -body {
    set path [library march $inputs $outputs "c++ -Os -march=skylake -fpic -c -o a.o a.cpp\n$link"]
    check_library::check $path $path/commands.txt $expected
} -returnCodes error -match glob -result {*-march*}

test digital-3.4 {library check fails on -march in the link line} -body {
    set path [library march_link $inputs $outputs "$compile c++ a.o -march=x86-64 -o Vlng\n"]
    check_library::check $path $path/commands.txt $expected
} -returnCodes error -match glob -result {*-march*}

test digital-3.5 {library check fails on a compile line without -fpic} -body {
    set path [library fpic $inputs $outputs "$compile c++ -Os -c -o b.o b.cpp\n"]
    check_library::check $path $path/commands.txt $expected
} -returnCodes error -match glob -result {*without -fpic*}

test digital-3.6 {library check fails on commands with no compile line} -body {
    set path [library empty $inputs $outputs $link]
    check_library::check $path $path/commands.txt $expected
} -returnCodes error -match glob -result {*no compile line*}

test digital-3.7 {library check fails on a garbled port line} -body {
    set path [library garbled "VL_DATA(8,CLK\n" $outputs $compile]
    check_library::check $path $path/commands.txt $expected
} -returnCodes error -match glob -result {*can't read*}

test digital-3.8 {library check fails on a missing outputs.h} -body {
    set path [library missing $inputs $outputs $compile]
    file delete [file join $path outputs.h]
    check_library::check $path $path/commands.txt $expected
} -returnCodes error -match glob -result {*outputs.h does not exist*}

cleanupTests
