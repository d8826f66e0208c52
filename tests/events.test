#==============================================================================
# events.test   supply events runner refuses bad inputs
#==============================================================================

source [file join [pwd] tests common.tcl]

set folder [scratch events]

proc runner {args} {
    set status [catch {exec tclsh bench/supply_events.tcl {*}$args 2>@1} output]
    list $status $output
}

test events-1.1 {an unknown event is refused and names the known ones} -body {
    lassign [runner run tt nokind [file join $folder nokind.txt]] status output
    list $status [string match "*no supply event named nokind*ramp_10ms*" $output] \
        [file exists [file join $folder nokind.txt]]
} -result {1 1 0}

test events-1.2 {an unknown corner is refused} -body {
    lassign [runner run nocorner dip_1v0 [file join $folder nocorner.txt]] status output
    list $status [string match "*no corner named nocorner*" $output]
} -result {1 1}

test events-1.3 {a missing run result fails the table and leaves none} -body {
    set table [file join $folder missing_table.txt]
    lassign [runner table $table [file join $folder absent.txt]] status output
    list $status [string match "*absent.txt is missing*" $output] [file exists $table]
} -result {1 1 0}

test events-1.4 {a garbled run result fails the table} -body {
    set result [write_file [file join $folder garbled.txt] "tt dip_1v0 87.7 oops\n"]
    lassign [runner table [file join $folder garbled_table.txt] $result] status output
    list $status [string match "*garbled*" $output]
} -result {1 1}

test events-1.5 {results are tabled in the order given} -body {
    set first [write_file [file join $folder first.txt] "slow   dip_1v0   69.0  811.3  0.124  0.058\n"]
    set second [write_file [file join $folder second.txt] "tt     dip_1v0   87.7  901.1  0.112  0.099\n"]
    set table [file join $folder table.txt]
    lassign [runner table $table $first $second] status output
    set rows [lsearch -all -inline -not [split [read_file $table] \n] "#*"]
    list $status [lindex [lindex $rows 0] 0] [lindex [lindex $rows 1] 0]
} -result {0 slow tt}

cleanupTests
