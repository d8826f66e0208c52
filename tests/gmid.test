#==============================================================================
# gmid.test   gm/ID table reader and interpolation
#==============================================================================

source [file join [pwd] tests common.tcl]
source [file join [pwd] sizer gmid.tcl]
source [file join [pwd] gmid sweep.tcl]
source [file join [pwd] gmid flicker_check.tcl]

set folder [scratch gmid]
set small [gmid::load tests/cases/gmid_small.txt]
set case [read_file tests/cases/gmid_small.txt]
set vds [gmid::load tests/cases/gmid_vds.txt]
set vds_case [read_file tests/cases/gmid_vds.txt]
set marked [gmid::load tests/cases/gmid_marked.txt]
set marked_case [read_file tests/cases/gmid_marked.txt]

#------------------------------------------------------------------------------
# Values
#------------------------------------------------------------------------------

test gmid-1.1 {a stored point comes back unchanged} -body {
    near [gmid::at_vgs $small 0.5 0.6 id_w] 2e-6 1e-12
} -result 1

test gmid-1.2 {by V_GS, between two unequal rows: 0.5 + 0.25 x 0.5 fF} -body {
    gmid::at_vgs $small 0.5 0.7 cgg_w
} -result 3.25e-15

test gmid-1.3 {by gm/ID, which falls with V_GS: halfway from 20 to 10} -body {
    gmid::at_gm_id $small 0.5 15 cgg_w
} -result 3.25e-15

test gmid-1.4 {by gm/ID, a quarter of the way from 30 to 20} -body {
    format %.4g [gmid::at_gm_id $small 0.5 27.5 id_w]
} -result 5.75e-07

test gmid-1.5 {interpolation takes rising and falling abscissae alike} -body {
    list [gmid::interpolate {1 3} {10 30} 2.5 rising] [gmid::interpolate {3 1} {30 10} 2.5 falling]
} -result {25.0 25.0}

# 0.6 + 0.2 x (6 - 2) / (10 - 2)
test gmid-1.8 {by I_D/W, which rises with V_GS} -body {
    format %.4g [gmid::at_id_w $small 0.5 6e-6 vgs_v]
} -result 0.7

test gmid-1.6 {the other length is kept apart} -body {
    gmid::at_vgs $small 1 0.3 cgg_w
} -result 3e-15

test gmid-1.7 {every committed table loads, answers at gm/ID = 10 and holds the V_DS axis} -body {
    set failed {}
    foreach path [lsort [glob gmid/tables/*.txt]] {
        set table [gmid::load $path]
        foreach length [dict keys [dict get $table lengths]] {
            if {[catch {gmid::at_gm_id $table $length 10 id_w} message]} {
                lappend failed $message
            }
        }
        if {[gmid::vds_axis $table] ne {100 150 200 250 300 350 450 600 900 1350}} {
            lappend failed "$path: V_DS axis [gmid::vds_axis $table]"
        }
    }
    set failed
} -result {}

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test gmid-2.1 {a missing file is refused} -body {
    gmid::load [file join $folder none.txt]
} -returnCodes error -match glob -result {*does not exist*}

test gmid-2.2 {a missing column is refused} -body {
    gmid::at_vgs $small 0.5 0.5 gm_gds
} -returnCodes error -match glob -result {*has no column gm_gds*}

test gmid-2.3 {a non-numeric field is refused with its line} -body {
    gmid::load [write_file [file join $folder garbled.txt] [string map {"3.0e-15" "3.0e-l5"} $case]]
} -returnCodes error -match glob -result {*garbled.txt:9: cgg_w is '3.0e-l5'*}

test gmid-2.4 {a short row is refused} -body {
    gmid::load [write_file [file join $folder short.txt] [string map {"1 0.4 5.0e-8 31.0 4.0e-15" "1 0.4 5.0e-8 31.0"} $case]]
} -returnCodes error -match glob -result {*4 fields where 5 columns*}

test gmid-2.5 {a V_GS past the last row is refused} -body {
    gmid::at_vgs $small 0.5 0.81 id_w
} -returnCodes error -match glob -result {*0.81 lies outside the table*}

test gmid-2.6 {a gm/ID above the strong-inversion branch is refused} -body {
    gmid::at_gm_id $small 0.5 30.5 id_w
} -returnCodes error -match glob -result {*30.5 lies outside the table*}

test gmid-2.7 {a length the table lacks is refused} -body {
    gmid::at_vgs $small 2 0.4 id_w
} -returnCodes error -match glob -result {*has no length 2 um*}

test gmid-2.8 {a table with no rows is refused} -body {
    gmid::load [write_file [file join $folder empty.txt] "# nothing\n"]
} -returnCodes error -match glob -result {*holds no rows*}

test gmid-2.9 {the sweep refuses an unknown device and writes nothing} -body {
    set output [file join $folder nokit.txt]
    set status [catch {exec tclsh gmid/sweep.tcl nokit_nfet tt_27 $output [file join $folder run1]} message]
    list $status [string match "*not one of*" $message] [file exists $output]
} -result {1 1 0}

test gmid-2.10 {the sweep refuses an unknown table corner and writes nothing} -body {
    set output [file join $folder hot.txt]
    set status [catch {exec tclsh gmid/sweep.tcl nfet_01v8 hot_125 $output [file join $folder run2]} message]
    list $status [string match "*no table corner named hot_125*" $message] [file exists $output]
} -result {1 1 0}

#------------------------------------------------------------------------------
# Second simulation
#------------------------------------------------------------------------------

# One operating point of nfet_01v8_lvt at L = 0.5 um and tt, with C_gg taken
# from the gate current of a 10 mV ramp in a transient run rather than from
# the table's small-signal run, and gm/gds at V_DS = 0.45 V from central
# differences of the drain current over 20 mV rather than from the model's
# derivatives.
test gmid-3.1 {a fresh ngspice point agrees with the committed table within 1 %} -body {
    set table [gmid::load gmid/tables/nfet_01v8_lvt.tt_27.txt]
    set corner [spice::corner [spice::corners signoff/channel.limits.toml] tt]
    set model sky130_fd_pr__nfet_01v8_lvt
    set deck [join [list "one point" {*}[spice::model_lines $corner] ".temp 27" \
        "vd d 0 0.9" "vg g 0 pwl(0 0.6 20n 0.6 30n 0.61 60n 0.61)" \
        "xm d g 0 0 $model w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58" \
        .control op "let id = @m.xm.m$model\[id\]" "let gm = @m.xm.m$model\[gm\]" "print id gm" \
        "tran 0.1n 60n" "meas tran ig avg i(vg) from=22n to=28n" \
        "alter vd dc = 0.45" "dc vg 0.59 0.61 0.01" \
        "let idh = -i(vd)\[1\]" "let gmh = (i(vd)\[0\] - i(vd)\[2\]) / 0.02" "print idh gmh" \
        "dc vd 0.44 0.46 0.01" "let gdsh = (i(vd)\[0\] - i(vd)\[2\]) / 0.02" "print gdsh" \
        ".endc" .end] \n]
    set log [spice::run [file join $folder point] point $deck]
    set values [spice::values $log {id gm ig idh gmh gdsh}]
    set id_w [expr {[dict get $values id] / 10.0}]
    set gm_id [expr {[dict get $values gm] / [dict get $values id]}]
    set cgg_w [expr {abs([dict get $values ig]) / (0.01 / 10e-9) / 10.0}]
    set gm_gds [expr {[dict get $values gmh] / [dict get $values gdsh]}]
    list [near $id_w [gmid::at_vgs $table 0.5 0.6 id_w] 0.01] \
         [near $gm_id [gmid::at_vgs $table 0.5 0.6 gm_id] 0.01] \
         [near $cgg_w [gmid::at_vgs $table 0.5 0.6 cgg_w] 0.01] \
         [near $gm_gds [gmid::gm_gds_at $table 0.5 [expr {[dict get $values idh] / 10.0}] 0.45] 0.01]
} -result {1 1 1 1}

# The point of nfet_01v8_lvt in the issue of the white-noise factor: W =
# 10 um, L = 0.15 um, V_DS = 0.9 V, V_GS = 0.1 V, the tables' junction
# areas. Its drain-current noise is flat from 1 kHz to 10 MHz and rises
# from about 100 MHz, so the 1 GHz value gives gamma = 4.17 and the flat
# part 1.45. The 1/f part there lies far under the floor.
test gmid-3.2 {the white floor of a weak-inversion point is the flat part of a fresh spectrum} -body {
    set table [gmid::load gmid/tables/nfet_01v8_lvt.tt_27.txt]
    set corner [spice::corner [spice::corners signoff/channel.limits.toml] tt]
    set model sky130_fd_pr__nfet_01v8_lvt
    set frequencies {1k 10k 100k 1meg 10meg 100meg 1g 10g}
    set lines [list "issue point" {*}[spice::model_lines $corner] ".temp 27" \
        "vd s 0 0.9" "vmeas s d 0" "hout out 0 vmeas 1" "vg g 0 dc 0.1 ac 1" \
        "xm d g 0 0 $model w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58" \
        .control op "let gm = @m.xm.m$model\[gm\]" "print gm" \
        "noise v(out) vg dec 1 1k 10g" "setplot noise1" "let count = length(onoise_spectrum)" "print count"]
    foreach name $frequencies index {0 1 2 3 4 5 6 7} {
        lappend lines "let s$name = onoise_spectrum\[$index\]" "print s$name"
    }
    lappend lines .endc .end
    set log [spice::run [file join $folder issue] issue [join $lines \n]]
    set values [spice::values $log [list gm count {*}[lmap name $frequencies {set _ s$name}]]]
    if {[dict get $values count] != 8} {
        error "the noise run gave [dict get $values count] frequencies, not 8"
    }
    set kt4 [expr {4 * 1.380649e-23 * 300.15 * [dict get $values gm]}]
    set flat [lmap name {1k 10k 100k 1meg 10meg} {dict get $values s$name}]
    set floor [expr {[tcl::mathfunc::min {*}$flat]}]
    set gamma [expr {$floor * $floor / $kt4}]
    set gamma_1g [expr {pow([dict get $values s1g], 2) / $kt4}]
    set row [lsearch -inline -index 1 [gmid::rows $table 0.15] 0.100]
    set columns [lmap name {gamma vfl_100k vfl_500k} {gmid::column $table $name}]
    list [near $floor 1.576e-14 0.005] \
         [expr {[tcl::mathfunc::max {*}$flat] <= 1.005 * $floor}] \
         [near $gamma 1.45 0.01] [near $gamma_1g 4.17 0.01] \
         [near [lindex $row [lindex $columns 0]] $gamma 0.01] \
         [lindex $row [lindex $columns 1]] [lindex $row [lindex $columns 2]]
} -result {1 1 1 1 1 unresolved unresolved}

#------------------------------------------------------------------------------
# V_DS axis
#------------------------------------------------------------------------------

# at V_DS = 0.2 V, halfway from 2 to 18 x 0.1 uA/um: 9
# at V_DS = 0.9 V, a quarter from 5 to 25 x 0.1 uA/um: 29
# at V_DS = 0.375 V, a quarter from 0.2 to 0.9 V: 9 + 0.25 x 20
test gmid-4.1 {gm/gds between two rows and two V_DS columns} -body {
    gmid::gm_gds_at $vds 0.5 1e-6 0.375
} -result 14.0

test gmid-4.2 {gm/gds on the ends of the axis} -body {
    list [gmid::gm_gds_at $vds 0.5 1e-6 0.2] [gmid::gm_gds_at $vds 0.5 1e-6 0.9]
} -result {9.0 29.0}

test gmid-4.3 {the axis is read from the column names} -body {
    gmid::vds_axis $vds
} -result {100 200 900}

test gmid-4.4 {a V_DS just past the top of the axis is refused} -body {
    gmid::gm_gds_at $vds 0.5 1e-6 0.91
} -returnCodes error -match glob -result {*V_DS = 0.91 V lies outside its axis (0.1 to 0.9 V)*}

test gmid-4.5 {a V_DS just under the axis is refused} -body {
    gmid::gm_gds_at $vds 0.5 1e-6 0.09
} -returnCodes error -match glob -result {*V_DS = 0.09 V lies outside its axis*}

test gmid-4.6 {a current the bracketing column does not reach is refused} -body {
    gmid::gm_gds_at $vds 0.5 1.5e-7 0.375
} -returnCodes error -match glob -result {*gm_gds_vds200 by id_w_vds200*1.5e-7 lies outside the table*}

test gmid-4.7 {a gm_gds column without its id_w column is refused} -body {
    set path [write_file [file join $folder no_id.txt] [string map {id_w_vds900 id_x_vds900} $vds_case]]
    gmid::gm_gds_at [gmid::load $path] 0.5 1e-6 0.375
} -returnCodes error -match glob -result {*has gm_gds_vds900 but no id_w_vds900*}

test gmid-4.8 {an id_w column without its gm_gds column is refused} -body {
    set path [write_file [file join $folder no_gds.txt] [string map {gm_gds_vds200 gm_gdx_vds200} $vds_case]]
    gmid::gm_gds_at [gmid::load $path] 0.5 1e-6 0.375
} -returnCodes error -match glob -result {*has id_w_vds200 but no gm_gds_vds200*}

test gmid-4.9 {a table without a V_DS axis is refused} -body {
    gmid::gm_gds_at $small 0.5 1e-6 0.375
} -returnCodes error -match glob -result {*has no V_DS axis*}

test gmid-4.10 {a V_DS that is not a number is refused} -body {
    gmid::gm_gds_at $vds 0.5 1e-6 0.4x
} -returnCodes error -match glob -result {*V_DS '0.4x' is not a number*}

#------------------------------------------------------------------------------
# Unresolved noise
#------------------------------------------------------------------------------

test gmid-5.1 {interpolation through a marked row is refused, naming table, length and column} -body {
    gmid::at_id_w $marked 1 1e-6 vfl_500k
} -returnCodes error -match glob -result {vfl_500k by id_w at L = 1 um in tests/cases/gmid_marked.txt: no value at 1e-6, because the row at 1.0e-7 is marked unresolved}

test gmid-5.2 {by V_GS, a marked row is refused as well} -body {
    gmid::at_vgs $marked 1 0.5 vfl_500k
} -returnCodes error -match glob -result {vfl_500k by V_GS at L = 1 um*row at 0.4 is marked unresolved}

# 4 + 2 x (6 - 2) / (10 - 2) nV um/rtHz
test gmid-5.3 {next to a marked row the column still interpolates} -body {
    list [format %.4g [gmid::at_id_w $marked 1 6e-6 vfl_500k]] [gmid::at_id_w $marked 1 2e-6 vfl_500k]
} -result {5e-09 4.0e-9}

# 1.2 + 0.4 x (10 - 1) / (20 - 1)
test gmid-5.4 {other columns of the marked rows interpolate as before} -body {
    list [format %.6g [gmid::at_id_w $marked 1 1e-6 gamma]] [format %.4g [gmid::at_gm_id $marked 1 20 id_w]]
} -result {1.38947 1.05e-06}

test gmid-5.5 {the marker outside a noise column is refused} -body {
    gmid::load [write_file [file join $folder marked_id.txt] [string map {"1 0.6 2.0e-6" "1 0.6 unresolved"} $marked_case]]
} -returnCodes error -match glob -result {*marked_id.txt:8: id_w is 'unresolved', not a number*}

test gmid-5.6 {the bias cell's reader refuses a marked row too} -body {
    bias::at_current $marked 1 1e-6 vfl_500k
} -returnCodes error -match glob -result {vfl_500k by ln_id: no value at * in tests/cases/gmid_marked.txt at L = 1 um, because a bracketing row is marked unresolved}

test gmid-5.7 {no committed table holds a zero in a noise column} -body {
    set zeros {}
    foreach path [lsort [glob gmid/tables/*.txt]] {
        set table [gmid::load $path]
        set columns [lmap name {gamma vfl_100k vfl_500k} {gmid::column $table $name}]
        dict for {length rows} [dict get $table lengths] {
            foreach row $rows {
                foreach index $columns {
                    set value [lindex $row $index]
                    if {$value ne $gmid::marker && $value <= 0} {
                        lappend zeros "$path L = $length V_GS = [lindex $row 1]"
                    }
                }
            }
        }
    }
    llength $zeros
} -result 0

#------------------------------------------------------------------------------
# White floor and 1/f parts of the sweep
#------------------------------------------------------------------------------

proc densities {powers} {
    lmap power $powers {expr {sqrt($power)}}
}

test gmid-6.1 {the floor is the least point, in either order} -body {
    list [lindex [sweep::noise_parts [densities {1.5 1.0 1.04}] {}] 0] \
         [lindex [sweep::noise_parts [densities {1.04 1.0 1.5}] {}] 0]
} -result {1.0 1.0}

test gmid-6.2 {a neighbour 4 % above the least point resolves the floor, 6 % does not} -body {
    list [format %.4g [lindex [sweep::noise_parts [densities {3.0 1.0 1.04}] {}] 0]] \
         [lindex [sweep::noise_parts [densities {3.0 1.0 1.06}] {}] 0] \
         [lindex [sweep::noise_parts [densities {1.06 1.0 3.0}] {}] 0]
} -result {1 unresolved unresolved}

test gmid-6.3 {a 1/f part just over 0.1 % of a resolved floor is kept, just under it is not} -body {
    lassign [sweep::noise_parts [densities {1.0 1.0}] [densities {1.0011 1.0009 0.9}]] floor parts
    list [format %.2g [lindex $parts 0]] [lrange $parts 1 end]
} -result {0.0011 {unresolved unresolved}}

test gmid-6.4 {past an unresolved floor, a 1/f part is kept where the floor is under 5 % of it} -body {
    lassign [sweep::noise_parts [densities {9.0 4.0 2.0}] [densities {44.0 41.0}]] floor parts
    list $floor [format %.4g [lindex $parts 0]] [lindex $parts 1]
} -result {unresolved 42 unresolved}

#------------------------------------------------------------------------------
# Input noise with the 1/f bound
#------------------------------------------------------------------------------

# At 6e-6 A/um, gamma is 1.6 + 0.4 x 4/8 = 1.8 and vfl 4.0e-9 + 2.0e-9 x 4/8
# = 5.0e-9. With gm = 1 mS at 27 C and 2 um2: 4 k T 1.8 / 1e-3 + 25e-18 / 2
# = 2.9837e-17 + 1.25e-17.
test gmid-5.1 {white and 1/f parts of a resolved row by hand} -body {
    format %.4e [gmid::input_noise $marked 1 6e-6 500k 27 1e-3 2.0]
} -result 4.2337e-17

# At 1e-6 A/um the 1/f part is marked, so it stands at 1e-3 of the white
# part, 4 k T 1.4842 / 1e-3 (gamma 1.2 + 0.4 x 0.9 / 1.9).
test gmid-5.2 {a marked 1/f part stands at 1e-3 of the white floor} -body {
    set white [expr {4 * 1.380649e-23 * 300.15 * (1.2 + 0.4 * 0.9e-6 / 1.9e-6) / 1e-3}]
    near [gmid::input_noise $marked 1 1e-6 500k 27 1e-3 2.0] [expr {1.001 * $white}] 1e-9
} -result 1

test gmid-5.3 {a marked point is still refused by the reader itself} -body {
    gmid::at_id_w $marked 1 1e-6 vfl_500k
} -returnCodes error -match glob -result {*marked unresolved*}

test gmid-5.4 {a point outside the table is not taken for a marked one} -body {
    gmid::input_noise $marked 1 1e-4 500k 27 1e-3 2.0
} -returnCodes error -match glob -result {*outside the table*}

#------------------------------------------------------------------------------
# 1/f parts against ngspice's own 1/f source
#------------------------------------------------------------------------------

# make flicker-check gave 8.39 % on this table and 8.55 % at most over
# every table (gmid/flicker.txt). The bound of 10 % holds that with some
# room, while a 1/f part twice as large in power moves vfl by 41 %.
test gmid-7.1 {every resolved vfl value of nfet_01v8 at tt_27 lies within 10 % of ngspice} -body {
    set path gmid/tables/nfet_01v8.tt_27.txt
    set result [flicker::judge [flicker::check nfet_01v8 tt_27 $path [file join $folder flicker]] 0.10]
    expr {[dict get $result values] == [flicker::resolved [gmid::load $path]]}
} -result 1

# a copy of a committed table with its vfl values scaled
proc scaled_table {path factor output} {
    set table [gmid::load $path]
    set columns [lmap name {vfl_100k vfl_500k} {gmid::column $table $name}]
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^[0-9]} $line]} {
            foreach index $columns {
                set value [lindex $line $index]
                if {$value ne $gmid::marker} {
                    set line [lreplace $line $index $index [format %.5e [expr {$value * $factor}]]]
                }
            }
            set line [join $line { }]
        }
        lappend lines $line
    }
    write_file $output [join $lines \n]
}

test gmid-7.2 {a 1/f part twice as large in power fails the 10 % bound} -body {
    set path [scaled_table gmid/tables/nfet_01v8.tt_27.txt [expr {sqrt(2.0)}] [file join $folder doubled.txt]]
    flicker::judge [flicker::check nfet_01v8 tt_27 $path [file join $folder doubled] 10] 0.10
} -returnCodes error -match glob -result {vfl_* differs by * % from ngspice at L = * um, V_GS = * V, over the limit of 10.000 %}

test gmid-7.3 {a missing noise vector fails the check, naming the vector} -setup {
    set source $flicker::source
    set flicker::source nosuch
} -body {
    flicker::check nfet_01v8 tt_27 gmid/tables/nfet_01v8.tt_27.txt [file join $folder nosuch] 200
} -cleanup {
    set flicker::source $source
} -returnCodes error -match glob -result {ngspice reported *onoise.m.xn.msky130_fd_pr__nfet_01v8.nosuch*}

# the first resolved row of L = 0.15 um, with id_w 1 % high
test gmid-7.4 {a table point that ngspice does not give back fails the check} -body {
    set path gmid/tables/nfet_01v8.tt_27.txt
    set first [lindex [flicker::points [gmid::load $path] 1] 0]
    set row [lsearch -inline -regexp [split [read_file $path] \n] "^[lindex $first 0] [lindex $first 1] "]
    set id_w [format %.5e [expr {[lindex $row 2] * 1.01}]]
    set copy [write_file [file join $folder moved.txt] \
        [string map [list $row [join [lreplace $row 2 2 $id_w] { }]] [read_file $path]]]
    flicker::check nfet_01v8 tt_27 $copy [file join $folder moved] 200
} -returnCodes error -match glob -result {the table's point at L = 0.15 um, V_GS = * V does not come back: id_w is * in ngspice and * in the table}

#------------------------------------------------------------------------------
# 1/f check by hand
#------------------------------------------------------------------------------

# A point at L = 1 um, I_D = 100 uA and gm = 1 mS, where ngspice gives
# 1e-8 V um/rtHz at both frequencies and the table is off by the given
# fractions. The density is 1e-8 x 1e-3 / sqrt(10 um2).
proc flicker_point {vgs off_100k off_500k {id 1e-4}} {
    set density [expr {1e-8 * 1e-3 / sqrt(10.0)}]
    set point [list 1 $vgs 1e-5 10.0 [expr {1e-8 * (1 + $off_100k)}] [expr {1e-8 * (1 + $off_500k)}]]
    set reading [dict create id $id gm 1e-3 count 2 fl_vfl_100k $density fl_vfl_500k $density]
    list $point $reading
}

proc flicker_compare {args} {
    set points {}
    set readings [dict create]
    foreach case $args {
        lassign $case point reading
        lappend points $point
        dict set readings [lrange $point 0 1] $reading
    }
    set result [flicker::compare $points $readings nfet_01v8]
    list [dict get $result values] [format %.4f [dict get $result largest]] [dict get $result worst]
}

test gmid-8.1 {the largest difference is picked in either order, below ngspice as well} -body {
    set high [flicker_point 0.5 0.01 -0.05]
    set low [flicker_point 0.6 0.03 0.02]
    list [flicker_compare $high $low] [flicker_compare $low $high]
} -result {{4 0.0500 {vfl_500k 1 0.5}} {4 0.0500 {vfl_500k 1 0.5}}}

test gmid-8.2 {a marked value is left out of the count} -body {
    lassign [flicker_point 0.5 0.01 0.02] point reading
    flicker_compare [list [lreplace $point 4 4 unresolved] $reading]
} -result {1 0.0200 {vfl_500k 1 0.5}}

test gmid-8.3 {a difference just under the limit passes, just over it fails} -body {
    set under [dict create values 1 largest 0.09999 worst {vfl_100k 1 0.5}]
    set over [dict create values 1 largest 0.10001 worst {vfl_100k 1 0.5}]
    list [dict get [flicker::judge $under 0.10] largest] [catch {flicker::judge $over 0.10} message] $message
} -result {0.09999 1 {vfl_100k differs by 10.001 % from ngspice at L = 1 um, V_GS = 0.5 V, over the limit of 10.000 %}}

test gmid-8.4 {I_D 0.009 % off the table comes back, 0.011 % off does not} -body {
    list [lindex [flicker_compare [flicker_point 0.5 0 0 1.00009e-4]] 0] \
        [catch {flicker_compare [flicker_point 0.5 0 0 1.00011e-4]} message] $message
} -result {2 1 {the table's point at L = 1 um, V_GS = 0.5 V does not come back: id_w is 1.00011e-5 in ngspice and 1e-5 in the table}}

test gmid-8.5 {a point with no 1/f value in the log fails} -body {
    lassign [flicker_point 0.5 0 0] point reading
    flicker_compare [list $point [dict remove $reading fl_vfl_500k]]
} -returnCodes error -result {ngspice printed no fl_vfl_500k at L = 1 um, V_GS = 0.5 V}

test gmid-8.6 {a zero 1/f density where the table holds a value fails} -body {
    lassign [flicker_point 0.5 0 0] point reading
    flicker_compare [list $point [dict set reading fl_vfl_100k 0]]
} -returnCodes error -match glob -result {ngspice gives no noise of onoise.m.xn.msky130_fd_pr__nfet_01v8.1overf at L = 1 um, V_GS = 0.5 V*}

test gmid-8.7 {a point the log does not hold fails} -body {
    lassign [flicker_point 0.5 0 0] point reading
    flicker::compare [list $point] [dict create] nfet_01v8
} -returnCodes error -result {ngspice printed nothing at L = 1 um, V_GS = 0.5 V}

test gmid-8.8 {the log is read point by point, and a point printed twice fails} -body {
    set log "point 1 0.5\nid = 1e-4\nfl_vfl_100k = 2e-12\npoint 1 0.6\nid = 2e-4\n"
    list [flicker::readings $log] [catch {flicker::readings "$log\npoint 1 0.5\n"} message] $message
} -result {{{1 0.5} {id 1e-4 fl_vfl_100k 2e-12} {1 0.6} {id 2e-4}} 1 {ngspice printed point 1 um, 0.5 V twice}}

test gmid-8.9 {the check refuses a missing table and writes no result} -body {
    set output [file join $folder missing.result]
    set status [catch {exec tclsh gmid/flicker_check.tcl check nfet_01v8 tt_27 [file join $folder none.txt] \
        [file join $folder run3] $output} message]
    list $status [string match "*gm/ID table * does not exist*" $message] [file exists $output]
} -result {1 1 0}

test gmid-8.10 {the check refuses a garbled table line and writes no result} -body {
    set text [read_file gmid/tables/nfet_01v8.tt_27.txt]
    set path [write_file [file join $folder garbled_table.txt] [regsub {\n(0\.5 0\.600 \S+ )\S+} $text "\n\\1x.y"]]
    set output [file join $folder garbled.result]
    set status [catch {exec tclsh gmid/flicker_check.tcl check nfet_01v8 tt_27 $path [file join $folder run4] $output} message]
    list $status [string match "*garbled_table.txt:*: gm_id is 'x.y', not a number*" $message] [file exists $output]
} -result {1 1 0}

test gmid-8.11 {a table of another device is refused} -body {
    flicker::check nfet_01v8 tt_27 gmid/tables/nfet_01v8_lvt.tt_27.txt [file join $folder other]
} -returnCodes error -match glob -result {*has no header line '# device   sky130_fd_pr__nfet_01v8'}

test gmid-8.12 {without ngspice the check fails and writes no result} -body {
    set output [file join $folder bare.result]
    set status [catch {exec env PATH=[file join $folder nopath] [info nameofexecutable] gmid/flicker_check.tcl \
        check nfet_01v8 tt_27 gmid/tables/nfet_01v8.tt_27.txt [file join $folder run5] $output} message]
    list $status [string match "*ngspice is not on PATH*" $message] [file exists $output]
} -result {1 1 0}

#------------------------------------------------------------------------------
# Records of the 1/f check
#------------------------------------------------------------------------------

proc flicker_record {device corner values largest {crc 0x00000000}} {
    flicker::record_line [flicker::record $device $corner \
        [dict create values $values largest $largest worst {vfl_500k 1 0.5} crc $crc]]
}

test gmid-9.1 {the largest record is picked in either order, and the values add up} -body {
    set one [flicker::parse_record [flicker_record nfet_01v8 tt_27 10 0.05] one]
    set two [flicker::parse_record [flicker_record pfet_01v8 ss_0 20 0.07] two]
    lmap records [list [list $one $two] [list $two $one]] {
        set total [flicker::totals $records]
        list [dict get $total values] [dict get $total worst largest_pct]
    }
} -result {{30 7.000} {30 7.000}}

test gmid-9.2 {merged results are sorted, and a table merged twice fails} -body {
    set first [write_file [file join $folder first.result] "[flicker::column_line]\n[flicker_record pfet_01v8 ss_0 20 0.07]\n"]
    set second [write_file [file join $folder second.result] "[flicker::column_line]\n[flicker_record nfet_01v8 tt_27 10 0.05]\n"]
    set output [file join $folder merged.txt]
    flicker::merge $output [list $first $second]
    set merged [dict keys [flicker::records [read_file $output] $output]]
    list $merged [catch {flicker::merge $output [list $first $first]} message] $message
} -match glob -result {{{nfet_01v8 tt_27} {pfet_01v8 ss_0}} 1 {*first.result holds pfet_01v8 ss_0 a second time}}

test gmid-9.3 {a garbled record is refused with its line} -body {
    set path [write_file [file join $folder garbled_record.txt] "[flicker::column_line]\n[string map {" 0.5 " " 0.5x0 "} [flicker_record nfet_01v8 tt_27 10 0.05]]\n"]
    flicker::records [read_file $path] $path
} -returnCodes error -match glob -result {*garbled_record.txt:2: vgs_v is '0.5x0'}

test gmid-9.4 {the summary figure matches the tables by CRC, and a changed table drops it} -body {
    set tables [file join $folder tables]
    file mkdir $tables
    set table [write_file [file join $tables nfet_01v8.tt_27.txt] [read_file gmid/tables/nfet_01v8.tt_27.txt]]
    set record [flicker_record nfet_01v8 tt_27 3 0.0812 [flicker::table_crc $table]]
    set path [write_file [file join $folder flicker.txt] "[flicker::column_line]\n$record\n"]
    set figure [join [flicker::figure $path $tables] " "]
    write_file $table "[read_file $table]\n"
    set note [join [flicker::figure $path $tables] " "]
    list [string match "*within 8.12 % of the 1/f noise*over 3 of the 920 resolved values*" $figure] \
        [string match "*made on other tables than these*" $note]
} -result {1 1}

test gmid-9.5 {the summary figure needs its file} -body {
    flicker::figure [file join $folder none.txt] gmid/tables
} -returnCodes error -match glob -result {1/f check file * does not exist}

test gmid-9.6 {the committed 1/f check matches every committed table} -body {
    string match "*lie within * % of the 1/f noise*" [join [flicker::figure gmid/flicker.txt gmid/tables] " "]
} -result 1

cleanupTests
