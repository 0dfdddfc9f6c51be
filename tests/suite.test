# ----------------------------------------------------------------------------
# suite.test    the test runner's totals and exit code
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# runs a copy of tests/all.tcl beside the case files named; returns
# {exit-code total-lines output}
proc suite {args} {
    set dir [scratch_project tests/all.tcl]
    foreach name $args {
        file copy [file join $::cases suite $name.test] [file join $dir tests $name.test]
    }
    lassign [run_in $dir tclsh tests/all.tcl] code output
    set totals [regexp -all -inline -line {^[0-9]+ (?:skipped|passed)\M.*$} $output]
    list $code $totals $output
}

# ----------------------------------------------------------------------------
# Totals and exit code
# ----------------------------------------------------------------------------

test suite-1.1 {a file whose tests all pass exits 0} -body {
    lrange [suite passing] 0 1
} -result {0 {{2 passed, 0 failed}}}

test suite-1.2 {one skipped test among passing files fails the run and is named} -body {
    lassign [suite passing skipping] code totals output
    list $code $totals [regexp -line {^\+\+\+\+ skipping-1.2 SKIPPED: built$} $output]
} -result {1 {{1 skipped, which fails the run} {3 passed, 0 failed}} 1}

test suite-1.3 {one failed test fails the run} -body {
    lrange [suite passing failing] 0 1
} -result {1 {{2 passed, 1 failed}}}

test suite-1.4 {a folder with no test file fails the run and gives no totals} -body {
    lassign [suite] code totals output
    list $code $totals [regexp {no files matched glob pattern "\*\.test"} $output]
} -result {1 {} 1}

test suite-1.5 {a garbled test file fails the run and gives no totals} -body {
    lassign [suite passing garbled] code totals output
    list $code $totals [regexp {missing close-brace} $output]
} -result {1 {} 1}

forget_scratch
cleanupTests
