# ----------------------------------------------------------------------------
# bench.test    the measurements of bench/enc_margin.sp
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Runs the bench deck on a behavioural dr_enc_1 from tests/cases/bench,
# with the parameters given (vt, high, low, invert).  signoff supplies vdd
# and the cell in a real run; here a wrapper does.  Returns a dict of the
# printed figures, and error when ngspice reports one.
proc enc_bench {stub {params {}}} {
    set dir [scratch_project bench/enc_margin.sp]
    set deck [split [tcltest::viewFile [file join $dir bench enc_margin.sp]] \n]
    set lines [list "* enc_margin under test" ".param vdd=1.8"]
    if {$stub ne ""} {
        lappend lines ".include [file join $::cases bench $stub.sp]"
    }
    set body [join [lrange $deck 1 end] \n]
    if {[dict size $params]} {
        set overrides {}
        dict for {key value} $params {
            append overrides " $key=$value"
        }
        set body [regsub -all {(dr_enc_1)\n} $body "\\1$overrides\n"]
    }
    lappend lines $body
    tcltest::makeFile [join $lines \n] run.sp $dir
    lassign [run_in $dir ngspice -b run.sp] code output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(trip_v|margin_v|wrong) = (\S+)} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp -nocase {error} $line]} {
            dict set figures error $line
        }
    }
    return $figures
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Trip search
# ----------------------------------------------------------------------------

test bench-1.1 {the bisection finds the decision level of an ideal encoder at 1.0 V} -body {
    set f [enc_bench enc_ideal {vt 1.0}]
    list [near [dict get $f trip_v] 1.0018 0.0018] [near [dict get $f margin_v] 0.7982 0.0018]
} -result {1 1}

test bench-1.2 {a lower decision level gives a larger margin} -body {
    set f [enc_bench enc_ideal {vt 0.6}]
    list [near [dict get $f trip_v] 0.6018 0.0018] [near [dict get $f margin_v] 1.1982 0.0018]
} -result {1 1}

test bench-1.3 {an encoder whose Y never rises has no margin} -body {
    set f [enc_bench enc_dead]
    list [dict get $f margin_v] [dict get $f wrong]
} -result {0.000000e+00 1.100000e+01}

test bench-1.4 {in the search, Y just over half the supply counts as risen} -body {
    set f [enc_bench enc_ideal {high 0.51}]
    near [dict get $f trip_v] 1.0018 0.0018
} -result 1

test bench-1.5 {in the search, Y just under half the supply does not count} -body {
    dict get [enc_bench enc_ideal {high 0.49}] margin_v
} -result 0.000000e+00

# ----------------------------------------------------------------------------
# Wrong outputs over the sequence
# ----------------------------------------------------------------------------

test bench-2.1 {an ideal encoder gives no wrong output} -body {
    dict get [enc_bench enc_ideal] wrong
} -result 0.000000e+00

test bench-2.2 {the wrong rail for every A = 1 counts the five ones of the sequence} -body {
    dict get [enc_bench enc_ideal {invert 1}] wrong
} -result 5.000000e+00

test bench-2.3 {a rising rail just under 0.9 of the supply counts as wrong} -body {
    dict get [enc_bench enc_ideal {high 0.89}] wrong
} -result 1.100000e+01

test bench-2.4 {a rising rail just over 0.9 of the supply counts as right} -body {
    dict get [enc_bench enc_ideal {high 0.91}] wrong
} -result 0.000000e+00

test bench-2.5 {the other rail just over 0.1 of the supply counts as wrong} -body {
    dict get [enc_bench enc_ideal {low 0.11}] wrong
} -result 1.100000e+01

test bench-2.6 {the other rail just under 0.1 of the supply counts as right} -body {
    dict get [enc_bench enc_ideal {low 0.09}] wrong
} -result 0.000000e+00

# ----------------------------------------------------------------------------
# A run that cannot measure
# ----------------------------------------------------------------------------

test bench-3.1 {with no dr_enc_1 to simulate, the deck prints no figure} -body {
    set f [enc_bench ""]
    list [dict exists $f trip_v] [dict exists $f wrong] [dict exists $f error]
} -result {0 0 1}

forget_scratch
cleanupTests
