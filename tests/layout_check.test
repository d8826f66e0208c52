#==============================================================================
# layout_check.test   guard ring and VG shield check
#==============================================================================

source [file join [pwd] tests common.tcl]
namespace eval check {
    variable library 1
}
source [file join $root layout check.tcl]

set folder  [scratch layout_check]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set script  [file join $root layout check.tcl]

# Runs the check in its own folder and returns its exit status, its last
# line and its summary lines
proc check_layout {name gds cell parts} {
    set run [file join $::folder run_$name]
    file mkdir $run
    set status [catch {exec env GDS=$gds CELL=$cell PARTS=$parts sh -c \
        "cd $run && exec magic -dnull -noconsole -rcfile $::magicrc $::script </dev/null" 2>@1} output]
    set code [expr {$status && [lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $status}]
    set verdict ""
    set summary {}
    foreach line [split $output \n] {
        if {$line in {PASS FAIL}} {
            set verdict $line
        } elseif {[regexp {^(ring|shield)\s+(PASS|FAIL)\s+(.*)$} $line - part outcome text]} {
            lappend summary $part $outcome $text
        } elseif {[string match "error: *" $line]} {
            lappend summary error - [string range $line 7 end]
        }
    }
    list $code $verdict $summary
}

# Outcomes alone, without the texts
proc outcomes {result} {
    lassign $result code verdict summary
    list $code $verdict [concat {*}[lmap {part outcome text} $summary {list $part $outcome}]]
}

proc summary_text {result} {
    join [lmap {part outcome text} [lindex $result 2] {set text}] \n
}

#------------------------------------------------------------------------------
# Test layouts
#------------------------------------------------------------------------------

# tia_amp drawn by a copy of its generator, edited by a string map or a
# patch first
proc draw_tia {name {edit {}} {patch ""}} {
    set copy [file join $::folder $name]
    file mkdir [file join $copy layout] [file join $copy netlist]
    file copy -force layout/tia_amp.tcl layout/lib.tcl [file join $copy layout]
    file copy -force netlist/sizes.tcl [file join $copy netlist]
    if {$patch ne ""} {
        exec patch -p1 -d $copy -i [file normalize $patch]
    }
    set generator [file join $copy layout tia_amp.tcl]
    set text [read_file $generator]
    set edited [string map $edit $text]
    if {$edited eq $text && [llength $edit]} {
        error "the edit of $name does not match the generator"
    }
    write_file $generator $edited
    exec magic -dnull -noconsole -rcfile $::magicrc $generator </dev/null 2>@1
    file join $copy build gds tia_amp.gds
}

# A cell drawn by a case script under the options given in its variable
proc draw_case {name script variable options} {
    set gds [file join $::folder $name.gds]
    exec env PROJECT_ROOT=$::root $variable=$options OUT=$gds \
        magic -dnull -noconsole -rcfile $::magicrc [file join $::root tests cases $script] </dev/null 2>@1
    return $gds
}

proc shield_case {name options} {
    draw_case $name shield_cell.tcl SHIELD $options
}

proc ring_case {name options} {
    draw_case $name ring_cell.tcl RING $options
}

# The pair ring's line in the generator, and a slot across the ring's left
# side at the pair's centre, 5 nm high
set ring_line "    tap_ring psd psc \[expr {\$x - \$ring_x}\] \$bottom \[expr {\$x + \$ring_x}\] \$top\n\n    dict create low"
set slot_box "    box values \[um \[expr {\$x - \$ring_x}\]\] \[um \$y\] \[um \[expr {\$x - \$ring_x + 290}\]\] \[um \[expr {\$y + 5}\]\]"
set cut [list $ring_line [string map [list "\n\n" "\n$slot_box\n    erase psd\n    erase psc\n\n"] $ring_line]]
set rejoined [list $ring_line [string map [list "\n\n" "\n$slot_box\n    erase psd\n    erase psc\n    paint psd\n\n"] $ring_line]]

#------------------------------------------------------------------------------
# Guard ring of tia_amp
#------------------------------------------------------------------------------

test layout_check-1.1 {the intact tia_amp passes and its pair is found by its gates} -body {
    set result [check_layout intact [draw_tia intact] tia_amp ring]
    list [outcomes $result] [string match "*40 on VG and 40 on VREF_F*closed p+ tap ring*" [summary_text $result]]
} -result {{0 PASS {ring PASS}} 1}

test layout_check-1.2 {the pair drawn without its ring fails} -body {
    set result [check_layout removed [draw_tia removed {} tests/faults/guard_ring_removed.patch] tia_amp ring]
    list [outcomes $result] [string match "*no closed p+ tap ring on VSS*" [summary_text $result]]
} -result {{1 FAIL {ring FAIL}} 1}

test layout_check-1.3 {a 5 nm gap in the ring fails, the allowed opening being none} -body {
    set result [check_layout gap [draw_tia gap $cut] tia_amp ring]
    list [outcomes $result] [string match "*no closed p+ tap ring on VSS*" [summary_text $result]]
} -result {{1 FAIL {ring FAIL}} 1}

test layout_check-1.4 {the ring cut and painted back, a gap of zero, passes} -body {
    outcomes [check_layout rejoined [draw_tia rejoined $rejoined] tia_amp ring]
} -result {0 PASS {ring PASS}}

#------------------------------------------------------------------------------
# Guard ring of a small cell
#------------------------------------------------------------------------------

test layout_check-2.1 {a ring 4.995 um from the gates passes, 5 um fails} -body {
    set near [check_layout near [ring_case near {distance 4995}] ring ring]
    set far  [check_layout far [ring_case far {distance 5000}] ring ring]
    list [outcomes $near] [outcomes $far] [string match "*gate at (0.775, 0.500) um is not enclosed*" [summary_text $far]]
} -result {{0 PASS {ring PASS}} {1 FAIL {ring FAIL}} 1}

test layout_check-2.2 {no gate on VREF_F beside the VG gate fails as no pair found} -body {
    set result [check_layout no_vref [ring_case no_vref {vref 0}] ring ring]
    list [outcomes $result] [summary_text $result]
} -result {{1 FAIL {ring FAIL}} {no pair found: no gate on VREF_F lies within 5.000 um of the gates on VG}}

#------------------------------------------------------------------------------
# VG shield
#------------------------------------------------------------------------------

test layout_check-3.1 {VG between VSS planes passes, with its landings and the subcell's own wiring} -body {
    outcomes [check_layout shielded [shield_case shielded {}] shield shield]
} -result {0 PASS {shield PASS}}

test layout_check-3.2 {no plane above fails and names the place} -body {
    set result [check_layout no_above [shield_case no_above {above 0}] shield shield]
    list [outcomes $result] [summary_text $result]
} -result {{1 FAIL {shield FAIL}} {no VSS metal3 above VG at (-0.700, -0.700) to (19.860, -0.640) um}}

test layout_check-3.3 {no plane below fails and names the place} -body {
    set result [check_layout no_below [shield_case no_below {below 0}] shield shield]
    list [outcomes $result] [summary_text $result]
} -result {{1 FAIL {shield FAIL}} {no VSS metal1 below VG at (0.130, -0.700) to (20.700, -0.630) um}}

test layout_check-3.4 {planes reaching 0.495 um past VG fail} -body {
    set result [check_layout narrow [shield_case narrow {margin 495}] shield shield]
    list [outcomes $result] [string match "no VSS metal1 below VG at * to (*, -0.695) um" [summary_text $result]]
} -result {{1 FAIL {shield FAIL}} 1}

test layout_check-3.5 {a plane open 0.505 um around a via fails} -body {
    set result [check_layout wide_hole [shield_case wide_hole {hole 505}] shield shield]
    list [outcomes $result] [summary_text $result]
} -result {{1 FAIL {shield FAIL}} {no VSS metal1 below VG at (0.130, -0.635) to (0.635, -0.630) um}}

test layout_check-3.6 {a plane above on another net fails} -body {
    set result [check_layout vref_plane [shield_case vref_plane {above_net VREF_F}] shield shield]
    list [outcomes $result] [string match "no VSS metal3 above VG*" [summary_text $result]]
} -result {{1 FAIL {shield FAIL}} 1}

test layout_check-3.7 {VG on metal4 in the top cell past its landing fails} -body {
    set result [check_layout stray [shield_case stray {stray 1}] shield shield]
    list [outcomes $result] [string match "VG runs on metal4 outside a via landing at (20.660, *" [summary_text $result]]
} -result {{1 FAIL {shield FAIL}} 1}

test layout_check-3.8 {a missing VG label fails} -body {
    set result [check_layout no_label [shield_case no_label {vg_label 0}] shield shield]
    list [outcomes $result] [summary_text $result]
} -result {{1 FAIL {error -}} {the top cell has no VG label}}

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

test layout_check-4.1 {a missing layout fails} -body {
    set result [check_layout missing [file join $folder none.gds] shield shield]
    list [outcomes $result] [string match "*missing or unreadable*" [summary_text $result]]
} -result {{1 FAIL {error -}} 1}

test layout_check-4.2 {a text file in place of the layout fails} -body {
    set gds [write_file [file join $folder text.gds] "shield\n"]
    set result [check_layout text $gds shield shield]
    list [outcomes $result] [string match "*not a complete GDS file*" [summary_text $result]]
} -result {{1 FAIL {error -}} 1}

test layout_check-4.3 {a layout cut off halfway fails} -body {
    set handle [open [shield_case half {}] rb]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder half.gds] wb]
    puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2}]]
    close $handle
    set result [check_layout half [file join $folder half.gds] shield shield]
    list [outcomes $result] [string match "*not a complete GDS file*" [summary_text $result]]
} -result {{1 FAIL {error -}} 1}

test layout_check-4.4 {a layout without the named cell fails} -body {
    set result [check_layout other_cell [shield_case other_cell {}] channel shield]
    list [outcomes $result] [string match "*holds no cell channel*" [summary_text $result]]
} -result {{1 FAIL {error -}} 1}

test layout_check-4.5 {an unknown part fails} -body {
    set result [check_layout part [shield_case part {}] shield {shield guard}]
    list [outcomes $result] [string match "*unknown part 'guard'*" [summary_text $result]]
} -result {{1 FAIL {error -}} 1}

#------------------------------------------------------------------------------
# Procedures
#------------------------------------------------------------------------------

test layout_check-5.1 {a plane with a slot leaves the wire bare in the slot alone} -body {
    check::subtract {{0 0 1000 100}} {{-100 -100 400 200} {405 -100 1100 200}}
} -result {{400 0 405 100}}

test layout_check-5.2 {the first bare place is the lowest, then the leftmost, in either order} -body {
    set places {{500 0 600 10} {100 0 200 10} {0 20 50 30}}
    list [check::first $places] [check::first [lreverse $places]]
} -result {{100 0 200 10} {100 0 200 10}}

test layout_check-5.3 {coordinates of a .mag file are read in lambda, or per its magscale} -body {
    set plain [write_file [file join $folder plain.mag] "magic\ntech sky130A\n<< metal2 >>\nrect 0 -20 200 20\n<< labels >>\nrlabel metal2 s 90 -10 110 10 0 VG\n<< end >>\n"]
    set scaled [write_file [file join $folder scaled.mag] "magic\ntech sky130A\nmagscale 1 2\n<< metal2 >>\nrect 0 -41 400 41\n<< end >>\n"]
    list [check::layer [check::read_mag $plain] metal2] [dict get [check::read_mag $plain] labels] \
         [check::layer [check::read_mag $scaled] metal2]
} -result {{{0 -200 2000 200}} {{VG metal2 {900 -100 1100 100}}} {{0 -205 2000 205}}}

test layout_check-5.4 {a GDS padded with zeros after ENDLIB is complete, one without ENDLIB is not} -body {
    set padded [write_file [file join $folder padded.gds] "\x00\x06\x00\x02\x00\x03\x00\x04\x04\x00[string repeat \x00 100]"]
    set open [write_file [file join $folder open.gds] "\x00\x06\x00\x02\x00\x03\x00\x04\x05\x00"]
    list [check::gds_complete $padded] [check::gds_complete $open]
} -result {1 0}

cleanupTests
