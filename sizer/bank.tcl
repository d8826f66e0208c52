#==============================================================================
# bank.tcl   compensation bank sizing, code search and netlist
#==============================================================================

namespace eval bank {
    variable pi      [expr {acos(-1)}]
    variable codes   16
    variable corners {low nom high}

    # unit sides scanned, in hundredths of a um
    variable side_min 200
    variable side_max 600

    # switches
    variable length     0.15
    variable reference  10
    variable w_min      0.42

    # Transmission-gate fingers are kept at 7 um or wider, because narrower
    # ones fall in other bins of the kit's models. A 4 um finger has 1.5 times
    # the resistance of a 10 um one at ss and 0 C, and 28 times its leakage at
    # ff and 85 C.
    variable finger_min 7
    variable inv_n      {nfet_01v8 0.42 0.15}
    variable inv_p      {pfet_01v8 0.84 0.15}

    # Diffusion beside each gate, from licon and its spacing to poly and
    # enclosure in diffusion. The kit's models take zero junction area unless
    # it is given, so the switch junctions on VG would not be simulated.
    variable strip 0.29

    # resistance runs are repeated at most this often
    variable passes 4
}

#------------------------------------------------------------------------------
# Least residual over codes
#------------------------------------------------------------------------------

# The table maps each code from 0 to 15 to its complex residuals {re im}, one
# per frequency. A code is judged by its greatest magnitude, and the least of
# those wins. On a tie the lower code wins, since it puts less capacitance on
# VG. Returns {code residual}.
proc bank::search {table} {
    variable codes
    if {[catch {dict size $table} count]} {
        error "the residual table is not a dictionary"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set worst [dict create]
    dict for {code values} $table {
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] >= $codes} {
            error "code '$code' is not one of 0 to [expr {$codes - 1}]"
        }
        set code [scan $code %d]
        if {[dict exists $worst $code]} {
            error "code $code is given twice"
        }
        if {[catch {llength $values} length] || $length == 0} {
            error "code $code has no residual"
        }
        set greatest 0.0
        foreach value $values {
            if {[catch {llength $value} parts] || $parts != 2} {
                error "residual '$value' of code $code is not a pair {re im}"
            }
            foreach part $value {
                if {![regexp $number $part]} {
                    error "residual '$value' of code $code is not a number"
                }
            }
            lassign $value re im
            set greatest [expr {max($greatest, hypot($re, $im))}]
        }
        dict set worst $code $greatest
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $worst $code]} {
            error "the residual table has no code $code"
        }
    }

    set best 0
    for {set code 1} {$code < $codes} {incr code} {
        if {[dict get $worst $code] < [dict get $worst $best]} {
            set best $code
        }
    }
    list $best [dict get $worst $best]
}

# in-phase residual of each code for a unit capacitance
proc bank::ideal_table {unit c_e} {
    variable codes
    set table [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        dict set table $code [list [list [expr {$c_e - $code * $unit}] 0.0]]
    }
    return $table
}

#------------------------------------------------------------------------------
# Unit capacitor
#------------------------------------------------------------------------------

# MIM {c_a dw} of each cap corner
proc bank::mim_corners {} {
    variable corners
    set mim [dict create]
    foreach corner $corners {
        dict set mim $corner [kit::mim $corner]
    }
    return $mim
}

proc bank::unit {mim corner side} {
    lassign [dict get $mim $corner] ca dw
    expr {$ca * ($side + $dw) * ($side + $dw)}
}

# Rows {corner c_e code residual} for one unit side, and the worst residual.
proc bank::residual_rows {mim side c_es} {
    variable corners
    set rows {}
    set worst 0.0
    foreach corner $corners {
        set unit [unit $mim $corner $side]
        foreach c_e $c_es {
            lassign [search [ideal_table $unit $c_e]] code residual
            lappend rows [list $corner $c_e $code $residual]
            set worst [expr {max($worst, $residual)}]
        }
    }
    list $rows $worst
}

# The square unit whose worst residual over the cap corners and electrode
# values is least, and at most limit. The smaller side wins a tie.
proc bank::choose_side {mim c_es limit} {
    best_side [list bank::model_worst $mim $c_es] $limit
}

proc bank::model_worst {mim c_es side} {
    lindex [residual_rows $mim $side $c_es] 1
}

# Scans the sides for the least worst residual that worst_of gives
proc bank::best_side {worst_of limit} {
    variable side_min
    variable side_max
    set best ""
    for {set step $side_min} {$step <= $side_max} {incr step} {
        set side [expr {$step / 100.0}]
        set worst [{*}$worst_of $side]
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $side $worst]
        }
    }
    if {[lindex $best 1] > $limit} {
        error "no bank unit keeps the residual within $limit F, the best leaves [lindex $best 1] F"
    }
    return $best
}

#------------------------------------------------------------------------------
# Fit on the extracted bank
#------------------------------------------------------------------------------

# Reads the figures of the extracted bank that make bank-fit writes: the
# side its units were drawn at, and for each corner its cap corner, the
# coupling from CMP to VG at code 0, each group's capacitance per unit and
# code 15, in fF. Returns side (um) and rows of {corner cap coupling units
# full} in F.
proc bank::read_fit {path} {
    variable corners
    if {![file isfile $path]} {
        error "bank fit file $path does not exist, make bank-fit writes it from the extracted bank"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set side ""
    set rows {}
    set names {}
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} fields]} {
            error "$path:$count: can't read '$line'"
        }
        if {$fields == 2 && [lindex $line 0] eq "side_um"} {
            if {$side ne ""} {
                error "$path:$count: side_um is given twice"
            }
            set side [lindex $line 1]
            if {![regexp $number $side] || $side <= 0} {
                error "$path:$count: side_um '$side' is not a positive number"
            }
            continue
        }
        if {$fields != 8} {
            error "$path:$count: expected 'corner cap coupling unit0 unit1 unit2 unit3 full', got '$line'"
        }
        lassign $line name cap coupling u0 u1 u2 u3 full
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$path:$count: '$name' is not a corner name"
        }
        if {$name in $names} {
            error "$path:$count: corner $name is given twice"
        }
        if {$cap ni $corners} {
            error "$path:$count: cap corner '$cap' is not one of [join $corners {, }]"
        }
        foreach value [list $coupling $u0 $u1 $u2 $u3 $full] {
            if {![regexp $number $value]} {
                error "$path:$count: '$value' is not a number"
            }
        }
        foreach value [list $u0 $u1 $u2 $u3 $full] {
            if {$value <= 0} {
                error "$path:$count: a unit or code 15 of $value fF is not a capacitance"
            }
        }
        set sum [expr {$coupling + $u0 + 2 * $u1 + 4 * $u2 + 8 * $u3}]
        if {abs($full - $sum) > 0.01 * $full} {
            error "$path:$count: code 15 is $full fF, but the coupling and groups add to [format %.4f $sum] fF"
        }
        lappend names $name
        lappend rows [list $name $cap [expr {$coupling * 1e-15}] \
            [lmap unit [list $u0 $u1 $u2 $u3] {expr {$unit * 1e-15}}] [expr {$full * 1e-15}]]
    }
    if {$side eq ""} {
        error "$path gives no side_um"
    }
    foreach cap $corners {
        if {$cap ni [lmap row $rows {lindex $row 1}]} {
            error "$path has no row at the $cap cap corner"
        }
    }
    dict create side [expr {double($side)}] rows $rows
}

# Groups of a fit row at a unit side: the model's unit at that side with
# each group's extracted part over the model at the drawn side
proc bank::fit_groups {mim fit row side} {
    lassign $row - cap - units
    set drawn [unit $mim $cap [dict get $fit side]]
    set here [unit $mim $cap $side]
    lmap extracted $units bit {0 1 2 3} {
        expr {(1 << $bit) * ($extracted - $drawn + $here)}
    }
}

# in-phase residual of each code with the coupling counted
proc bank::fit_table {groups coupling c_e} {
    variable codes
    set table [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        set bank $coupling
        foreach group $groups bit {0 1 2 3} {
            if {($code >> $bit) & 1} {
                set bank [expr {$bank + $group}]
            }
        }
        dict set table $code [list [list [expr {$c_e - $bank}] 0.0]]
    }
    return $table
}

# Rows {corner cap c_e code residual} of every fit row for one unit side,
# and the worst residual
proc bank::fit_rows {mim fit side c_es} {
    set rows {}
    set worst 0.0
    foreach row [dict get $fit rows] {
        lassign $row corner cap coupling
        set groups [fit_groups $mim $fit $row $side]
        foreach c_e $c_es {
            lassign [search [fit_table $groups $coupling $c_e]] code residual
            lappend rows [list $corner $cap $c_e $code $residual]
            set worst [expr {max($worst, $residual)}]
        }
    }
    list $rows $worst
}

proc bank::fit_worst {mim fit c_es side} {
    lindex [fit_rows $mim $fit $side $c_es] 1
}

proc bank::choose_fit {mim fit c_es limit} {
    best_side [list bank::fit_worst $mim $fit $c_es] $limit
}

#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------

# An even count of fingers when there are several, so that the drain
# strips face VG.
proc bank::fingers {width} {
    variable finger_min
    expr {max(1, 2 * int(floor($width / (2.0 * $finger_min))))}
}

# Device card with drain and source junctions. The drain takes the inner
# strips.
proc bank::card {device width nf} {
    variable length
    variable strip
    set finger [expr {$width / $nf}]
    if {$nf == 1} {
        set drains 1
        set sources 1
    } else {
        set drains [expr {$nf / 2}]
        set sources [expr {$nf / 2 + 1}]
    }
    set area [expr {$finger * $strip}]
    set perimeter [expr {2.0 * ($finger + $strip)}]
    format "sky130_fd_pr__%s w=%s l=%s nf=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g" \
        $device $width $length $nf [expr {$drains * $area}] [expr {$sources * $area}] \
        [expr {$drains * $perimeter}] [expr {$sources * $perimeter}]
}

# Small-signal resistance of each switch at zero current. A transmission
# gate {name tg width nf} passes VDD/2, an nMOS {name vss width nf} passes VSS.
proc bank::resistance_deck {corner switches} {
    set vdd [dict get $corner vdd]
    set lines [list "bank switches at [dict get $corner name]" {*}[spice::model_lines $corner] \
        ".temp [dict get $corner temp]" "vdd vdd 0 $vdd" "vmid mid 0 [expr {$vdd / 2.0}]"]
    foreach switch $switches {
        lassign $switch name kind width nf
        switch -- $kind {
            tg {
                lappend lines "xn_$name mid vdd $name 0 [card nfet_01v8 $width $nf]" \
                    "xp_$name mid 0 $name vdd [card pfet_01v8 $width $nf]"
            }
            vss {
                lappend lines "xn_$name $name vdd 0 0 [card nfet_01v8 $width $nf]"
            }
            default {
                error "switch kind '$kind' is not tg or vss"
            }
        }
        lappend lines "i_$name 0 $name dc 0 ac 1"
    }
    lappend lines .control "ac lin 1 1k 1k"
    foreach switch $switches {
        set name [lindex $switch 0]
        lappend lines "let r_$name = real(v($name))" "print r_$name"
    }
    lappend lines .endc .end
    join $lines \n
}

proc bank::resistances {corner switches folder} {
    set log [spice::run $folder switches [resistance_deck $corner $switches]]
    set names [lmap switch $switches {string cat r_ [lindex $switch 0]}]
    set values [spice::values $log $names]
    set result [dict create]
    foreach switch $switches name $names {
        set value [dict get $values $name]
        if {$value <= 0} {
            error "switch [lindex $switch 0] at [dict get $corner name] shows no resistance"
        }
        dict set result [lindex $switch 0] $value
    }
    return $result
}

# transmission-gate width for a resistance, from one measured at the
# reference width
proc bank::width_for {r_reference reference r_target} {
    variable finger_min
    set width [expr {max($finger_min, double($reference) * $r_reference / $r_target)}]
    set nf [fingers $width]
    set finger [expr {ceil($width / $nf * 100.0 - 1e-6) / 100.0}]
    list [format %.2f [expr {$nf * $finger}]] $nf
}

# nMOS width to VSS, one finger
proc bank::vss_width_for {r_reference reference r_target} {
    variable w_min
    set width [expr {max($w_min, double($reference) * $r_reference / $r_target)}]
    list [format %.2f [expr {ceil($width * 100.0 - 1e-6) / 100.0}]] 1
}

# Sizes each group's switches for omega R C_group <= wrc_max at f_max, with
# C_group at the high cap corner and R at the corner where the reference
# device is weakest. Widths that miss are widened and run again.
proc bank::size_switches {corners c_groups wrc_max f_max folder} {
    variable pi
    variable reference
    variable passes
    set omega [expr {2.0 * $pi * $f_max}]

    # reference pair and nMOS at every corner
    set references [dict create]
    set weakest [dict create tg "" vss ""]
    dict for {name corner} $corners {
        set measured [resistances $corner [list [list ref_tg tg $reference 1] [list ref_vss vss $reference 1]] \
            [file join $folder switches_$name]]
        dict set references $name $measured
        foreach kind {tg vss} {
            set value [dict get $measured ref_$kind]
            set current [dict get $weakest $kind]
            if {$current eq "" || $value > [dict get $references $current ref_$kind]} {
                dict set weakest $kind $name
            }
        }
    }

    # first widths from the reference
    set switches {}
    foreach c_group $c_groups bit {0 1 2 3} {
        set r_target [expr {$wrc_max / ($omega * $c_group)}]
        dict set switches tg$bit [width_for [dict get $references [dict get $weakest tg] ref_tg] \
            $reference $r_target]
        dict set switches vss$bit [vss_width_for [dict get $references [dict get $weakest vss] ref_vss] \
            $reference $r_target]
    }

    # confirm at the weakest corner, widen what misses
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set misses 0
        foreach kind {tg vss} {
            set corner [dict get $corners [dict get $weakest $kind]]
            set list {}
            foreach bit {0 1 2 3} {
                lappend list [list $kind$bit $kind {*}[dict get $switches $kind$bit]]
            }
            set measured [resistances $corner $list [file join $folder confirm_${kind}_$pass]]
            foreach c_group $c_groups bit {0 1 2 3} {
                set r [dict get $measured $kind$bit]
                set wrc [expr {$omega * $r * $c_group}]
                dict set resistance $kind$bit $r
                dict set product $kind$bit $wrc
                if {$wrc <= $wrc_max} {
                    continue
                }
                incr misses
                set width [lindex [dict get $switches $kind$bit] 0]
                set r_target [expr {$wrc_max / ($omega * $c_group)}]
                if {$kind eq "tg"} {
                    dict set switches $kind$bit [width_for $r $width $r_target]
                } else {
                    dict set switches $kind$bit [vss_width_for $r $width $r_target]
                }
            }
        }
        if {$misses == 0} {
            break
        }
    }
    if {$misses > 0} {
        error "bank switches miss omega R C <= $wrc_max after $passes passes"
    }
    dict create references $references weakest $weakest switches $switches \
        resistance $resistance product $product omega $omega
}

#------------------------------------------------------------------------------
# Capacitance and leakage on VG
#------------------------------------------------------------------------------

# The bank alone with VG at VDD/2 and CMP at ground, every code off and then
# every code on. C is taken at 1 MHz, leakage from the operating point.
proc bank::vg_deck {corner netlist} {
    set vdd [dict get $corner vdd]
    set lines [list "bank load on VG at [dict get $corner name]" {*}[spice::model_lines $corner] \
        ".temp [dict get $corner temp]" ".include $netlist" \
        "vdd vdd 0 $vdd" "vss vss 0 0" "vg vg 0 dc [expr {$vdd / 2.0}] ac 1" "vcmp cmp 0 0"]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vc$bit code$bit 0 0"
    }
    lappend lines "xbank vg cmp code0 code1 code2 code3 vdd vss comp_bank" .control
    foreach {state level} [list off 0 on $vdd] {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vc$bit dc = $level"
        }
        lappend lines "ac lin 1 1meg 1meg" "let c_$state = imag(-i(vg)) / (2 * pi * 1e6)" "print c_$state" \
            op "let leak_$state = -i(vg)" "print leak_$state"
    }
    lappend lines .endc .end
    join $lines \n
}

proc bank::vg_load {corners sizes folder} {
    file mkdir $folder
    set netlist [file join [file normalize $folder] comp_bank.spice]
    set handle [open $netlist w]
    puts $handle [netlist $sizes]
    close $handle
    set rows [dict create]
    dict for {name corner} $corners {
        set log [spice::run [file join $folder vg_$name] vg_load [vg_deck $corner $netlist]]
        dict set rows $name [spice::values $log {c_off c_on leak_off leak_on}]
    }
    return $rows
}

#------------------------------------------------------------------------------
# Sizing
#------------------------------------------------------------------------------

proc bank::size {targets corners fit folder} {
    variable length
    variable inv_n
    variable inv_p
    set c_es [list [targets::positive $targets amp.c_e_min] [targets::positive $targets bank.c_e_mid] \
        [targets::positive $targets amp.c_e_max]]
    set limit [targets::positive $targets bank.residual]
    set mim [mim_corners]

    # published unit, the model's own choice, and the unit fitted on the
    # extracted bank, which is drawn
    set paper_side [kit::mim_side [targets::positive $targets bank.lsb_paper]]
    lassign [residual_rows $mim $paper_side $c_es] paper_rows paper_worst
    lassign [choose_side $mim $c_es $limit] model_side model_worst
    lassign [choose_fit $mim $fit $c_es $limit] side worst
    set rows [lindex [fit_rows $mim $fit $side $c_es] 0]
    set drawn_rows [lindex [fit_rows $mim $fit [dict get $fit side] $c_es] 0]

    # switches, for each group's largest capacitance of the fit
    set c_groups {0.0 0.0 0.0 0.0}
    foreach row [dict get $fit rows] {
        set c_groups [lmap largest $c_groups group [fit_groups $mim $fit $row $side] {expr {max($largest, $group)}}]
    }
    set switches [size_switches $corners $c_groups [targets::positive $targets bank.wrc_max] \
        [targets::positive $targets bank.f_max] $folder]

    set sizes [dict create bank.side [format %.2f $side] bank.l_switch $length]
    foreach kind {tg vss} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lassign [dict get $switches switches $kind$bit] width nf
            dict set sizes bank.w_$kind$bit $width
            dict set sizes bank.nf_$kind$bit $nf
        }
    }
    foreach name {inv_n inv_p} {
        lassign [set $name] device width device_length
        dict set sizes bank.w_$name $width
        dict set sizes bank.l_$name $device_length
    }

    dict create sizes $sizes corners $corners c_es $c_es mim $mim paper_side $paper_side paper_rows $paper_rows \
        paper_worst $paper_worst model_side $model_side model_worst $model_worst fit $fit \
        side $side worst $worst rows $rows drawn_rows $drawn_rows c_groups $c_groups \
        switches $switches vg [vg_load $corners $sizes [file join $folder vg]]
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

proc bank::netlist {sizes} {
    variable inv_n
    variable inv_p
    foreach name {side w_inv_n l_inv_n w_inv_p l_inv_p} {
        set $name [dict get $sizes bank.$name]
    }
    set n "sky130_fd_pr__[lindex $inv_n 0] w=$w_inv_n l=$l_inv_n"
    set p "sky130_fd_pr__[lindex $inv_p 0] w=$w_inv_p l=$l_inv_p"

    set blocks {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set tg [list [dict get $sizes bank.w_tg$bit] [dict get $sizes bank.nf_tg$bit]]
        set vss [list [dict get $sizes bank.w_vss$bit] [dict get $sizes bank.nf_vss$bit]]
        lappend blocks [join [list \
            "* bit $bit, [expr {1 << $bit}] units" \
            [format "%-5s %-5s %-5s %-5s %-4s %s" XI${bit}N NB$bit CODE$bit VSS VSS $n] \
            [format "%-5s %-5s %-5s %-5s %-4s %s" XI${bit}P NB$bit CODE$bit VDD VDD $p] \
            [format "%-5s %-5s %-5s %-5s %-4s %s" XB${bit}N B$bit NB$bit VSS VSS $n] \
            [format "%-5s %-5s %-5s %-5s %-4s %s" XB${bit}P B$bit NB$bit VDD VDD $p] \
            [format "%-5s %-5s %-5s %-5s %-4s %s" XT${bit}N VG B$bit T$bit VSS [card nfet_01v8 {*}$tg]] \
            [format "%-5s %-5s %-5s %-5s %-4s %s" XT${bit}P VG NB$bit T$bit VDD [card pfet_01v8 {*}$tg]] \
            [format "%-5s %-5s %-5s %-5s %-4s %s" XS$bit T$bit NB$bit VSS VSS [card nfet_01v8 {*}$vss]] \
            [format "%-5s %-5s %-5s %s" XC$bit T$bit CMP \
                [kit::units "sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" [expr {1 << $bit}]]]] \n]
    }

    return [string trimleft [subst {
*==============================================================================
* comp_bank.spice   compensation bank, written by the sizer
*==============================================================================

.subckt comp_bank VG CMP CODE0 CODE1 CODE2 CODE3 VDD VSS

* Each group's top plate T<n> goes to VG through a transmission gate when
* CODE<n> is high and to VSS through an nMOS when it is low. Bottom plates
* are on CMP.

[join $blocks \n\n]

.ends comp_bank
}]]
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

proc bank::report {bank} {
    variable length
    variable reference
    variable pi
    set mim [dict get $bank mim]
    set fit [dict get $bank fit]
    set lines [list "# compensation bank, in-phase residual at the best code on the kit's model" \
        [format "# %-9s %-8s %-7s %-9s %-8s %-5s %s" unit side_um corner unit_ff c_e_ff code residual_ff]]
    foreach {label side rows} [list published [dict get $bank paper_side] [dict get $bank paper_rows] \
        model [dict get $bank model_side] [lindex [residual_rows $mim [dict get $bank model_side] [dict get $bank c_es]] 0]] {
        foreach row $rows {
            lassign $row corner c_e code residual
            lappend lines [format "  %-9s %-8.3f %-7s %-9.2f %-8.0f %-5d %.2f" $label $side $corner \
                [expr {[unit $mim $corner $side] * 1e15}] [expr {$c_e * 1e15}] $code [expr {$residual * 1e15}]]
        }
    }

    # figures of the extracted bank
    lappend lines "" "# extracted bank, units drawn at [format %.2f [dict get $fit side]] um: capacitance from CMP into VG" \
        "# at 100 kHz, the coupling at code 0 and each group's part per unit" \
        [format "# %-6s %-5s %-12s %-9s %-9s %-9s %-9s %s" corner cap coupling_ff unit0_ff unit1_ff unit2_ff unit3_ff model_ff]
    foreach row [dict get $fit rows] {
        lassign $row corner cap coupling units
        lappend lines [format "  %-6s %-5s %-12.4f %-9.3f %-9.3f %-9.3f %-9.3f %.3f" $corner $cap [expr {$coupling * 1e15}] \
            {*}[lmap value $units {expr {$value * 1e15}}] [expr {[unit $mim $cap [dict get $fit side]] * 1e15}]]
    }

    # residual on the extracted figures, at the drawn side where the fit
    # moves it
    lappend lines "" "# in-phase residual at the best code on the extracted bank, coupling counted;" \
        "# unit_ff is the mean of the fifteen units" \
        [format "# %-7s %-8s %-7s %-5s %-9s %-8s %-5s %s" unit side_um corner cap unit_ff c_e_ff code residual_ff]
    set tables [list fitted [dict get $bank side] [dict get $bank rows]]
    if {abs([dict get $fit side] - [dict get $bank side]) > 1e-6} {
        set tables [list drawn [dict get $fit side] [dict get $bank drawn_rows] {*}$tables]
    }
    foreach {label side rows} $tables {
        foreach row $rows {
            lassign $row corner cap c_e code residual
            foreach fit_row [dict get $fit rows] {
                if {[lindex $fit_row 0] eq $corner} {
                    set mean [expr {[tcl::mathop::+ {*}[fit_groups $mim $fit $fit_row $side]] / 15.0}]
                }
            }
            lappend lines [format "  %-7s %-8.3f %-7s %-5s %-9.2f %-8.0f %-5d %.2f" $label $side $corner $cap \
                [expr {$mean * 1e15}] [expr {$c_e * 1e15}] $code [expr {$residual * 1e15}]]
        }
    }
    set side [dict get $bank side]
    lappend lines "" [format "bank unit  %.2f um square  %.2f fF nominal on the model  worst residual %.2f fF on the extracted bank" \
        $side [expr {[unit $mim nom $side] * 1e15}] [expr {[dict get $bank worst] * 1e15}]] \
        [format "           model alone %.2f um, %.2f fF; 20 fF unit %.2f fF" [dict get $bank model_side] \
        [expr {[dict get $bank model_worst] * 1e15}] [expr {[dict get $bank paper_worst] * 1e15}]]

    # switches
    set switches [dict get $bank switches]
    lappend lines "" "# reference switches at L = $length um, transmission gate of $reference um pairs at VDD/2, nMOS of $reference um at VSS" \
        [format "# %-8s %-12s %s" corner r_tg_ohm r_vss_ohm]
    dict for {name values} [dict get $switches references] {
        lappend lines [format "  %-8s %-12.1f %.1f" $name [dict get $values ref_tg] [dict get $values ref_vss]]
    }
    set f_mhz [expr {[dict get $switches omega] / (2e6 * $pi)}]
    lappend lines "" "# switches per group, R at the weakest corner (tg [dict get $switches weakest tg], vss [dict get $switches weakest vss]), C_group the largest" \
        "# on the extracted bank, omega at [format %g $f_mhz] MHz" \
        [format "# %-4s %-6s %-9s %-8s %-4s %-10s %-8s %-8s %-4s %-10s %s" \
            bit units c_group_ff w_tg_um nf r_tg_ohm wrc_tg w_vss_um nf r_vss_ohm wrc_vss]
    foreach c_group [dict get $bank c_groups] bit {0 1 2 3} {
        lassign [dict get $switches switches tg$bit] w_tg nf_tg
        lassign [dict get $switches switches vss$bit] w_vss nf_vss
        lappend lines [format "  %-4d %-6d %-9.2f %-8s %-4d %-10.1f %-8.4f %-8s %-4d %-10.1f %.4f" \
            $bit [expr {1 << $bit}] [expr {$c_group * 1e15}] $w_tg $nf_tg [dict get $switches resistance tg$bit] \
            [dict get $switches product tg$bit] $w_vss $nf_vss [dict get $switches resistance vss$bit] \
            [dict get $switches product vss$bit]]
    }

    # load on VG
    lappend lines "" "# bank alone on VG at VDD/2, C at 1 MHz" \
        "# the switch part is C less the selected MIM units, and holds the channel when on" \
        [format "# %-8s %-9s %-9s %-13s %-12s %-12s %s" corner c_off_ff c_on_ff switch_off_ff switch_on_ff leak_off_pa leak_on_pa]
    dict for {name values} [dict get $bank vg] {
        set mim_on [expr {15.0 * [unit $mim [dict get [dict get $bank corners] $name cap] $side]}]
        lappend lines [format "  %-8s %-9.2f %-9.2f %-13.2f %-12.2f %-12.2f %.2f" $name \
            [expr {[dict get $values c_off] * 1e15}] [expr {[dict get $values c_on] * 1e15}] \
            [expr {[dict get $values c_off] * 1e15}] [expr {([dict get $values c_on] - $mim_on) * 1e15}] \
            [expr {[dict get $values leak_off] * 1e12}] [expr {[dict get $values leak_on] * 1e12}]]
    }
    join $lines \n
}
