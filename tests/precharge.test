# ----------------------------------------------------------------------------
# precharge.test    the precharge bench with rails falling as CLK falls
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root bench precharge_fall.tcl]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc fixed {value} {
    format %.4f $value
}

# ----------------------------------------------------------------------------
# Agreement with the table
# ----------------------------------------------------------------------------

test precharge-1.1 {a table 5% over the simulation is at the limit, just past it is over} -body {
    list [fixed [jidra::precharge_fall::off 315.0 300.0]] [expr {[jidra::precharge_fall::off 315.1 300.0] > 1}]
} -result {1.0000 1}

test precharge-1.2 {a table under the simulation counts as much as one over it} -body {
    list [fixed [jidra::precharge_fall::off 285.0 300.0]] [expr {[jidra::precharge_fall::off 284.9 300.0] > 1}]
} -result {1.0000 1}

test precharge-1.3 {below 40 ps the allowance is 2 ps, just past it is over} -body {
    list [fixed [jidra::precharge_fall::off 31.9 30.0]] [fixed [jidra::precharge_fall::off 32.1 30.0]]
} -result {0.9500 1.0500}

test precharge-1.4 {271.1 ps, the table with the rails falling late, against 354.6 ps with the rails falling with CLK} -body {
    fixed [jidra::precharge_fall::off 271.1 354.6]
} -result 4.7095

# ----------------------------------------------------------------------------
# Slowest vector
# ----------------------------------------------------------------------------

test precharge-2.1 {the slower vector of an output gives the delay and its own transition} -body {
    jidra::precharge_fall::slowest {{Y_N 350.0 80.0} {Y_N 357.0 78.0} {Y 354.0 79.0}}
} -result {Y_N {delay 357.0 transition 78.0} Y {delay 354.0 transition 79.0}}

test precharge-2.2 {the slower vector wins in the other order too} -body {
    jidra::precharge_fall::slowest {{Y 354.0 79.0} {Y_N 357.0 78.0} {Y_N 350.0 80.0}}
} -result {Y {delay 354.0 transition 79.0} Y_N {delay 357.0 transition 78.0}}

# table values in ns, as the Liberty gives them
set tables {Y {cell_fall 0.300 fall_transition 0.080} Y_N {cell_fall 0.300 fall_transition 0.080}}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

test precharge-2.3 {the worse output sets each figure, Y the delay and Y_N the transition} -body {
    set lines [jidra::precharge_fall::figures \
        {Y {delay 330.0 transition 80.0} Y_N {delay 310.0 transition 88.0}} $::tables]
    list [figure $lines delay_off] [figure $lines transition_off]
} -result {1.8182 1.8182}

test precharge-2.4 {the worse output sets each figure, Y_N the delay and Y the transition} -body {
    set lines [jidra::precharge_fall::figures \
        {Y {delay 310.0 transition 88.0} Y_N {delay 330.0 transition 80.0}} $::tables]
    list [figure $lines delay_off] [figure $lines transition_off]
} -result {1.8182 1.8182}

test precharge-2.5 {the table and the simulation of each output are printed in ps} -body {
    set lines [jidra::precharge_fall::figures \
        {Y {delay 310.0 transition 88.0} Y_N {delay 330.0 transition 80.0}} $::tables]
    list [figure $lines fall_ps_y] [figure $lines table_fall_ps_y] \
         [figure $lines transition_ps_y_n] [figure $lines table_transition_ps_y_n]
} -result {310 300 80 80}

test precharge-2.6 {no cycle that raised an output fails} -body {
    failure {jidra::precharge_fall::figures {Y_N {delay 330.0 transition 80.0}} $::tables}
} -result {no cycle raised Y}

# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

# the deck and its cycles, written for a netlist of the characteriser's tests
proc bench_deck {} {
    with_signoff [list SIGNOFF_NETLIST [file join $::cases char and2.spice] SIGNOFF_HEADER header.sp] {
        jidra::precharge_fall::deck 1.8
    }
}

# Values of every probe as if measured: each output at full level, the
# other rail quiet, the falling output 0.35 ns past CLK's fall start at
# 50%, 0.32 at 80% and 0.40 at 20%, and cycle 2 slower by 0.01 ns.
# Options set one value of one cycle.
proc readings {args} {
    lassign [bench_deck] text probes cycles end
    set values [dict create]
    set k 0
    foreach cycle $cycles {
        set fall [lindex $cycle 2]
        set extra [expr {$k == 2 ? 0.01 : 0.0}]
        dict set values top$k 1.8
        dict set values rest$k 0.0
        dict set values f80_$k [expr {($fall + 0.32 + $extra) * 1e-9}]
        dict set values f50_$k [expr {($fall + 0.35 + $extra) * 1e-9}]
        dict set values f20_$k [expr {($fall + 0.40 + $extra) * 1e-9}]
        incr k
    }
    dict for {name value} $args {
        dict set values $name $value
    }
    return [list $cycles $values]
}

test precharge-3.1 {a warm-up cycle, then the four vectors, Y only for A and B} -body {
    lassign [bench_deck] text probes cycles
    set outputs {}
    foreach cycle $cycles {
        lappend outputs [lindex $cycle 0]
    }
    set outputs
} -result {Y_N Y_N Y_N Y_N Y}

test precharge-3.2 {every rail that rose falls with CLK, on CLK's ramp} -body {
    lassign [bench_deck] text
    set falls {}
    foreach edge [pwl_edges $text CLK] {
        if {![lindex $edge 2]} {
            lappend falls [lrange $edge 0 1]
        }
    }
    set result {}
    foreach pin {A A_N B B_N} {
        foreach edge [pwl_edges $text $pin] {
            if {![lindex $edge 2]} {
                lappend result [expr {[lrange $edge 0 1] in $falls}]
            }
        }
    }
    list [llength $falls] [lsort -unique $result] [llength $result]
} -result {5 1 10}

test precharge-3.3 {the rails of each vector rise before CLK does} -body {
    lassign [bench_deck] text
    set late 0
    set rises {}
    foreach edge [pwl_edges $text CLK] {
        if {[lindex $edge 2]} {
            lappend rises [lindex $edge 0]
        }
    }
    foreach pin {A A_N B B_N} {
        foreach edge [pwl_edges $text $pin] {
            if {![lindex $edge 2]} continue
            foreach clock $rises {
                if {[lindex $edge 1] > $clock && [lindex $edge 0] < $clock + 1.0} {
                    incr late
                }
            }
        }
    }
    set late
} -result 0

test precharge-3.4 {delays run from CLK's 50% point, and the warm-up cycle is not measured} -body {
    lassign [readings] cycles values
    set result {}
    foreach entry [jidra::precharge_fall::measured $cycles $values 1.8] {
        lassign $entry output delay transition
        lappend result $output [fixed $delay] [fixed $transition]
    }
    set result
} -result {Y_N 250.0000 80.0000 Y_N 260.0000 80.0000 Y_N 250.0000 80.0000 Y 250.0000 80.0000}

test precharge-3.5 {an output just under 90% of VPWR fails} -body {
    lassign [readings top3 [expr {0.9 * 1.8 - 1e-6}]] cycles values
    failure {jidra::precharge_fall::measured $cycles $values 1.8}
} -result {Y_N peaks at 1.62 V in cycle 3, under 90.0% of VPWR}

test precharge-3.6 {an output just over 90% of VPWR passes} -body {
    lassign [readings top3 [expr {0.9 * 1.8 + 1e-6}]] cycles values
    llength [jidra::precharge_fall::measured $cycles $values 1.8]
} -result 4

test precharge-3.7 {the other rail just over 10% of VPWR fails, in the warm-up cycle too} -body {
    lassign [readings rest0 [expr {0.1 * 1.8 + 1e-6}]] cycles values
    failure {jidra::precharge_fall::measured $cycles $values 1.8}
} -result {Y reaches 0.18 V in cycle 0, over 10.0% of VPWR}

test precharge-3.8 {the other rail just under 10% of VPWR passes} -body {
    lassign [readings rest4 [expr {0.1 * 1.8 - 1e-6}]] cycles values
    llength [jidra::precharge_fall::measured $cycles $values 1.8]
} -result 4

test precharge-3.9 {a value the simulation did not give fails} -body {
    lassign [readings] cycles values
    failure {jidra::precharge_fall::measured $cycles [dict remove $values f50_4] 1.8}
} -result {key "f50_4" not known in dictionary}

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# a scratch copy of the committed typical Liberty, changed by MAP
proc liberty_copy {map} {
    set dir [scratch_project]
    set text [string map $map [tcltest::viewFile [file join $::root lib jidra__tt_025C_1v80.lib]]]
    tcltest::makeFile $text jidra__tt_025C_1v80.lib $dir
    return [file join $dir jidra__tt_025C_1v80.lib]
}

test precharge-4.1 {both CLK arcs are read at the middle point of the committed Liberty} -body {
    set path [file join $::root lib jidra__tt_025C_1v80.lib]
    set cell [jidra::libread::cell [jidra::libread::read $path] dr_and2_1]
    set expected {}
    foreach output {Y Y_N} {
        foreach timing [jidra::libread::timings [jidra::libread::pin $cell $output]] {
            if {[dict get $timing related_pin] eq "CLK"} {
                foreach name {cell_fall fall_transition} {
                    dict set expected $output $name [jidra::libread::middle [dict get $timing tables $name]]
                }
            }
        }
    }
    expr {[jidra::precharge_fall::tables $path] eq $expected}
} -result 1

test precharge-4.2 {a Liberty without cell_fall fails} -body {
    failure {jidra::precharge_fall::tables [liberty_copy {cell_fall fell_call}]}
} -result {Y has no cell_fall table from CLK}

test precharge-4.3 {a grid whose middle point is elsewhere fails} -body {
    failure {jidra::precharge_fall::tables [liberty_copy {0.0089000 0.0090000}]}
} -match glob -result {Y: the middle point of its cell_fall table is not at 0.12 ns and 0.0089 pF}

test precharge-4.4 {a missing Liberty fails} -body {
    failure {jidra::precharge_fall::tables [file join $::root lib nokit.lib]}
} -match glob -result {no Liberty file */nokit.lib}

# runs the bench in a scratch project that holds the Liberty files named
# (lib/NAME.lib, each a copy of the committed tt one); returns
# {exit-code output}
proc precharge_bench {settings libraries} {
    set dir [scratch_project bench/precharge_fall.tcl char/libread.tcl sim/ngspice.tcl]
    file mkdir [file join $dir lib]
    foreach name $libraries {
        file copy [file join $::root lib jidra__tt_025C_1v80.lib] [file join $dir lib $name.lib]
    }
    with_signoff [dict merge [list SIGNOFF_VDD 1.80 SIGNOFF_DIR $dir] $settings] {
        lassign [run_in $dir tclsh bench/precharge_fall.tcl] code output
    }
    list $code [regsub {\n?child process exited abnormally$} $output ""]
}

test precharge-4.5 {the bench fails when SIGNOFF_CORNER is not set} -body {
    precharge_bench {} jidra__tt_025C_1v80
} -result {1 {precharge_fall.tcl: SIGNOFF_CORNER is not set; the bench runs under signoff}}

test precharge-4.6 {the bench fails with no Liberty file for the corner} -body {
    precharge_bench {SIGNOFF_CORNER ss} jidra__tt_025C_1v80
} -result {1 {precharge_fall.tcl: 0 Liberty files for corner ss in lib/, where one is needed}}

# ----------------------------------------------------------------------------
# A whole run
# ----------------------------------------------------------------------------

test precharge-5.1 {at tt on the extracted cell the bench prints every figure once, and delay_off follows from the delays printed} -body {
    set netlist [file join $::root build extracted dr_and2_1.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist; run make first"
    }
    set dir [scratch_project]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    tcltest::makeFile ".lib $models tt\n.temp 25\n" header.sp $dir
    lassign [precharge_bench [list SIGNOFF_CORNER tt SIGNOFF_NETLIST $netlist \
        SIGNOFF_HEADER [file join $dir header.sp]] jidra__tt_025C_1v80] code output
    if {$code} {
        error $output
    }
    set lines [split $output \n]
    set names {}
    foreach line $lines {
        lappend names [lindex $line 0]
    }
    set delay_off 0.0
    foreach output {y y_n} {
        set delay_off [expr {max($delay_off, [jidra::precharge_fall::off \
            [figure $lines table_fall_ps_$output] [figure $lines fall_ps_$output]])}]
    }
    list [lsort $names] [expr {abs($delay_off - [figure $lines delay_off]) < 0.01}]
} -result {{delay_off fall_ps_y fall_ps_y_n table_fall_ps_y table_fall_ps_y_n table_transition_ps_y table_transition_ps_y_n transition_off transition_ps_y transition_ps_y_n} 1}

forget_scratch
cleanupTests
