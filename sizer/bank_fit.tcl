#!/usr/bin/env tclsh
#==============================================================================
# bank_fit.tcl   extracted bank figures for the sizer's unit fit
#==============================================================================

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set ::sizer_root [file dirname $here]
foreach part {spice kit bank} {
    source [file join $here $part.tcl]
}

namespace eval bank_fit {
    variable codes     {0 1 2 4 8 15}
    variable frequency 1e5

    # code 15 against the coupling and the four groups
    variable additive 0.01
}

#------------------------------------------------------------------------------
# Extracted netlist
#------------------------------------------------------------------------------

# Side of the MIM units drawn in the extracted bank, in um. Every unit must
# be square and of one side.
proc bank_fit::drawn_side {netlist} {
    if {![file isfile $netlist]} {
        error "extracted netlist $netlist does not exist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt comp_bank VG CMP CODE0 CODE1 CODE2 CODE3 VDD VSS\s*$} $text]} {
        error "$netlist holds no comp_bank with the schematic's ports"
    }
    set sides {}
    foreach line [split $text \n] {
        if {![string match *cap_mim_m3_1* $line]} {
            continue
        }
        if {![regexp {\yl=([0-9.]+)} $line -> length] || ![regexp {\yw=([0-9.]+)} $line -> width]} {
            error "$netlist: can't read the MIM unit '$line'"
        }
        if {$length != $width} {
            error "$netlist: a MIM unit is $width x $length um, not square"
        }
        lappend sides [format %.3f $width]
    }
    set sides [lsort -unique $sides]
    if {[llength $sides] != 1} {
        error "$netlist holds MIM units of sides [join $sides {, }] um, not one"
    }
    return [lindex $sides 0]
}

#------------------------------------------------------------------------------
# Capacitance from CMP into VG
#------------------------------------------------------------------------------

# VG held at VDD/2 and CMP driven, one small-signal run a code. The current
# that the bank puts into VG leaves through vg, so C = Im(i(vg)) / omega.
proc bank_fit::deck {corner netlist} {
    variable codes
    variable frequency
    set vdd [dict get $corner vdd]
    set lines [list "bank capacitance from CMP at [dict get $corner name]" {*}[spice::model_lines $corner] \
        ".temp [dict get $corner temp]" ".include [file normalize $netlist]" \
        "vdd vdd 0 $vdd" "vss vss 0 0" "vg vg 0 dc [expr {$vdd / 2.0}] ac 0" "vcmp cmp 0 dc 0 ac 1"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vc$bit code$bit 0 0"
    }
    lappend lines "xbank vg cmp code0 code1 code2 code3 vdd vss comp_bank" .control
    foreach code $codes {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vc$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "ac lin 1 $frequency $frequency" \
            "let c_$code = imag(i(vg)) / (2 * pi * $frequency)" "print c_$code"
    }
    lappend lines .endc .end
    join $lines \n
}

# Coupling at code 0, capacitance per unit of each group, and code 15, from
# the capacitance of each code in F. Code 15 must equal the coupling and
# the groups added up.
proc bank_fit::figures {values} {
    variable additive
    set coupling [dict get $values c_0]
    set units {}
    set sum $coupling
    for {set bit 0} {$bit < 4} {incr bit} {
        set group [expr {[dict get $values c_[expr {1 << $bit}]] - $coupling}]
        if {$group <= 0} {
            error "group $bit adds [format %.4g [expr {$group * 1e15}]] fF, not a capacitance"
        }
        lappend units [expr {$group / (1 << $bit)}]
        set sum [expr {$sum + $group}]
    }
    set full [dict get $values c_15]
    if {abs($full - $sum) > $additive * abs($full)} {
        error "code 15 gives [format %.4g [expr {$full * 1e15}]] fF, the coupling and groups add to [format %.4g [expr {$sum * 1e15}]] fF"
    }
    list $coupling $units $full
}

proc bank_fit::measure {corners netlist folder} {
    variable codes
    set rows {}
    dict for {name corner} $corners {
        set log [spice::run [file join $folder $name] bank_fit [deck $corner $netlist]]
        set values [spice::values $log [lmap code $codes {string cat c_ $code}]]
        lassign [figures $values] coupling units full
        lappend rows [list $name [dict get $corner cap] $coupling $units $full]
    }
    return $rows
}

#------------------------------------------------------------------------------
# Fit file
#------------------------------------------------------------------------------

proc bank_fit::text {side source rows} {
    set lines [list \
        "#==============================================================================" \
        "# bank_fit.txt   extracted bank figures for the sizer's unit fit" \
        "#==============================================================================" "" \
        "# Generated by sizer/bank_fit.tcl (make bank-fit) from the extracted" \
        "# comp_bank, $source. Capacitance from CMP into VG at 100 kHz" \
        "# with VG at VDD/2, in fF: the coupling at code 0, each group's part per" \
        "# unit, and code 15." "" \
        [format "%-8s %s" side_um $side] "" \
        [format "# %-6s %-5s %-12s %-10s %-10s %-10s %-10s %s" corner cap coupling_ff unit0_ff unit1_ff unit2_ff unit3_ff full_ff]]
    foreach row $rows {
        lassign $row name cap coupling units full
        lappend lines [format "  %-6s %-5s %-12.5f %-10.4f %-10.4f %-10.4f %-10.4f %.4f" $name $cap \
            [expr {$coupling * 1e15}] {*}[lmap unit $units {expr {$unit * 1e15}}] [expr {$full * 1e15}]]
    }
    join $lines \n
}

proc bank_fit::main {argv} {
    if {[llength $argv] != 4} {
        error "usage: bank_fit.tcl EXTRACTED_NETLIST LIMITS OUTPUT RUN_FOLDER"
    }
    lassign $argv netlist limits output folder
    set side [drawn_side $netlist]
    set rows [measure [spice::corners $limits] $netlist $folder]
    set text [text $side $netlist $rows]

    # the written file must read back as the sizer reads it
    set part $output.part
    set handle [open $part w]
    puts $handle $text
    close $handle
    if {[catch {bank::read_fit $part} message]} {
        file delete -force $part
        error "the fit file does not read back: $message"
    }
    file rename -force $part $output
    puts "wrote $output, units drawn at $side um"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bank_fit::main $argv} message]} {
        puts stderr "bank_fit.tcl: $message"
        exit 1
    }
}
