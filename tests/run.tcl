#!/usr/bin/env tclsh
#==============================================================================
# run.tcl   tcltest runner for every suite
#==============================================================================

package require Tcl 8.6
package require tcltest 2.5

cd [file dirname [file dirname [file normalize [info script]]]]

set passed  0
set failed  0
set skipped 0
set broken  {}

# totals of each suite
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed  $numTests(Passed)
    incr ::failed  $numTests(Failed)
    incr ::skipped $numTests(Skipped)
}

tcltest::configure -verbose e
foreach suite [lsort [glob -nocomplain tests/*.test]] {
    if {[llength $argv] > 0 && [file rootname [file tail $suite]] ni $argv} {
        continue
    }
    puts "== $suite"
    if {[catch {uplevel #0 [list source $suite]} message]} {
        puts "suite $suite stopped: $message"
        lappend broken $suite
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no test ran"
    incr failed
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
