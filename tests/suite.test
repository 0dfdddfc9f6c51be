# ----------------------------------------------------------------------------
# suite.test    the test runner's totals and exit code
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# runs a copy of tests/all.tcl beside the case files named; returns
# {exit-code total-lines output}
proc suite {args} {
    set dir [scratch_project tests/all.tcl]
    if {[info exists ::misses]} {
        tcltest::makeFile $::misses misses [file join $dir tests]
    }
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

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

# runs the suite with a tests/misses of the given text
proc suite_listing {text args} {
    set ::misses $text
    set code [catch {suite {*}$args} result]
    unset ::misses
    if {$code} {
        error $result
    }
    return $result
}

test suite-2.1 {a listed case that fails is a listed miss, and the run exits 0} -body {
    lassign [suite_listing "failing-1.1  the sum is known to be wrong\n" passing failing] code totals output
    list $code $totals [regexp -line {^==== failing-1.1 LISTED MISS: the sum is known to be wrong$} $output] \
        [regexp -line {^listed misses: 1 \(failing-1.1\)$} $output]
} -result {0 {{2 passed, 0 failed}} 1 1}

test suite-2.2 {a listed case that passes fails the run} -body {
    lassign [suite_listing "passing-1.2  no longer true\n" passing] code totals output
    list $code $totals [regexp -line {^passing-1.2 passes but is a listed miss, which fails the run$} $output]
} -result {1 {{2 passed, 0 failed}} 1}

test suite-2.3 {a listed case that no file holds fails the run} -body {
    lassign [suite_listing "passing-9.9  a case that was taken out\n" passing] code totals output
    list $code [regexp -line {^passing-9.9 is a listed miss that no file holds, which fails the run$} $output]
} -result {1 1}

test suite-2.4 {a listed case without a reason fails the run before any test} -body {
    lassign [suite_listing "# cases\nfailing-1.1\n" passing failing] code totals output
    list $code $totals [regexp -line {^tests/misses: 'failing-1.1' gives no reason, which fails the run$} $output]
} -result {1 {} 1}

test suite-2.5 {a failure that is not listed still fails the run beside a listed one} -body {
    lassign [suite_listing "failing-1.1  the sum is known to be wrong\n" passing failing wrong] code totals output
    list $code $totals [regexp -line {^listed misses: 1 \(failing-1.1\)$} $output]
} -result {1 {{2 passed, 1 failed}} 1}

forget_scratch
cleanupTests
