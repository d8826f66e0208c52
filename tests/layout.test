#==============================================================================
# layout.test   layout generators refuse bad sizes
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder [scratch layout]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Runs a generator in a scratch copy of the project, whose sizes file is
# the given text, or absent when text is empty.
proc generate {name text {cell pseudo_resistor}} {
    set root [file join $::folder $name]
    file mkdir [file join $root layout] [file join $root netlist]
    file copy -force layout/$cell.tcl layout/lib.tcl [file join $root layout]
    if {$text ne ""} {
        write_file [file join $root netlist sizes.tcl] $text
    }
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc \
        [file join $root layout $cell.tcl] </dev/null 2>@1} output]
    list $status $output [glob -nocomplain -directory [file join $root build gds] *]
}

set good [read_file netlist/sizes.tcl]

test layout-1.1 {a missing sizes file fails and leaves no GDS} -body {
    lassign [generate missing ""] status output files
    list $status [string match "*sizes file*missing*" $output] $files
} -result {1 1 {}}

test layout-1.2 {a missing size fails and names it} -body {
    lassign [generate short [regsub -line {^pseudo_resistor\.cz_l.*$} $good ""]] status output files
    list $status [string match "*pseudo_resistor.cz_l*" $output] $files
} -result {1 1 {}}

test layout-1.3 {a garbled size fails} -body {
    lassign [generate garbled [string map {"pseudo_resistor.l        1" "pseudo_resistor.l        1u"} $good]] status output files
    list $status [string match "*not a number*" $output] $files
} -result {1 1 {}}

test layout-1.4 {a width below the finger minimum fails} -body {
    lassign [generate narrow [string map {"pseudo_resistor.nf       1" "pseudo_resistor.nf       16"} $good]] status output files
    list $status [string match "*0.42 um*" $output] $files
} -result {1 1 {}}

#------------------------------------------------------------------------------
# tia_amp
#------------------------------------------------------------------------------

test layout-2.1 {pair fingers that four equal units cannot hold fail and leave no GDS} -body {
    set text [regsub -line {^amp\.w_pair.*$} $good "amp.w_pair               362.52"]
    set text [regsub -line {^amp\.nf_pair.*$} $text "amp.nf_pair              38"]
    lassign [generate pair_38 $text tia_amp] status output files
    list $status [string match "*amp.nf_pair = 38 cannot be split into 4 equal units*" $output] $files
} -result {1 1 {}}

test layout-2.2 {an odd count of tail units fails and leaves no GDS} -body {
    lassign [generate tail_81 [regsub -line {^amp\.m_tail1.*$} $good "amp.m_tail1              81"] tia_amp] status output files
    list $status [string match "*amp.m_tail1 = 81 cannot be split into two equal rows*" $output] $files
} -result {1 1 {}}

test layout-2.3 {a garbled size of the amplifier fails} -body {
    lassign [generate cm_garbled [regsub -line {^amp\.cm_side.*$} $good "amp.cm_side              21.59um"] tia_amp] status output files
    list $status [string match "*value of amp.cm_side is not a number*" $output] $files
} -result {1 1 {}}

cleanupTests
