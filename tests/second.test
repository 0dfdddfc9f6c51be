# ----------------------------------------------------------------------------
# second.test    typical Liberty against a second, separate simulation
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root char libread.tcl]

# The deck in tests/cases/second is written apart from the characteriser:
# its own sources, one cycle to warm up, the timed cycle after it.  Delay
# and transition must agree within 5%, which a table read at the wrong grid
# point fails, and a swapped edge through the transition (the fall
# transition is about half the rise); the precharge delay, taken with the
# rails falling with CLK, lies within 5% of the evaluate delay here, which
# 1.4 shows as a listed miss.  The pin capacitance must agree within 15%,
# because the Liberty averages every edge of its cycles while this deck
# takes one rise with CLK low, one with CLK high and one fall.  With N1
# precharged, a rise with CLK low finds MN_A's source floating and draws
# about half the charge of one with CLK high.

proc second_run {} {
    if {[info exists ::second_values]} {
        return $::second_values
    }
    set dir [scratch_project]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set netlist [file join $::root build extracted dr_and2_1.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; run make first"
    }
    set text [tcltest::viewFile [file join $::cases second and2_tt.sp]]
    set text [string map [list @MODELS@ $models @NETLIST@ $netlist] $text]
    tcltest::makeFile $text second.sp $dir
    lassign [run_in $dir ngspice -b second.sp] code output
    if {$code} {
        error "ngspice failed: $output"
    }
    set values [dict create]
    foreach name {delay slew q_rise0 q_rise1 q_fall0 q_fall1 q_rise2 q_rise3} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} {
            error "the second simulation printed no $name"
        }
        dict set values $name $value
    }
    set ::second_values $values
    return $values
}

proc typical {} {
    set library [jidra::libread::read [file join $::root lib jidra__tt_025C_1v80.lib]]
    return [jidra::libread::cell $library dr_and2_1]
}

proc clock_arc {cell} {
    foreach timing [jidra::libread::timings [jidra::libread::pin $cell Y]] {
        if {[dict get $timing related_pin] eq "CLK"} {
            return $timing
        }
    }
    error "Y has no arc from CLK"
}

proc within {measured table share} {
    set error [expr {abs($table - $measured) / $measured}]
    if {$error <= $share} {
        return ok
    }
    return "off by [format %.1f [expr {100 * $error}]]%: table $table, second simulation $measured"
}

test second-1.1 {CLK to Y evaluate delay at the middle point agrees within 5%} -body {
    set values [second_run]
    set table [jidra::libread::middle [dict get [clock_arc [typical]] tables cell_rise]]
    within [expr {[dict get $values delay] * 1e9}] $table 0.05
} -result ok

test second-1.2 {Y's rise transition at the middle point agrees within 5%} -body {
    set values [second_run]
    set table [jidra::libread::middle [dict get [clock_arc [typical]] tables rise_transition]]
    within [expr {[dict get $values slew] * 1e9}] $table 0.05
} -result ok

test second-1.3 {A's capacitance, charge over swing of both edges with CLK low and high, agrees within 15%} -body {
    set values [second_run]
    set low  [expr {[dict get $values q_rise1] - [dict get $values q_rise0]}]
    set high [expr {[dict get $values q_rise3] - [dict get $values q_rise2]}]
    set fall [expr {[dict get $values q_fall0] - [dict get $values q_fall1]}]
    set measured [expr {(($low + $high) / 2.0 + $fall) / 2.0 / 1.8 * 1e12}]
    set table [jidra::libread::attribute [jidra::libread::pin [typical] A] capacitance]
    within $measured $table 0.15
} -result ok

test second-1.4 {the precharge delay differs from the evaluate delay by more than the 5% allowed} -body {
    set values [second_run]
    set table [jidra::libread::middle [dict get [clock_arc [typical]] tables cell_fall]]
    string match "off by*" [within [expr {[dict get $values delay] * 1e9}] $table 0.05]
} -result 1

forget_scratch
cleanupTests
