#==============================================================================
# cosim.test   serial frames of the co-simulation bench
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join $root bench cosim_serial.tcl]

set folder [scratch cosim]

# numbers of one compose line of the deck
proc deck_list {name} {
    set deck [read_file [file join $::root bench cosim.sp]]
    if {![regexp -line "^compose $name values (.*)$" $deck -> values]} {
        error "bench/cosim.sp has no compose line for $name"
    }
    return $values
}

test cosim-1.1 {committed table matches a rebuild} -body {
    set path [file join $folder cosim_serial.txt]
    cosim_serial::write $path
    expr {[read_file $path] eq [read_file [file join $root bench cosim_serial.txt]]}
} -result 1

test cosim-1.2 {codes checked by the deck follow the frames} -body {
    expr {[deck_list codes] eq [cosim_serial::codes $cosim_serial::frames]}
} -result 1

test cosim-1.3 {LOAD times checked by the deck follow the frames} -body {
    set loads {}
    foreach value [deck_list loads] {
        lappend loads [string trimright $value u]
    }
    expr {$loads eq [cosim_serial::loads $cosim_serial::frames]}
} -result 1

# Shift by hand: 1010 leaves 1010, two more ones leave 1011, one zero 0110.
test cosim-2.1 {short frames keep the older bits above the new ones} -body {
    cosim_serial::codes {1 1010 2 11 3 0}
} -result {10 11 6}

test cosim-2.2 {a frame that starts before the last one ends is refused} -body {
    cosim_serial::codes {1 1111 1.4 0000}
} -returnCodes error -match glob -result {*starts at 0.95 us, before 1.05 us*}

test cosim-2.3 {a frame just clear of the last one is taken} -body {
    cosim_serial::codes {1 1111 1.5 0000}
} -result {15 0}

test cosim-2.4 {a frame with a bit other than 0 or 1 is refused} -body {
    cosim_serial::codes {1 1021}
} -returnCodes error -match glob -result {*bits '1021'*}

test cosim-2.5 {a first frame inside the power-on reset is refused} -body {
    cosim_serial::codes {0.6 1111}
} -returnCodes error -match glob -result {*before 0.2 us*}

test cosim-2.6 {a refused table leaves no file behind} -body {
    set path [file join $folder refused.txt]
    set kept $cosim_serial::frames
    set cosim_serial::frames {1 1111 1.1 1}
    catch {cosim_serial::write $path}
    set cosim_serial::frames $kept
    glob -nocomplain -directory $folder refused*
} -result {}

cleanupTests
