#!/usr/bin/env tclsh
#==============================================================================
# run.tcl   tcltest runner for every suite
#==============================================================================

package require Tcl 8.6
package require tcltest 2.5

cd [file dirname [file dirname [file normalize [info script]]]]

# Totals live in their own namespace, because the suites run at global level.
namespace eval runner {
    variable passed  0
    variable failed  0
    variable skipped 0
    variable misses  {}
}

# totals of each suite
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::runner::passed  $numTests(Passed)
    incr ::runner::failed  $numTests(Failed)
    incr ::runner::skipped $numTests(Skipped)
}

tcltest::configure -verbose e
foreach suite [lsort [glob -nocomplain tests/*.test]] {
    if {[llength $argv] > 0 && [file rootname [file tail $suite]] ni $argv} {
        continue
    }
    puts "== $suite"
    if {[catch {uplevel #0 [list source $suite]} message]} {
        puts "suite $suite stopped: $message"
        incr ::runner::failed
    }
}

if {$::runner::passed + $::runner::failed == 0} {
    puts "no test ran"
    incr ::runner::failed
}
if {[llength $::runner::misses] > 0} {
    puts "listed misses:"
    foreach miss $::runner::misses {
        puts "  $miss"
    }
}
puts "tests: $::runner::passed passed, $::runner::failed failed, [llength $::runner::misses] listed misses"
exit [expr {$::runner::failed > 0}]
