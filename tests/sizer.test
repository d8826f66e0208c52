#==============================================================================
# sizer.test   pseudo-resistor choice, netlists, bad input
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder [scratch sizer]
set limits {0.40 0.90 1.25 1.45}

#------------------------------------------------------------------------------
# Worst over corners
#------------------------------------------------------------------------------

test sizer-1.1 {worst takes greatest V, least gm/ID ratio, least and greatest noise} -body {
    pseudo_resistor::worst {
        {4 1 tt   0.30 0.97 1.30}
        {4 1 cold 0.35 0.95 1.40}
    }
} -result {{4 1} {0.35 0.95 1.3 1.4}}

test sizer-1.2 {the same worst with the corners in the other order} -body {
    pseudo_resistor::worst {
        {4 1 cold 0.35 0.95 1.40}
        {4 1 tt   0.30 0.97 1.30}
    }
} -result {{4 1} {0.35 0.95 1.3 1.4}}

#------------------------------------------------------------------------------
# Choice against the targets
#------------------------------------------------------------------------------

test sizer-2.1 {least area wins} -body {
    pseudo_resistor::choose {{4 1 cold 0.30 0.95 1.30} {2 1 cold 0.35 0.95 1.30}} $limits
} -result {2 1 0.35 0.95 1.30 1.30}

test sizer-2.2 {least area wins in the other order} -body {
    pseudo_resistor::choose {{2 1 cold 0.35 0.95 1.30} {4 1 cold 0.30 0.95 1.30}} $limits
} -result {2 1 0.35 0.95 1.30 1.30}

test sizer-2.3 {equal area goes to the lower voltage, either order} -body {
    list [lindex [pseudo_resistor::choose {{2 1 t 0.35 0.95 1.3} {1 2 t 0.33 0.95 1.3}} $limits] 0] \
         [lindex [pseudo_resistor::choose {{1 2 t 0.33 0.95 1.3} {2 1 t 0.35 0.95 1.3}} $limits] 0]
} -result {1 1}

test sizer-2.4 {a voltage at the target passes, just past it fails} -body {
    list [lindex [pseudo_resistor::choose {{1 1 t 0.400 0.95 1.3} {4 1 t 0.30 0.95 1.3}} $limits] 0] \
         [lindex [pseudo_resistor::choose {{1 1 t 0.401 0.95 1.3} {4 1 t 0.30 0.95 1.3}} $limits] 0]
} -result {1 4}

test sizer-2.5 {a gm/ID ratio just under the target fails} -body {
    lindex [pseudo_resistor::choose {{1 1 t 0.3 0.899 1.3} {4 1 t 0.30 0.95 1.3}} $limits] 0
} -result 4

test sizer-2.6 {a noise ratio just under the band fails} -body {
    lindex [pseudo_resistor::choose {{1 1 t 0.3 0.95 1.249} {4 1 t 0.30 0.95 1.3}} $limits] 0
} -result 4

test sizer-2.7 {a noise ratio just over the band fails} -body {
    lindex [pseudo_resistor::choose {{1 1 t 0.3 0.95 1.451} {4 1 t 0.30 0.95 1.3}} $limits] 0
} -result 4

test sizer-2.8 {one bad corner rules a candidate out} -body {
    lindex [pseudo_resistor::choose {{1 1 tt 0.3 0.95 1.3} {1 1 cold 0.3 0.95 1.1} {4 1 t 0.30 0.95 1.3}} $limits] 0
} -result 4

test sizer-2.9 {no candidate is an error} -body {
    pseudo_resistor::choose {{1 1 t 0.5 0.95 1.3}} $limits
} -returnCodes error -match glob -result {no pseudo-resistor candidate*}

#------------------------------------------------------------------------------
# Whole runs
#------------------------------------------------------------------------------

test sizer-3.1 {the committed netlist, sizes and report equal a rebuild} -body {
    set out [file join $folder rebuild]
    file mkdir $out
    exec tclsh sizer/size.tcl sizer/targets/channel.txt signoff/channel.limits.toml $out [file join $folder run]
    lmap name {sizes.tcl pseudo_resistor.spice tia_amp.spice aux_amp.spice bias.spice servo.spice comp_bank.spice channel.spice report.txt} {
        expr {[read_file [file join $out $name]] eq [read_file [file join netlist $name]] ? "same" : "$name differs"}
    }
} -result {same same same same same same same same same}

test sizer-3.2 {a missing target file fails and writes nothing} -body {
    set out [file join $folder missing]
    file mkdir $out
    set status [catch {exec tclsh sizer/size.tcl [file join $folder none.txt] signoff/channel.limits.toml $out [file join $folder run2]} message]
    list $status [string match "*does not exist*" $message] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test sizer-3.3 {a garbled target fails and writes nothing} -body {
    set out [file join $folder garbled]
    file mkdir $out
    set text [string map {"servo.f_cl        40e3" "servo.f_cl        40k"} [read_file sizer/targets/channel.txt]]
    set targets [write_file [file join $folder garbled.txt] $text]
    set status [catch {exec tclsh sizer/size.tcl $targets signoff/channel.limits.toml $out [file join $folder run3]} message]
    list $status [string match "*servo.f_cl*not a number*" $message] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test sizer-3.4 {a missing target fails and names it} -body {
    set out [file join $folder short]
    file mkdir $out
    set text [regsub -line {^pr\.noise_max.*$} [read_file sizer/targets/channel.txt] ""]
    set targets [write_file [file join $folder short.txt] $text]
    set status [catch {exec tclsh sizer/size.tcl $targets signoff/channel.limits.toml $out [file join $folder run4]} message]
    list $status [string match "*pr.noise_max is missing*" $message] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test sizer-3.5 {a missing output folder is refused} -body {
    exec tclsh sizer/size.tcl sizer/targets/channel.txt signoff/channel.limits.toml [file join $folder nowhere] [file join $folder run5]
} -returnCodes error -match glob -result {*output folder*does not exist*}

#------------------------------------------------------------------------------
# Parallel units
#------------------------------------------------------------------------------

test sizer-5.1 {every parallel kit device in the committed netlists carries mult equal to m} -body {
    set misses {}
    set parallel 0
    foreach path [lsort [glob netlist/*.spice]] {
        set text [read_file $path]
        lappend misses {*}[kit::unit_mismatches $text]
        incr parallel [llength [regexp -all -line -inline {^X.* m=([2-9]|[1-9]\d+)\y} $text]]
    }
    list $misses [expr {$parallel > 30}]
} -result {{} 1}

test sizer-5.2 {equal m and mult pass, as do a lone m=1 and an own cell with m} -body {
    kit::unit_mismatches [join {
        "XMA   RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=24"
        "XC1   RB VINT sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45 m=4 mult=4"
        "XC0   T0 CMP sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 m=1"
        "XOA1  VREF_F RA RS IB_OA1 VDD VSS aux_amp_oa1 m=2"
        "* XMB RB VGA RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24"
    } \n]
} -result {}

test sizer-5.3 {mult one short of m or one over it fails, in either case of the keys} -body {
    kit::unit_mismatches [join {
        "XMA RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=23"
        "XMB RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=23 mult=24"
        "XMC RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 M=24 MULT=25"
    } \n]
} -result {{XMA RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=23} {XMB RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=23 mult=24} {XMC RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 M=24 MULT=25}}

test sizer-5.4 {m alone, mult alone and mult on a continuation line are read} -body {
    kit::unit_mismatches [join {
        "XC1 RB VINT sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45 m=4"
        "XCF VSS VREF_F VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 mult=7"
        "XT  T TG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=4"
        "+ mult = 4"
    } \n]
} -result {{XC1 RB VINT sky130_fd_pr__cap_mim_m3_1 w=22.45 l=22.45 m=4} {XCF VSS VREF_F VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 mult=7}}

test sizer-5.5 {a garbled m, a line without a device and an unknown kit device are refused} -body {
    lmap line {
        "XMA RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m={n} mult=24"
        "XMA RA RS RS RS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=24 mult=0"
        "XMA m=2"
        "XMA RA RS RS RS sky130_fd_pr__nokit w=1 l=2 m=2 mult=2"
    } {
        catch {kit::unit_mismatches $line}
    }
} -result {1 1 1 1}

#------------------------------------------------------------------------------
# Second simulation
#------------------------------------------------------------------------------

# One diode pair of the chosen size at the cold corner, in a deck written
# apart from the sizer's sweep, against the report's cold figures.
test sizer-4.1 {the report's cold V and noise ratio agree with a lone deck} -body {
    set sizes [dict create {*}[regsub -all -line {^#.*$} [read_file netlist/sizes.tcl] ""]]
    set width [dict get $sizes pseudo_resistor.w]
    set length [dict get $sizes pseudo_resistor.l]
    set corner [spice::corner [spice::corners signoff/channel.limits.toml] cold]
    set model sky130_fd_pr__nfet_01v8_lvt
    set deck [join [list "lone pair" {*}[spice::model_lines $corner] ".temp 0" \
        "vlow low 0 0.5" "itest high low dc 4n ac 1" \
        "xa high high low low $model w=$width l=$length" \
        "xb low low high high $model w=$width l=$length" \
        .control op "let drop = v(high) - v(low)" "print drop" \
        "noise v(high) itest lin 1 500k 500k" "setplot noise1" "let spectrum = inoise_spectrum" "print spectrum" .endc .end] \n]
    set values [spice::values [spice::run [file join $folder lone] lone $deck] {drop spectrum}]
    set ratio [expr {[dict get $values spectrum] / sqrt(2 * 1.602176634e-19 * 4e-9)}]

    regexp -line "^  $width +$length +cold +(\\S+) +\\S+ +(\\S+)" [read_file netlist/report.txt] -> voltage noise
    list [near [expr {abs([dict get $values drop])}] $voltage 0.01] [near $ratio $noise 0.02]
} -result {1 1}

cleanupTests
