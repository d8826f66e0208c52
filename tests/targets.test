#==============================================================================
# targets.test   target file reader
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder [scratch targets]

test targets-1.1 {the channel targets read, with numbers as numbers} -body {
    set targets [targets::read sizer/targets/channel.txt]
    format "%g %g" [targets::number $targets servo.cz_min] [targets::number $targets pr.i_max]
} -result {4e-13 4e-09}

test targets-1.2 {a missing file is refused} -body {
    targets::read [file join $folder none.txt]
} -returnCodes error -match glob -result {*does not exist*}

test targets-1.3 {a missing target is named} -body {
    set path [write_file [file join $folder short.txt] "pr.i_max 4e-9 A\n"]
    targets::number [targets::read $path] pr.v_max
} -returnCodes error -match glob -result {target pr.v_max is missing*}

test targets-1.4 {a garbled value is refused} -body {
    set path [write_file [file join $folder garbled.txt] "pr.v_max 0.4O V\n"]
    targets::number [targets::read $path] pr.v_max
} -returnCodes error -match glob -result {*'0.4O', not a number*}

test targets-1.5 {a line of two words is refused with its line number} -body {
    set path [write_file [file join $folder two.txt] "# header\npr.v_max 0.4\n"]
    targets::read $path
} -returnCodes error -match glob -result {*two.txt:2: expected*}

test targets-1.6 {a target given twice is refused} -body {
    set path [write_file [file join $folder twice.txt] "pr.v_max 0.4 V\npr.v_max 0.5 V\n"]
    targets::read $path
} -returnCodes error -match glob -result {*given twice*}

test targets-1.7 {a negative value is refused where a positive one is needed} -body {
    set path [write_file [file join $folder negative.txt] "pr.v_max -0.4 V\n"]
    targets::positive [targets::read $path] pr.v_max
} -returnCodes error -match glob -result {*must be positive*}

test targets-1.8 {nan is not a number} -body {
    set path [write_file [file join $folder nan.txt] "pr.v_max nan V\n"]
    targets::number [targets::read $path] pr.v_max
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
