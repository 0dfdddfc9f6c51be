#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl    runs every jidra test file, ends with the totals
# ----------------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose {error skip}

# totals over every file, read from tcltest's own counters
set passed 0
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed  $numTests(Passed)
    incr ::failed  $numTests(Failed)
    incr ::skipped $numTests(Skipped)
}

foreach file [lsort [glob -directory $here *.test]] {
    uplevel #0 [list source $file]
}

# a test that did not run has not passed, so a skip fails the run
if {$skipped > 0} {
    puts "$skipped skipped, which fails the run"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
