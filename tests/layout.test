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

#------------------------------------------------------------------------------
# aux_amp
#------------------------------------------------------------------------------

# Runs the OA generator for the given cell in a scratch copy, as generate
# does, with CELL unset when cell is empty.
proc generate_aux {name text cell} {
    set root [file join $::folder $name]
    file mkdir [file join $root layout] [file join $root netlist]
    file copy -force layout/aux_amp.tcl layout/lib.tcl [file join $root layout]
    write_file [file join $root netlist sizes.tcl] $text
    set environment [expr {$cell eq "" ? [list -u CELL] : [list CELL=$cell]}]
    set status [catch {exec env {*}$environment magic -dnull -noconsole -rcfile $::magicrc \
        [file join $root layout aux_amp.tcl] </dev/null 2>@1} output]
    list $status $output [lmap path [glob -nocomplain -directory [file join $root build gds] *] {file tail $path}]
}

proc set_size {text name value} {
    regsub -line "^[string map {. \\.} $name] .*\$" $text [format "%-24s %s" $name $value]
}

test layout-3.1 {the committed sizes draw OA_1} -body {
    lassign [generate_aux oa1 $good aux_amp_oa1] status output files
    list $status $files
} -result {0 aux_amp_oa1.gds}

test layout-3.2 {no cell name or an unknown one fails and leaves no GDS} -body {
    lassign [generate_aux no_cell $good ""] status output files
    lassign [generate_aux oa3 $good aux_amp_oa3] status_2 output_2 files_2
    list $status [string match "*set CELL to one of aux_amp_oa1, aux_amp_oa2*" $output] $files \
         $status_2 [string match "*got 'aux_amp_oa3'*" $output_2] $files_2
} -result {1 1 {} 1 1 {}}

test layout-3.3 {pair fingers one group of four short of the committed count fail} -body {
    set text [set_size $good aux1.w_pair 345.80]
    set text [set_size $text aux1.nf_pair 38]
    lassign [generate_aux pair_38 $text aux_amp_oa1] status output files
    list $status [string match "*aux1.nf_pair = 38 cannot be split into 4 equal units*" $output] $files
} -result {1 1 {}}

test layout-3.4 {a mirror width 0.02 um off the four-unit step fails} -body {
    lassign [generate_aux mirror_step [set_size $good aux2.w_mirror 34.74] aux_amp_oa2] status output files
    list $status [string match "*aux2.w_mirror / 4 is not a multiple of 0.01 um*" $output] $files
} -result {1 1 {}}

test layout-3.5 {an odd count of Miller capacitors fails} -body {
    lassign [generate_aux cc_odd [set_size $good aux1.cc_m 5] aux_amp_oa1] status output files
    list $status [string match "*aux1.cc_m = 5 cannot fill two columns*" $output] $files
} -result {1 1 {}}

test layout-3.6 {an odd count of filter segments fails} -body {
    lassign [generate_aux filter_odd [set_size $good aux.n_filter 5] aux_amp_oa2] status output files
    list $status [string match "*aux.n_filter = 5*" $output] $files
} -result {1 1 {}}

test layout-3.7 {a garbled or missing size of OA_2 fails and names it} -body {
    lassign [generate_aux cc_garbled [set_size $good aux2.cc_side 24.54um] aux_amp_oa2] status output files
    lassign [generate_aux cc_missing [regsub -line {^aux2\.cc_side.*$} $good ""] aux_amp_oa2] status_2 output_2 files_2
    list $status [string match "*value of aux2.cc_side is not a number*" $output] $files \
         $status_2 [string match "*lacks aux2.cc_side*" $output_2] $files_2
} -result {1 1 {} 1 1 {}}

test layout-3.8 {a Miller capacitor side just past 30 um fails} -body {
    lassign [generate_aux cc_wide [set_size $good aux1.cc_side 30.01] aux_amp_oa1] status output files
    list $status [string match "*aux1.cc_side = 30.01 um is outside 2.0 to 30.0 um*" $output] $files
} -result {1 1 {}}

#------------------------------------------------------------------------------
# bias
#------------------------------------------------------------------------------

test layout-4.1 {an odd count of N2 units fails and leaves no GDS} -body {
    lassign [generate n2_odd [regsub -line {^bias\.m_n2.*$} $good "bias.m_n2                15"] bias] status output files
    list $status [string match "*bias.m_n2 = 15 is not an even count*" $output] $files
} -result {1 1 {}}

test layout-4.2 {a resistor width other than the kit's 0.69 um fails} -body {
    lassign [generate res_wide [regsub -line {^bias\.w_res.*$} $good "bias.w_res               1.41"] bias] status output files
    list $status [string match "*bias.w_res = 1.41 um*" $output] $files
} -result {1 1 {}}

test layout-4.3 {a pseudo-resistor width that four fingers cannot split fails} -body {
    lassign [generate pr_odd [regsub -line {^bias\.pr1_w.*$} $good "bias.pr1_w               28.13"] bias] status output files
    list $status [string match "*bias.pr1_w = 28.13 um cannot be cut into four fingers*" $output] $files
} -result {1 1 {}}

test layout-4.4 {R_x segments just past 40 um fail, 40 um builds} -body {
    lassign [generate rx_long [regsub -line {^bias\.l_r1.*$} $good "bias.l_r1                40.01"] bias] status output files
    lassign [generate rx_40 [regsub -line {^bias\.l_r1.*$} $good "bias.l_r1                40"] bias] status_40 - files_40
    list $status [string match "*bias.l_r1 = 40.01 um is outside*" $output] $files $status_40 [llength $files_40]
} -result {1 1 {} 0 1}

test layout-4.5 {a missing size of the bias cell fails and names it} -body {
    lassign [generate ct_missing [regsub -line {^bias\.ct_side.*$} $good ""] bias] status output files
    list $status [string match "*lacks bias.ct_side*" $output] $files
} -result {1 1 {}}

test layout-4.6 {no timing capacitor draws the cell without MIM} -body {
    lassign [generate ct_none [regsub -line {^bias\.ct_m.*$} $good "bias.ct_m                0"] bias] status output files
    list $status [llength $files]
} -result {0 1}

#------------------------------------------------------------------------------
# comp_bank
#------------------------------------------------------------------------------

test layout-5.1 {the committed sizes draw the bank} -body {
    lassign [generate bank $good comp_bank] status output files
    list $status [lmap path $files {file tail $path}]
} -result {0 comp_bank.gds}

test layout-5.2 {three transmission-gate fingers fail and leave no GDS} -body {
    lassign [generate tg_odd [set_size $good bank.nf_tg3 3] comp_bank] status output files
    list $status [string match "*bank.nf_tg3 = 3 is neither 1 nor an even count*" $output] $files
} -result {1 1 {}}

test layout-5.3 {a unit side just past 10 um fails, a missing one is named} -body {
    lassign [generate side_wide [set_size $good bank.side 10.01] comp_bank] status output files
    lassign [generate side_missing [regsub -line {^bank\.side .*$} $good ""] comp_bank] status_2 output_2 files_2
    list $status [string match "*bank.side = 10.01 um is outside 2.0 to 10.0 um*" $output] $files \
         $status_2 [string match "*lacks bank.side*" $output_2] $files_2
} -result {1 1 {} 1 1 {}}

test layout-5.4 {a VSS switch of two fingers fails} -body {
    lassign [generate vss_two [set_size $good bank.nf_vss2 2] comp_bank] status output files
    list $status [string match "*bank.nf_vss2 = 2*one finger*" $output] $files
} -result {1 1 {}}

#------------------------------------------------------------------------------
# servo
#------------------------------------------------------------------------------

# The servo places the OA cells as built, so both are drawn once from the
# committed sizes and copied into each scratch copy.
generate_aux servo_oa1 $good aux_amp_oa1
generate_aux servo_oa2 $good aux_amp_oa2

# Runs the servo generator in a scratch copy whose sizes file is the given
# text, with the OA cells' GDS unless oa is 0
proc generate_servo {name text {oa 1}} {
    set root [file join $::folder $name]
    file mkdir [file join $root layout] [file join $root netlist] [file join $root build gds]
    file copy -force layout/servo.tcl layout/lib.tcl [file join $root layout]
    write_file [file join $root netlist sizes.tcl] $text
    if {$oa} {
        foreach cell {aux_amp_oa1 aux_amp_oa2} {
            file copy -force [file join $::folder servo_[string range $cell end-2 end] build gds $cell.gds] \
                [file join $root build gds]
        }
    }
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc \
        [file join $root layout servo.tcl] </dev/null 2>@1} output]
    list $status $output [file exists [file join $root build gds servo.gds]]
}

test layout-6.1 {the committed sizes draw the servo} -body {
    lassign [generate_servo servo $good] status output drawn
    list $status $drawn
} -result {0 1}

test layout-6.2 {without the OA cells the servo fails and leaves no GDS} -body {
    lassign [generate_servo no_oa $good 0] status output drawn
    list $status [string match "*aux_amp_oa1.gds is missing*" $output] $drawn
} -result {1 1 0}

test layout-6.3 {a missing or garbled size of the servo fails and names it} -body {
    lassign [generate_servo c1_missing [regsub -line {^servo\.c1_side.*$} $good ""]] status output drawn
    lassign [generate_servo n_garbled [set_size $good servo.n 24x]] status_2 output_2 drawn_2
    list $status [string match "*lacks servo.c1_side*" $output] $drawn \
         $status_2 [string match "*value of servo.n is not a number*" $output_2] $drawn_2
} -result {1 1 0 1 1 0}

test layout-6.4 {one reducer unit more than the array holds fails} -body {
    lassign [generate_servo n_49 [set_size $good servo.n 49]] status output drawn
    list $status [string match "*servo.n = 49 is outside the 1 to 48 units*" $output] $drawn
} -result {1 1 0}

test layout-6.5 {M_a drawn as one unit, as the ma_equal_mb fault draws it, builds} -body {
    lassign [generate_servo n_1 [set_size $good servo.n 1]] status output drawn
    list $status $drawn
} -result {0 1}

test layout-6.6 {a reducer that N + 1 lays in one long row is wider than OA_1 and fails} -body {
    lassign [generate_servo n_46 [set_size $good servo.n 46]] status output drawn
    list $status [string match "*reducer of 46 units are wider than OA_1*" $output] $drawn
} -result {1 1 0}

test layout-6.7 {an odd count of R1 segments fails} -body {
    lassign [generate_servo r1_odd [set_size $good bias.n_r1 3]] status output drawn
    list $status [string match "*bias.n_r1 = 3 is not an even count*" $output] $drawn
} -result {1 1 0}

test layout-6.8 {R1 segments just past 20 um fail} -body {
    lassign [generate_servo r1_long [set_size $good bias.l_r1 20.01]] status output drawn
    list $status [string match "*bias.l_r1 = 20.01 um is outside 2.0 to 20.0 um*" $output] $drawn
} -result {1 1 0}

test layout-6.9 {reducer units just below 1 um wide fail} -body {
    lassign [generate_servo unit_narrow [set_size $good bias.ma_w 0.99]] status output drawn
    list $status [string match "*bias.ma_w = 0.99 um is outside 1.0 to 10.0 um*" $output] $drawn
} -result {1 1 0}

test layout-6.10 {an odd count of C1 units fails} -body {
    lassign [generate_servo c1_odd [set_size $good servo.c1_m 3]] status output drawn
    list $status [string match "*servo.c1_m = 3 cannot be split equally*" $output] $drawn
} -result {1 1 0}

test layout-6.11 {C1 units 0.01 um wider than the room over OA_2 fail, the widest that fit build} -body {
    lassign [generate_servo c1_wide [set_size $good servo.c1_side 25.49]] status output drawn
    lassign [generate_servo c1_widest [set_size $good servo.c1_side 25.48]] status_2 - drawn_2
    list $status [string match "*2 C1 units of 25.49 um*wider than the 54.68 um free over oa2*" $output] $drawn \
         $status_2 $drawn_2
} -result {1 1 0 0 1}

test layout-6.12 {a C_RA side just past 30 um fails} -body {
    lassign [generate_servo cra_wide [set_size $good servo.cra_side 30.01]] status output drawn
    list $status [string match "*servo.cra_side = 30.01 um is outside 2.0 to 30.0 um*" $output] $drawn
} -result {1 1 0}

cleanupTests
