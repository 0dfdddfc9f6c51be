#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# all.tcl    runs every jidra test file, ends with the totals
# ----------------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose {error skip}

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

# tests/misses names the cases that fail on the product as it stands, each
# with its reason.  Such a case still runs, and its failure counts as a
# listed miss rather than a failure; a listed case that passes, or that no
# file holds, fails the run, so that the list stays true.
namespace eval jidra::suite {
    variable misses [dict create]
    variable missed {}
    variable listed_passed {}
}

proc jidra::suite::read_misses {path} {
    variable misses
    if {![file exists $path]} {
        return
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "tests/misses: '$line' gives no reason"
        }
        dict set misses $name $reason
    }
}

if {[catch {jidra::suite::read_misses [file join $here misses]} message]} {
    puts "$message, which fails the run"
    exit 1
}

# the listed cases that passed or never ran; returns whether there are any
proc jidra::suite::report {} {
    variable misses
    variable missed
    variable listed_passed
    set stale 0
    foreach name $listed_passed {
        puts "$name passes but is a listed miss, which fails the run"
        set stale 1
    }
    foreach name [dict keys $misses] {
        if {$name ni $missed && $name ni $listed_passed} {
            puts "$name is a listed miss that no file holds, which fails the run"
            set stale 1
        }
    }
    if {[llength $missed]} {
        puts "listed misses: [llength $missed] ([join $missed {, }])"
    }
    return $stale
}

# every file imports tcltest's test after this, so each case comes here
rename tcltest::test tcltest::case
proc tcltest::test {name args} {
    variable numTests
    upvar #0 jidra::suite::misses misses
    if {![dict exists $misses $name]} {
        return [uplevel 1 [list tcltest::case $name {*}$args]]
    }
    set failed $numTests(Failed)
    uplevel 1 [list tcltest::case $name {*}$args]
    if {$numTests(Failed) > $failed} {
        incr numTests(Failed) -1
        lappend jidra::suite::missed $name
        puts "==== $name LISTED MISS: [dict get $misses $name]"
    } else {
        lappend jidra::suite::listed_passed $name
    }
}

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
set stale [jidra::suite::report]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0 || $stale}]
