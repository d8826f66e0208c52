#==============================================================================
# bank.test   compensation bank search, unit, switches and residual
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join $root bench residual_figures.tcl]

set folder  [scratch bank]
set sizes   [committed_sizes]
set corners [spice::corners signoff/channel.limits.toml]
set cold    [spice::corner $corners cold]
set mim     [bank::mim_corners]
set c_es    {30e-15 120e-15 300e-15}
set pi      [expr {acos(-1)}]

# every code at 50 fF unless given
proc table {args} {
    set table [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set table $code {{50 0}}
    }
    foreach {code values} $args {
        dict set table $code $values
    }
    return $table
}

proc reversed {table} {
    set result [dict create]
    foreach code [lreverse [dict keys $table]] {
        dict set result $code [dict get $table $code]
    }
    return $result
}

proc rounded {pair} {
    lassign $pair code residual
    list $code [format %.4g $residual]
}

#------------------------------------------------------------------------------
# Least residual over codes
#------------------------------------------------------------------------------

test bank-1.1 {a least residual just past 10 fF is reported as it is} -body {
    bank::search [table 3 {{10.001 0}}]
} -result {3 10.001}

test bank-1.2 {a code just past 10 fF at one frequency loses to one at 10 fF} -body {
    list [bank::search [table 3 {{9.99 0} {9.99 0} {10.01 0}} 7 {{10 0} {10 0} {10 0}}]] \
         [bank::search [table 3 {{10 0} {10 0} {10 0}} 7 {{9.99 0} {9.99 0} {10.01 0}}]]
} -result {{7 10.0} {3 10.0}}

test bank-1.3 {unequal residuals, the less on the lower code} -body {
    set table [table 2 {{4 0}} 9 {{-6 0}}]
    list [bank::search $table] [bank::search [reversed $table]]
} -result {{2 4.0} {2 4.0}}

test bank-1.4 {unequal residuals, the less on the higher code} -body {
    set table [table 2 {{6 0}} 9 {{-4 0}}]
    list [bank::search $table] [bank::search [reversed $table]]
} -result {{9 4.0} {9 4.0}}

test bank-1.5 {a tie goes to the lower code, in either order} -body {
    set first  [table 4 {{3 4}} 11 {{5 0}}]
    set second [table 4 {{5 0}} 11 {{3 -4}}]
    lmap table [list $first [reversed $first] $second [reversed $second]] {rounded [bank::search $table]}
} -result {{4 5} {4 5} {4 5} {4 5}}

test bank-1.6 {the magnitude counts the quadrature part} -body {
    rounded [bank::search [table 6 {{6 8}} 8 {{9.9 0}}]]
} -result {8 9.9}

#------------------------------------------------------------------------------
# Bad input to the search
#------------------------------------------------------------------------------

test bank-2.1 {a missing code is refused} -body {
    bank::search [dict remove [table] 15]
} -returnCodes error -result {the residual table has no code 15}

test bank-2.2 {a garbled residual is refused} -body {
    bank::search [table 5 {{1.2.3 0}}]
} -returnCodes error -match glob -result {*code 5 is not a number}

test bank-2.3 {a failed residual is refused} -body {
    bank::search [table 5 {{nan 0}}]
} -returnCodes error -match glob -result {*code 5 is not a number}

test bank-2.4 {a code given twice is refused} -body {
    bank::search [dict replace [table] 05 {{1 0}}]
} -returnCodes error -result {code 5 is given twice}

test bank-2.5 {a code beyond 15 is refused} -body {
    bank::search [dict replace [table] 16 {{1 0}}]
} -returnCodes error -match glob -result {code '16' is not one of 0 to 15}

test bank-2.6 {a code that is not a whole number is refused} -body {
    bank::search [dict replace [table] 1.5 {{1 0}}]
} -returnCodes error -match glob -result {code '1.5' is not one of 0 to 15}

test bank-2.7 {a code without residuals is refused} -body {
    bank::search [table 0 {}]
} -returnCodes error -result {code 0 has no residual}

test bank-2.8 {a residual that is not a pair is refused} -body {
    bank::search [table 1 {{1 2 3}}]
} -returnCodes error -match glob -result {*not a pair*}

test bank-2.9 {a table that is not a dictionary is refused} -body {
    bank::search {0 1 2}
} -returnCodes error -result {the residual table is not a dictionary}

#------------------------------------------------------------------------------
# Unit capacitor
#------------------------------------------------------------------------------

# c_a (w + dw)^2 with c_a 1.78, 2 and 2.23 fF/um2 and dw 0.055, 0.15, 0.245 um
test bank-3.1 {a 3.41 um unit at the low, nominal and high cap corners} -body {
    lmap corner {low nom high} {format %.3f [expr {[bank::unit $mim $corner 3.41] * 1e15}]}
} -result {21.371 25.347 29.791}

# 300 - 15 x 1.78 x (3.0123 + 0.055)^2 = 48.80 fF
test bank-3.2 {the published 20 fF unit leaves 48.8 fF at 300 fF and the low corner} -body {
    set rows [lindex [bank::residual_rows $mim [kit::mim_side 20e-15] $c_es] 0]
    lassign [lindex $rows 2] corner c_e code residual
    list $corner $code [format %.2f [expr {$residual * 1e15}]]
} -result {low 15 48.80}

# 30 - 21.371 at the low corner
test bank-3.3 {the model alone chooses 3.41 um with a worst residual of 8.63 fF} -body {
    lassign [bank::choose_side $mim $c_es 9e-15] side worst
    list $side [format %.3f [expr {$worst * 1e15}]]
} -result {3.41 8.629}

test bank-3.4 {a residual target just under the best fails, at the best passes} -body {
    list [catch {bank::choose_side $mim $c_es 8.62e-15} message] [string match {no bank unit*} $message] \
         [lindex [bank::choose_side $mim $c_es 8.63e-15] 0]
} -result {1 1 3.41}

test bank-3.5 {a tie goes to the smaller side} -body {
    lindex [bank::choose_side $mim {0} 1e-15] 0
} -result 2.0

#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------

# 10 um x 5 kOhm / R_target, fingers of 7 um or more in even counts
test bank-4.1 {switch width and fingers from a reference resistance} -body {
    list [bank::width_for 5000 10 5000] [bank::width_for 5000 10 1250] [bank::width_for 5000 10 1900] \
         [bank::width_for 5000 10 20000] [bank::vss_width_for 100 10 1000] [bank::vss_width_for 100 10 5000]
} -result {{10.00 1} {40.00 4} {26.32 2} {7.00 1} {1.00 1} {0.42 1}}

# 10 um fingers: drain strips 2 x 10 x 0.29 um2 and 2 x 2 x (10 + 0.29) um
test bank-4.2 {junction areas of a four-finger switch, drains inside} -body {
    bank::card nfet_01v8 40.00 4
} -result {sky130_fd_pr__nfet_01v8 w=40.00 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74}

test bank-4.3 {every committed switch holds omega R C at or below 0.02 at 10 MHz and the cold corner} -body {
    set switches {}
    foreach kind {tg vss} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend switches [list $kind$bit $kind [dict get $sizes bank.w_$kind$bit] [dict get $sizes bank.nf_$kind$bit]]
        }
    }
    set measured [bank::resistances $cold $switches [file join $folder switches]]
    set high [bank::unit $mim high [dict get $sizes bank.side]]
    set over {}
    dict for {name r} $measured {
        set product [expr {2 * $pi * 10e6 * $r * (1 << [string index $name end]) * $high}]
        if {$product > 0.02} {
            lappend over $name [format %.4f $product]
        }
    }
    set over
} -result {}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

set netlist [read_file netlist/comp_bank.spice]

test bank-5.1 {the cell has its ports in order} -body {
    list [regexp -line {^\.subckt comp_bank VG CMP CODE0 CODE1 CODE2 CODE3 VDD VSS$} $netlist] \
         [regexp -line {^\.ends comp_bank$} $netlist]
} -result {1 1}

test bank-5.2 {fifteen units in groups of 1, 2, 4 and 8, top plates switched, bottom plates on CMP} -body {
    set groups {}
    foreach {- top bottom side length count} [regexp -all -inline -line \
        {^X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+) m=(\d+) mult=\5$} $netlist] {
        lappend groups [list $top $bottom $count [expr {$side == [dict get $sizes bank.side] && $length == $side}]]
    }
    set groups
} -result {{T0 CMP 1 1} {T1 CMP 2 1} {T2 CMP 4 1} {T3 CMP 8 1}}

test bank-5.3 {every element of the cell is a kit device} -body {
    set kit {nfet_01v8 pfet_01v8 cap_mim_m3_1}
    set odd {}
    foreach line [split $netlist \n] {
        if {[regexp {^\s*(\*|\.|$)} $line]} {
            continue
        }
        if {![regexp {^X\S+\s.*\ysky130_fd_pr__(\w+)\y} $line -> device] || $device ni $kit} {
            lappend odd $line
        }
    }
    set odd
} -result {}

# VG held at VDD/2, so a set group's top plate sits there and a clear one at 0
proc top_plates {code} {
    set vdd [dict get $::cold vdd]
    set lines [list "top plates" {*}[spice::model_lines $::cold] ".temp 0" ".include [file normalize netlist/comp_bank.spice]" \
        "vdd vdd 0 $vdd" "vss vss 0 0" "vg vg 0 [expr {$vdd / 2}]" "vcmp cmp 0 0"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vc$bit code$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend lines "xbank vg cmp code0 code1 code2 code3 vdd vss comp_bank" .control op
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "let top$bit = v(xbank.t$bit)" "print top$bit"
    }
    lappend lines .endc .end
    set values [spice::values [spice::run [file join $::folder top_$code] top [join $lines \n]] {top0 top1 top2 top3}]
    lmap bit {0 1 2 3} {format %.2f [dict get $values top$bit]}
}

test bank-5.4 {codes 5 and 10 put the set groups on VG and the clear ones on VSS} -body {
    list [top_plates 5] [top_plates 10]
} -result {{0.81 0.00 0.81 0.00} {0.00 0.81 0.00 0.81}}

#------------------------------------------------------------------------------
# Residual bench against a hand calculation
#------------------------------------------------------------------------------

# The bench runs at the cold corner with C_E = 300 fF on an ideal amplifier
# around the committed bank, which the ratio to the test capacitor allows.
# Code 12 leaves 300 - 12 u_low in phase. Its quadrature at 10 MHz is
# omega R C (C + C_T) for groups 8 and 4, where C_T is the switch's own
# capacitance on the top plate, so it lies above omega R C^2 and, for these
# switches, below 1.6 times that. A factor of 2 in either, or CMP driven in
# phase, falls outside.
# The stand-in has no servo, so the channel's operating-point start and its
# check are left out.
set deck [write_file [file join $folder residual.sp] \
    "[string map {".include channel_start.inc\n" "" ".include channel_op.inc\n" ""} [read_file bench/residual.sp]]\n.param ce=300f\n"]
set log [spice::bench $deck {tests/cases/residual_channel.spice netlist/comp_bank.spice} $cold [file join $folder bench]]
write_file [file join $folder bench run.log] $log
set table [residual_figures::read_log [file join $folder bench run.log]]
lassign [lindex [dict get $table 12] 0] in_phase
lassign [lindex [dict get $table 12] 2] - quadrature
set unit [bank::unit $mim low [dict get $sizes bank.side]]

test bank-6.1 {in-phase residual of code 12 within 1 % of 300 fF - 12 units} -body {
    set hand [expr {300.0 - 12 * $unit * 1e15}]
    list [format %.1f $hand] [near $in_phase $hand 0.01]
} -result {62.4 1}

test bank-6.2 {quadrature of code 12 at 10 MHz between 1 and 1.6 times omega R C^2} -body {
    set switches {}
    foreach bit {2 3} {
        lappend switches [list tg$bit tg [dict get $sizes bank.w_tg$bit] [dict get $sizes bank.nf_tg$bit]]
    }
    set measured [bank::resistances $cold $switches [file join $folder hand]]
    set hand 0.0
    foreach bit {2 3} {
        set c_group [expr {(1 << $bit) * $unit}]
        set hand [expr {$hand + 2 * $pi * 10e6 * [dict get $measured tg$bit] * $c_group * $c_group * 1e15}]
    }
    set ratio [expr {$quadrature / $hand}]
    list [expr {$ratio >= 1.0 && $ratio <= 1.6}] [format %.1f $hand]
} -result {1 3.2}

# 15 units of 19.80 fF leave 3.0 fF in phase, the least of every code
test bank-6.3 {the post script picks code 15 at the cold corner and 300 fF} -body {
    lindex [bank::search $table] 0
} -result 15

#------------------------------------------------------------------------------
# Fit on the extracted bank
#------------------------------------------------------------------------------

source [file join $root sizer bank_fit.tcl]

# Fit file of the given rows {corner cap coupling u0 u1 u2 u3}, in fF, with
# code 15 added up
proc fit_text {side rows} {
    set lines [list "# fit of a test" "side_um $side"]
    foreach row $rows {
        lassign $row name cap coupling u0 u1 u2 u3
        lappend lines [format "%s %s %s %s %s %s %s %.6f" $name $cap $coupling $u0 $u1 $u2 $u3 \
            [expr {$coupling + $u0 + 2 * $u1 + 4 * $u2 + 8 * $u3}]]
    }
    join $lines \n
}

proc read_fit_text {name text} {
    bank::read_fit [write_file [file join $::folder $name.txt] $text]
}

# model units at 3.41 um and a coupling, at the three cap corners
proc model_fit {coupling {order {tt nom slow low fast high}}} {
    set rows {}
    foreach {name cap} $order {
        set unit [format %.6f [expr {[bank::unit $::mim $cap 3.41] * 1e15}]]
        lappend rows [list $name $cap $coupling $unit $unit $unit $unit]
    }
    read_fit_text model_$coupling [fit_text 3.41 $rows]
}

set good_fit [fit_text 3.41 {{tt nom 0 25 25 25 25} {slow low 0 21 21 21 21} {fast high 0 30 30 30 30}}]

test bank-7.1 {a missing fit file fails and says what writes it} -body {
    bank::read_fit [file join $folder none.txt]
} -returnCodes error -match glob -result {bank fit file * does not exist, make bank-fit writes it*}

test bank-7.2 {a garbled number fails and names its line} -body {
    read_fit_text garbled [string map {"slow low 0 21 " "slow low 0 21fF "} $good_fit]
} -returnCodes error -match glob -result {*garbled.txt:4: '21fF' is not a number}

test bank-7.3 {a row short of a column fails} -body {
    read_fit_text short [regsub -line {^(fast high 0 30 30 30) 30 .*$} $good_fit {\1}]
} -returnCodes error -match glob -result {*short.txt:5: expected 'corner cap coupling*}

test bank-7.4 {no side fails, and a side given twice fails} -body {
    list [catch {read_fit_text no_side [regsub -line {^side_um.*$} $good_fit ""]} message] $message \
         [catch {read_fit_text two_sides "$good_fit\nside_um 3.41"} message_2] [string match {*side_um is given twice} $message_2]
} -match glob -result {1 {*gives no side_um} 1 1}

test bank-7.5 {no row at the high cap corner fails} -body {
    read_fit_text no_high [regsub -line {^fast high.*$} $good_fit ""]
} -returnCodes error -match glob -result {*has no row at the high cap corner}

# 0 + 21 + 42 + 84 + 168 = 315 fF, and 1 % of code 15 is allowed
test bank-7.6 {code 15 just over 1 % off the groups fails, just under passes} -body {
    set over [regsub -line {^(slow low 0 21 21 21 21) .*$} $good_fit {\1 318.2}]
    set under [regsub -line {^(slow low 0 21 21 21 21) .*$} $good_fit {\1 318.1}]
    list [catch {read_fit_text over $over} message] [string match {*code 15 is 318.2 fF, but the coupling and groups add to 315.0000 fF} $message] \
         [llength [dict get [read_fit_text under $under] rows]]
} -result {1 1 3}

# Review L9: 120 - 2 - 6 x 21.371 = -10.226 fF at the low corner. The
# coupling counted twice gives 10.74 fF at tt and code 5, with the wrong
# sign 10.63 fF at 30 fF.
test bank-7.7 {2 fF of coupling on the 3.41 um unit gives 10.23 fF at low, 120 fF, code 6} -body {
    lassign [bank::fit_rows $mim [model_fit 2] 3.41 $c_es] rows worst
    set found {}
    foreach row $rows {
        if {[lindex $row 4] == $worst} {
            lassign $row corner cap c_e code
            set found [list $corner $cap [format %.0f [expr {$c_e * 1e15}]] $code]
        }
    }
    set hand [expr {6 * [bank::unit $mim low 3.41] * 1e15 - 118.0}]
    list {*}$found [format %.2f [expr {$worst * 1e15}]] [expr {abs($worst * 1e15 - $hand) < 0.01}]
} -result {slow low 120 6 10.23 1}

test bank-7.8 {the fit moves the unit to 3.37 um for 2 fF of coupling, and keeps 3.41 um for none} -body {
    lassign [bank::choose_fit $mim [model_fit 2] $c_es 9e-15] side worst
    lassign [bank::choose_fit $mim [model_fit 0] $c_es 9e-15] side_0 worst_0
    list $side [format %.2f [expr {$worst * 1e15}]] $side_0 [format %.2f [expr {$worst_0 * 1e15}]]
} -result {3.37 7.28 3.41 8.63}

# Two rows at the low cap corner, cold with 2 fF of coupling: the worst is
# cold's 10.23 fF at 120 fF whichever row comes first.
test bank-7.9 {unequal couplings at two corners give the same worst in both orders} -body {
    set rows {}
    foreach order {{slow 0 cold 2} {cold 2 slow 0}} {
        set fit_rows {}
        foreach {name coupling} $order {
            set unit [format %.6f [expr {[bank::unit $mim low 3.41] * 1e15}]]
            lappend fit_rows [list $name low $coupling $unit $unit $unit $unit]
        }
        lappend fit_rows [list tt nom 0 {*}[lrepeat 4 [format %.6f [expr {[bank::unit $mim nom 3.41] * 1e15}]]]]
        lappend fit_rows [list fast high 0 {*}[lrepeat 4 [format %.6f [expr {[bank::unit $mim high 3.41] * 1e15}]]]]
        set fit [read_fit_text order_[llength $rows] [fit_text 3.41 $fit_rows]]
        lassign [bank::fit_rows $mim $fit 3.41 $c_es] found worst
        foreach row $found {
            if {[lindex $row 4] == $worst} {
                lappend rows [list [lindex $row 0] [format %.2f [expr {$worst * 1e15}]]]
            }
        }
    }
    set rows
} -result {{cold 10.23} {cold 10.23}}

# 8 x (23 - 21.3711 + 19.7976) fF, the extracted part kept at 3.28 um
test bank-7.10 {a group at a new side keeps its extracted part over the model} -body {
    set fit [read_fit_text groups [fit_text 3.41 {{tt nom 0 25 25 25 25} {slow low 0 21 21 21 23} {fast high 0 30 30 30 30}}]]
    set row [lindex [dict get $fit rows] 1]
    format %.3f [expr {[lindex [bank::fit_groups $mim $fit $row 3.28] 3] * 1e15}]
} -result 171.412

test bank-7.11 {a residual target just under the fitted best fails, at the best passes} -body {
    set fit [model_fit 2]
    list [catch {bank::choose_fit $mim $fit $c_es 7.28e-15} message] [string match {no bank unit*} $message] \
         [lindex [bank::choose_fit $mim $fit $c_es 7.29e-15] 0]
} -result {1 1 3.37}

test bank-7.12 {the committed fit was extracted at the committed side, which the fit keeps} -body {
    set fit [bank::read_fit sizer/bank_fit.txt]
    lassign [bank::choose_fit $mim $fit $c_es 9e-15] side worst
    list [format %.2f [dict get $fit side]] [dict get $sizes bank.side] $side
} -result {3.28 3.28 3.28}

test bank-7.13 {the sizer without its fit file fails at once and writes nothing} -body {
    set out [file join $folder no_fit]
    file mkdir $out
    set targets [write_file [file join $folder no_fit.txt] \
        [string map {sizer/bank_fit.txt sizer/none.txt} [read_file sizer/targets/channel.txt]]]
    set status [catch {exec tclsh sizer/size.tcl $targets signoff/channel.limits.toml $out [file join $folder no_fit_run]} message]
    list $status [string match "*bank fit file*none.txt does not exist*" $message] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

#------------------------------------------------------------------------------
# Fit file generator
#------------------------------------------------------------------------------

proc femto {values} {
    set result [dict create]
    foreach {name value} $values {
        dict set result $name [expr {$value * 1e-15}]
    }
    return $result
}

test bank-8.1 {coupling, units and code 15 from the capacitance of each code} -body {
    lassign [bank_fit::figures [femto {c_0 0.5 c_1 25.5 c_2 52.5 c_4 100.5 c_8 192.5 c_15 369.5}]] coupling units full
    list [format %.2f [expr {$coupling * 1e15}]] [lmap unit $units {format %.2f [expr {$unit * 1e15}]}] \
         [format %.2f [expr {$full * 1e15}]]
} -result {0.50 {25.00 26.00 25.00 24.00} 369.50}

test bank-8.2 {code 15 that the groups do not add up to fails} -body {
    bank_fit::figures [femto {c_0 0.5 c_1 25.5 c_2 52.5 c_4 100.5 c_8 192.5 c_15 380}]
} -returnCodes error -result {code 15 gives 380 fF, the coupling and groups add to 369.5 fF}

test bank-8.3 {a group that adds no capacitance fails} -body {
    bank_fit::figures [femto {c_0 0.5 c_1 0.5 c_2 52.5 c_4 100.5 c_8 192.5 c_15 343.5}]
} -returnCodes error -result {group 0 adds 0 fF, not a capacitance}

test bank-8.4 {units of two sides or a missing netlist fail} -body {
    set text [read_file netlist/comp_bank.spice]
    set two [write_file [file join $folder two_sides.spice] [regsub {w=3.28 l=3.28 m=8} $text {w=3.3 l=3.3 m=8}]]
    list [catch {bank_fit::drawn_side $two} message] [string match {*sides 3.280, 3.300 um, not one} $message] \
         [catch {bank_fit::drawn_side [file join $folder none.spice]} message_2] [string match {*does not exist} $message_2]
} -result {1 1 1 1}

test bank-8.5 {the written fit reads back with its figures} -body {
    set rows [list [list tt nom 0.5e-15 {25e-15 26e-15 25e-15 24e-15} 369.5e-15] \
                   [list slow low 0 {21e-15 21e-15 21e-15 21e-15} 315e-15] \
                   [list fast high 0 {30e-15 30e-15 30e-15 30e-15} 450e-15]]
    set fit [read_fit_text round [bank_fit::text 3.280 test.spice $rows]]
    lassign [lindex [dict get $fit rows] 0] name cap coupling units full
    list [dict get $fit side] $name $cap [format %.2f [expr {$coupling * 1e15}]] [format %.2f [expr {[lindex $units 1] * 1e15}]]
} -result {3.28 tt nom 0.50 26.00}

# On the schematic bank each group is its MIM units alone, 19.798 fF at the
# low cap corner, so a wrong sign or scale of the measurement shows.
test bank-8.6 {the schematic bank measures the model's unit within 1 % at the cold corner} -body {
    set log [spice::run [file join $folder measure] bank_fit [bank_fit::deck $cold netlist/comp_bank.spice]]
    lassign [bank_fit::figures [spice::values $log {c_0 c_1 c_2 c_4 c_8 c_15}]] coupling units
    set model [bank::unit $mim low [dict get $sizes bank.side]]
    list [expr {abs($coupling) < 0.05e-15}] {*}[lmap unit $units {near $unit $model 0.01}]
} -result {1 1 1 1 1}

cleanupTests
