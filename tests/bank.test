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
test bank-3.3 {the chosen unit is 3.41 um with a worst residual of 8.63 fF} -body {
    lassign [bank::choose_side $mim $c_es 9e-15] side worst
    list $side [format %.3f [expr {$worst * 1e15}]] [dict get $sizes bank.side]
} -result {3.41 8.629 3.41}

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
} -result {43.5 1}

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
} -result {1 3.6}

# 14 units of 21.37 fF leave 0.8 fF in phase, the least of every code
test bank-6.3 {the post script picks code 14 at the cold corner and 300 fF} -body {
    lindex [bank::search $table] 0
} -result 14

cleanupTests
