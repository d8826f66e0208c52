#==============================================================================
# layout_lib.test   sizes reader, centroid placer and device terminals
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join [pwd] layout lib.tcl]

set folder [scratch layout_lib]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc sizes_file {name text} {
    write_file [file join $::folder $name.tcl] $text
}

set wanted [dict create cell.w length cell.nf count]

#------------------------------------------------------------------------------
# Sizes reader
#------------------------------------------------------------------------------

test layout_lib-1.1 {lengths come back in nm and counts as whole numbers} -body {
    layout::read_sizes [sizes_file good "# sizes\ncell.w   362.40\ncell.nf  40\nother.x  67.6\n"] $wanted
} -result {cell.w 362400 cell.nf 40}

test layout_lib-1.2 {a missing sizes file fails} -body {
    layout::read_sizes [file join $folder none.tcl] $wanted
} -returnCodes error -match glob -result {sizes file * is missing or unreadable}

test layout_lib-1.3 {a garbled number fails and names its line} -body {
    layout::read_sizes [sizes_file garbled "cell.w   362.4u\ncell.nf  40\n"] $wanted
} -returnCodes error -match glob -result {*garbled.tcl:1: value of cell.w is not a number*}

test layout_lib-1.4 {a name given twice fails} -body {
    layout::read_sizes [sizes_file twice "cell.w   362.40\ncell.nf  40\ncell.w   362.40\n"] $wanted
} -returnCodes error -match glob -result {*twice.tcl:3: cell.w is given twice}

test layout_lib-1.5 {a length just off the 10 nm grid fails, one on it passes} -body {
    list [catch {layout::read_sizes [sizes_file off "cell.w   362.405\ncell.nf  40\n"] $wanted} message] $message \
         [layout::read_sizes [sizes_file on "cell.w   362.41\ncell.nf  40\n"] $wanted]
} -match glob -result {1 {cell.w = 362.405 um is off the 0.01 um grid} {cell.w 362410 cell.nf 40}}

test layout_lib-1.6 {a count that is not whole fails} -body {
    layout::read_sizes [sizes_file half "cell.w   362.40\ncell.nf  40.5\n"] $wanted
} -returnCodes error -result {cell.nf = 40.5 is not a whole number}

test layout_lib-1.7 {a missing size fails and names it} -body {
    layout::read_sizes [sizes_file short "cell.w   362.40\n"] $wanted
} -returnCodes error -match glob -result {*short.tcl lacks cell.nf}

#------------------------------------------------------------------------------
# Common-centroid placer
#------------------------------------------------------------------------------

# the input pair of tia_amp: four units a side in two rows, 0.5 um gates
set pair_rows [layout::centroid_rows 4 2]
set pair_positions [layout::array_positions $pair_rows 8190 1080 600 11000]

test layout_lib-2.1 {the pair's rows are ABBA and BAAB with a dummy at both ends} -body {
    set pair_rows
} -result {{D A B B A D} {D B A A B D}}

test layout_lib-2.2 {the centroids of A and B lie within one grid step} -body {
    lassign [layout::centroid $pair_positions A] ax ay
    lassign [layout::centroid $pair_positions B] bx by
    expr {abs($ax - $bx) <= $layout::grid && abs($ay - $by) <= $layout::grid}
} -result 1

test layout_lib-2.3 {a dummy stands at both ends of every row of a larger array} -body {
    lmap line [layout::centroid_rows 12 3] {
        list [llength $line] [lindex $line 0] [lindex $line end] [llength [lsearch -all $line A]] [llength [lsearch -all $line B]]
    }
} -result {{10 D D 4 4} {10 D D 4 4} {10 D D 4 4}}

test layout_lib-2.4 {every unit of a row lies gap apart, dummies outermost} -body {
    set row [lsearch -all -inline -index 1 $pair_positions 0]
    list [lindex $row 0 3] [lindex $row 1 3] [lindex $row end 3] [lindex $row 0 4] \
         [lindex [lsearch -all -inline -index 1 $pair_positions 1] 0 4]
} -result {-18420 -13185 18420 -5500 5500}

test layout_lib-2.5 {37 units a side cannot be balanced} -body {
    layout::centroid_rows 37 2
} -returnCodes error -result {37 units a side cannot be balanced in 2 ABBA rows}

test layout_lib-2.6 {6 units a side cannot fill two ABBA rows, 8 can} -body {
    list [catch {layout::centroid_rows 6 2}] [llength [layout::centroid_rows 8 2]]
} -result {1 2}

test layout_lib-2.7 {an unequal array's centroids differ and are seen to} -body {
    set positions [layout::array_positions {{D A A B D}} 8190 1080 600 11000]
    expr {abs([lindex [layout::centroid $positions A] 0] - [lindex [layout::centroid $positions B] 0]) > $layout::grid}
} -result 1

#------------------------------------------------------------------------------
# Array about one unit
#------------------------------------------------------------------------------

test layout_lib-4.1 {24 units lie in five rows of five about B, with dummies at both ends} -body {
    layout::centred_rows 24
} -result {{D A A A A A D} {D A A A A A D} {D A A B A A D} {D A A A A A D} {D A A A A A D}}

test layout_lib-4.2 {B and the mean of A coincide for 24 and for 8 units} -body {
    lmap units {24 8} {
        set positions [layout::array_positions [layout::centred_rows $units] 2580 2580 600 2600]
        lassign [layout::centroid $positions A] ax ay
        lassign [layout::centroid $positions B] bx by
        expr {abs($ax - $bx) <= $layout::grid && abs($ay - $by) <= $layout::grid}
    }
} -result {1 1}

test layout_lib-4.3 {one unit a side lies in one row beside B, off its centroid} -body {
    set rows [layout::centred_rows 1]
    set positions [layout::array_positions $rows 2580 2580 600 2600]
    list $rows [expr {abs([lindex [layout::centroid $positions A] 0] - [lindex [layout::centroid $positions B] 0]) > $layout::grid}]
} -result {{{D B A D}} 1}

test layout_lib-4.4 {a count whose sum with B is prime lies in one row} -body {
    lmap line [layout::centred_rows 22] {list [llength $line] [lsearch $line B]}
} -result {{25 12}}

test layout_lib-4.5 {no units, a negative count or a garbled one fails} -body {
    lmap units {0 -3 2.5 ""} {
        list [catch {layout::centred_rows $units} message] $message
    }
} -result {{1 {side A needs a whole number of units of 1 or more, got '0'}} {1 {side A needs a whole number of units of 1 or more, got '-3'}} {1 {side A needs a whole number of units of 1 or more, got '2.5'}} {1 {side A needs a whole number of units of 1 or more, got ''}}}

#------------------------------------------------------------------------------
# Device terminals
#------------------------------------------------------------------------------

# A transistor, a MIM and a resistor wired and labelled at the terminals the
# library gives, then extracted by Magic
test layout_lib-3.1 {the extracted devices connect to the labels at their terminals} -body {
    set run [file join $folder terminals]
    file mkdir $run
    set script [file normalize tests/cases/layout_terminals.tcl]
    exec env PROJECT_ROOT=[pwd] sh -c "cd $run && magic -dnull -noconsole -rcfile $magicrc $script </dev/null" 2>@1
    set devices {}
    foreach line [split [read_file [file join $run terminals.spice]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]]} {
            switch -glob -- $line {
                *nfet_01v8* { lappend devices "nfet [lsort [lrange $words 1 3]]" }
                *cap_mim*   { lappend devices "mim [lrange $words 1 2]" }
                *res_high*  { lappend devices "res [lsort [lrange $words 1 2]]" }
            }
        }
    }
    lsort $devices
} -result {{mim TOP BOT} {nfet D G S} {nfet D G S} {nfet D G S} {nfet D G S} {res RH RL}}

cleanupTests
