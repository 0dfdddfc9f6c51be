# ----------------------------------------------------------------------------
# char.test    characteriser, ngspice runner and Liberty writer
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root char char.tcl]
source [file join $::root char liberty.tcl]
source [file join $::root char libread.tcl]
source [file join $::root bench setup_fall.tcl]

set cells [jidra::verilog::load [file join $::root cells table.tcl]]
set and2  [jidra::char::describe dr_and2_1 [dict get $cells dr_and2_1]]
set enc   [jidra::char::describe dr_enc_1 [dict get $cells dr_enc_1]]

proc char_case {name} {
    return [file join $::cases char $name]
}

# the error of a script, with the case folder taken off any path in it
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [string map [list [file join $::cases char]/ ""] $message]
}

# run_in without the line Tcl adds when a tool exits non-zero
proc run_tool {dir args} {
    lassign [run_in $dir {*}$args] code output
    list $code [regsub {\n?child process exited abnormally$} $output ""]
}

proc fixed {value} {
    format %.6f $value
}

# ----------------------------------------------------------------------------
# Cell description
# ----------------------------------------------------------------------------

test char-1.1 {a precharged cell keeps its input pairs, not its output pair} -body {
    list [dict get $and2 kind] [dict get $and2 pairs] [dict get $and2 single]
} -result {precharged {{A A_N} {B B_N}} {}}

test char-1.2 {a sampler has one single-rail input and its state} -body {
    list [dict get $enc kind] [dict get $enc pairs] [dict get $enc single] [dict get $enc state]
} -result {sampler {} A {IQ IQN}}

test char-1.3 {bit i of a vector picks the true rail of pair i} -body {
    set pairs [dict get $and2 pairs]
    list [jidra::char::rails $pairs 0] [jidra::char::rails $pairs 1] \
         [jidra::char::rails $pairs 2] [jidra::char::rails $pairs 3]
} -result {{A_N B_N} {A B_N} {A_N B} {A B}}

test char-1.4 {a rail function is evaluated on the pins high} -body {
    set text {CLK & (A & B_N | A_N & (B | B_N))}
    list [jidra::char::value $text {CLK A B_N}] [jidra::char::value $text {CLK A B}] \
         [jidra::char::value $text {A B_N}] [jidra::char::value {!A & CLK} {CLK}]
} -result {1 0 0 1}

test char-1.5 {exactly one output of dr_and2_1 rises for each vector} -body {
    set outputs {}
    foreach v {0 1 2 3} {
        lappend outputs [jidra::char::rising $and2 [jidra::char::rails [dict get $and2 pairs] $v]]
    }
    set outputs
} -result {Y_N Y_N Y_N Y}

# a cell of the rails case table, described
proc rails_case {cell} {
    set table [jidra::verilog::load [char_case rails.tcl]]
    jidra::char::describe $cell [dict get $table $cell]
}

test char-1.6 {two rails true for one vector fails} -body {
    set description [rails_case t_both_1]
    failure {jidra::char::rising $description {A B}}
} -result {t_both_1: with CLK and {A B} high, the rail functions give 2 rising outputs ({Y Y_N}) where exactly one must rise}

test char-1.7 {no rail true for a vector fails} -body {
    set description [rails_case t_none_1]
    failure {jidra::char::rising $description {A B_N}}
} -result {t_none_1: with CLK and {A B_N} high, the rail functions give 0 rising outputs ({}) where exactly one must rise}

test char-1.8 {the delay cycles of a table with overlapping rails are refused} -body {
    set description [rails_case t_both_1]
    catch {jidra::char::delay_cycles $description 0.12 6.0}
} -result 1

# ----------------------------------------------------------------------------
# Schedules
# ----------------------------------------------------------------------------

# every delay cycle of a cell at every slew, laid end to end as in a run,
# and with 'together' the cycles whose rails fall with CLK after them
proc schedule {description settle {together 0}} {
    set sequence [lrange [jidra::char::delay_cycles $description [lindex $jidra::char::slews 0] $settle] 0 0]
    foreach slew $jidra::char::slews {
        lappend sequence {*}[jidra::char::delay_cycles $description $slew $settle]
    }
    if {$together} {
        foreach slew $jidra::char::slews {
            lappend sequence {*}[jidra::char::together_cycles $description $slew $settle]
        }
    }
    lassign [jidra::char::place $sequence 0.5] placed end
    return $placed
}

# pins whose PWL times ever fail to increase
proc backward {waves} {
    set pins {}
    dict for {pin points} $waves {
        set previous -1.0
        foreach {t v} [string map {n {}} $points] {
            if {$t <= $previous} {
                lappend pins $pin
                break
            }
            set previous $t
        }
    }
    return $pins
}

test char-2.1 {dr_and2_1 has four CLK cycles and four with each pair last} -body {
    set kinds {}
    foreach cycle [jidra::char::delay_cycles $and2 0.12 6.0] {
        lappend kinds [dict get $cycle kind]/[lindex [dict get $cycle trigger] 0]/[dict get $cycle output]
    }
    set kinds
} -result {clk//Y_N clk//Y_N clk//Y_N clk//Y last/A_N/Y_N last/A/Y_N last/A_N/Y_N last/A/Y last/B_N/Y_N last/B_N/Y_N last/B/Y_N last/B/Y}

test char-2.2 {the delay schedule of every cell of the table is legal at every corner} -body {
    set result {}
    foreach description [list $and2 $enc] {
        dict for {corner settle} $jidra::char::settle {
            set waves [jidra::char::waveforms [dict get $description inputs] \
                [schedule $description $settle] 1.8]
            lappend result [lsort [dict keys $waves]] [backward $waves]
        }
    }
    set result
} -result {{A A_N B B_N CLK} {} {A A_N B B_N CLK} {} {A A_N B B_N CLK} {} {A CLK} {} {A CLK} {} {A CLK} {}}

test char-2.3 {no two inputs move together in a delay cycle} -body {
    set overlaps 0
    foreach cycle [concat [schedule $and2 6.0] [schedule $enc 6.0]] {
        set edges [concat [dict get $cycle rises] [dict get $cycle falls]]
        lappend edges [list CLK [dict get $cycle t0] [dict get $cycle clock_ramp]]
        lappend edges [list CLK [dict get $cycle tf] [dict get $cycle clock_ramp]]
        set end -1.0
        foreach edge [lsort -real -index 1 $edges] {
            lassign $edge pin s r
            if {$s < $end} {
                incr overlaps
            }
            set end [expr {max($end, $s + $r)}]
        }
    }
    set overlaps
} -result 0

test char-2.8 {dr_and2_1 has a cycle for every vector whose rails fall with CLK} -body {
    set kinds {}
    foreach cycle [jidra::char::together_cycles $and2 0.12 6.0] {
        lappend kinds [dict get $cycle kind]/[dict get $cycle high]/[dict get $cycle output]
    }
    set kinds
} -result {{together/A_N B_N/Y_N} {together/A B_N/Y_N} {together/A_N B/Y_N} {together/A B/Y}}

test char-2.9 {in them every rail set before CLK falls with CLK, on CLK's ramp} -body {
    set result {}
    foreach cycle [jidra::char::together_cycles $and2 0.43 6.0] {
        set clock [list [dict get $cycle tf] [dict get $cycle clock_ramp]]
        set rises {}
        foreach edge [dict get $cycle rises] {
            lappend rises [lindex $edge 0]
        }
        foreach edge [dict get $cycle falls] {
            lassign $edge pin s r
            lappend result [expr {$pin in $rises && [list $s $r] eq $clock && $s < [dict get $cycle quiet]}]
        }
        lappend result [llength [dict get $cycle falls]]
    }
    set result
} -result {1 1 2 1 1 2 1 1 2 1 1 2}

test char-2.10 {a sampler has no cycle whose rails fall with CLK} -body {
    llength [jidra::char::together_cycles $enc 0.12 6.0]
} -result 0

test char-2.11 {the schedule with those cycles after the others is legal at every corner} -body {
    set result {}
    dict for {corner settle} $jidra::char::settle {
        set waves [jidra::char::waveforms [dict get $and2 inputs] [schedule $and2 $settle 1] 1.8]
        lappend result [backward $waves]
    }
    set result
} -result {{} {} {}}

# a cycle of the edges given, CLK high from 0 to 5 ns
proc drawn {rises falls} {
    dict create t0 0.0 tf 5.0 quiet 6.0 clock_ramp 0.1 trigger {} \
        rises $rises falls $falls
}

test char-2.4 {a pin that rises while high fails} -body {
    failure {jidra::char::waveforms {A CLK} [list [drawn {{A 1.0 0.2} {A 2.0 0.2}} {}]] 1.8}
} -result {A rises while high at 2.0 ns}

test char-2.5 {a pin that moves before its edge before has ended fails} -body {
    failure {jidra::char::waveforms {A CLK} [list [drawn {{A 1.0 0.5}} {{A 1.3 0.2}}]] 1.8}
} -result {A moves at 1.3 ns before its edge before has ended at 1.5 ns}

test char-2.6 {two placed cycles whose edges overlap fail} -body {
    set first  [drawn {{A 1.0 0.5}} {{A 3.0 0.5}}]
    set second [drawn {{A 0.125 0.5}} {{A 1.0 0.5}}]
    dict set first length 3.25
    dict set second length 2.0
    lassign [jidra::char::place [list $first $second] 0.0] placed end
    failure {jidra::char::waveforms {A CLK} $placed 1.8}
} -result {A moves at 3.375 ns before its edge before has ended at 3.5 ns}

test char-2.7 {a well-formed pair of edges gives a ramp of the given time} -body {
    dict get [jidra::char::waveforms {A CLK} [list [drawn {{A 1.0 0.2}} {{A 2.0 0.2}}]] 1.8] A
} -result {0 0 1n 0.0 1.2n 1.8 2n 1.8 2.2n 0.0}

# ----------------------------------------------------------------------------
# Figures of a cycle
# ----------------------------------------------------------------------------

# Reads a cycle of dr_and2_1 at 0.12 ns (a 0.2 ns ramp) as if measured.
# The rising output crosses 20, 50, 80 and 90% at 0.25, 0.30, 0.35 and
# 0.40 ns after the trigger's 50% point and falls through 80, 50 and 20%
# at 0.20, 0.24 and 0.30 ns after CLK's; the supply gives 0.2 pC in the
# evaluation and 0.05 pC in the precharge.  Options top and other set the
# peak of the rising output and of the other rail, and 'cycles together'
# reads the cycles whose rails fall with CLK.
proc reading {index args} {
    set options [dict merge {top 1.8 other 0.0 cycles delay} $args]
    set cycles [jidra::char::[dict get $options cycles]_cycles $::and2 0.12 6.0]
    lassign [jidra::char::place $cycles 0.5] placed
    set cycle [lindex $placed $index]
    set probes {}
    set marks [jidra::char::cycle_probes probes $cycle $::and2 1.8]
    set values [dict create]
    foreach probe $probes {
        dict set values [lindex $probe 0] 0.0
    }

    # trigger and precharge midpoints
    if {[dict get $cycle kind] in {clk together}} {
        set mid [expr {[dict get $cycle t0] + 0.1}]
    } else {
        set mid [expr {[lindex [dict get $cycle trigger] 1] + 0.1}]
    }
    set fall_mid [expr {[dict get $cycle tf] + 0.1}]

    foreach {level after} {0.2 0.25 0.5 0.30 0.8 0.35 0.9 0.40} {
        dict set values [dict get $marks rise$level] [expr {($mid + $after) * 1e-9}]
    }
    foreach {level after} {0.8 0.20 0.5 0.24 0.2 0.30} {
        dict set values [dict get $marks fall$level] [expr {($fall_mid + $after) * 1e-9}]
    }
    dict set values [dict get $marks top] [dict get $options top]
    foreach name [dict get $marks others] {
        dict set values $name [dict get $options other]
    }
    dict set values [dict get $marks q_t0]    1.0e-13
    dict set values [dict get $marks q_tf]    3.0e-13
    dict set values [dict get $marks q_quiet] 3.5e-13
    return [list $cycle $marks $values]
}

proc figures {index args} {
    lassign [reading $index {*}$args] cycle marks values
    jidra::char::cycle_figures $cycle $marks $values 1.8 0.0021
}

# cycle 5 has A last with B_N set, so Y_N rises; cycle 3 is CLK's with A and B
test char-3.1 {delays run from the 50% point of the last rail's ramp} -body {
    set result [figures 5]
    list [dict get $result output] [dict get $result related] [dict get $result kind] [dict get $result high] \
        [fixed [dict get $result rise_delay]] [fixed [dict get $result rise_full]] \
        [fixed [dict get $result fall_delay]]
} -result {Y_N A last {A B_N} 0.300000 0.400000 0.240000}

test char-3.2 {delays of a CLK cycle run from the 50% point of CLK's ramp} -body {
    set result [figures 3]
    list [dict get $result output] [dict get $result related] [fixed [dict get $result rise_delay]] \
        [fixed [dict get $result fall_delay]]
} -result {Y CLK 0.300000 0.240000}

test char-3.3 {transitions run from 20% to 80%} -body {
    set result [figures 5]
    list [fixed [dict get $result rise_transition]] [fixed [dict get $result fall_transition]]
} -result {0.100000 0.100000}

test char-3.4 {the load's C*VDD^2 is taken off the evaluation, not the precharge} -body {
    set result [figures 3]
    list [fixed [dict get $result rise_energy]] [fixed [dict get $result fall_energy]]
} -result {0.353196 0.090000}

test char-3.5 {an output peaking just under 0.9 VDD fails} -body {
    failure {figures 5 top [expr {0.9 * 1.8 - 1e-6}]}
} -match glob -result {Y_N peaks at 1.61999* V in the cycle at * ns}

test char-3.6 {an output peaking just over 0.9 VDD passes} -body {
    catch {figures 5 top [expr {0.9 * 1.8 + 1e-6}]}
} -result 0

test char-3.7 {the other rail just over 0.1 VDD fails} -body {
    failure {figures 5 other [expr {0.1 * 1.8 + 1e-6}]}
} -match glob -result {a rail other than Y_N reaches 0.18000* V in the cycle at * ns}

test char-3.8 {the other rail just under 0.1 VDD passes} -body {
    catch {figures 5 other [expr {0.1 * 1.8 - 1e-6}]}
} -result 0

# cycle 3 of the precharge cycles has A and B set before CLK, so Y rises
test char-3.9 {delays of a cycle whose rails fall with CLK run from CLK's 50% points} -body {
    set result [figures 3 cycles together]
    list [dict get $result output] [dict get $result related] [dict get $result kind] \
        [fixed [dict get $result rise_delay]] [fixed [dict get $result fall_delay]]
} -result {Y CLK together 0.300000 0.240000}

test char-3.10 {a cycle whose rails fall with CLK gives the charge of those falls alone} -body {
    set result {}
    foreach entry [dict get [figures 3 cycles together] pins] {
        lappend result [dict get $entry pin]/[dict get $entry dir]
    }
    set result
} -result {A/fall B/fall}

# ----------------------------------------------------------------------------
# Worst side states
# ----------------------------------------------------------------------------

proc measured {output related kind high rise transition full fall fall_transition} {
    dict create output $output related $related kind $kind high $high \
        rise_delay $rise rise_transition $transition rise_full $full \
        fall_delay $fall fall_transition $fall_transition
}

# A_N last to Y_N, with B_N and with B; the second is slower to 50% but
# faster from 20% to 80%
set side_bn [measured Y_N A_N last {A_N B_N} 0.40 0.12 0.50 0.20 0.05]
set side_b  [measured Y_N A_N last {A_N B}   0.45 0.08 0.62 0.22 0.06]

proc arc {list key} {
    set arc [dict get [jidra::char::slowest $list] $key]
    list [dict get $arc delay] [dict get $arc transition] [dict get $arc high]
}

test char-4.1 {the slower side state gives the delay and its own transition} -body {
    arc [list $side_bn $side_b] {Y_N A_N rise}
} -result {0.45 0.08 {A_N B}}

test char-4.2 {the slower side state wins in the other order too} -body {
    arc [list $side_b $side_bn] {Y_N A_N rise}
} -result {0.45 0.08 {A_N B}}

test char-4.3 {a precharge after a data-last cycle counts under CLK} -body {
    set clock [measured Y_N CLK clk {A_N B_N} 0.30 0.10 0.40 0.20 0.05]
    set late  [measured Y_N A_N last {A_N B} 0.45 0.08 0.62 0.31 0.07]
    set arcs [jidra::char::slowest [list $clock $late]]
    list [lsort [dict keys $arcs]] [arc [list $clock $late] {Y_N CLK fall}] \
        [arc [list $late $clock] {Y_N CLK fall}]
} -result {{{Y_N A_N rise} {Y_N CLK fall} {Y_N CLK rise}} {0.31 0.07 {A_N B}} {0.31 0.07 {A_N B}}}

test char-4.4 {the CLK precharge keeps its own figures when it is the slower} -body {
    set clock [measured Y_N CLK clk {A_N B_N} 0.30 0.10 0.40 0.35 0.09]
    set late  [measured Y_N A_N last {A_N B} 0.45 0.08 0.62 0.31 0.07]
    list [arc [list $clock $late] {Y_N CLK fall}] [arc [list $late $clock] {Y_N CLK fall}]
} -result {{0.35 0.09 {A_N B_N}} {0.35 0.09 {A_N B_N}}}

test char-4.8 {a precharge with the rails falling with CLK wins when it is the slower, in either order} -body {
    set clock    [measured Y_N CLK clk {A_N B_N} 0.30 0.10 0.40 0.27 0.07]
    set together [measured Y_N CLK together {A B_N} 0.30 0.10 0.40 0.36 0.08]
    list [arc [list $clock $together] {Y_N CLK fall}] [arc [list $together $clock] {Y_N CLK fall}]
} -result {{0.36 0.08 {A B_N}} {0.36 0.08 {A B_N}}}

test char-4.9 {a cycle whose rails fall with CLK does not set the evaluate arc} -body {
    set clock    [measured Y_N CLK clk {A_N B_N} 0.30 0.10 0.40 0.27 0.07]
    set together [measured Y_N CLK together {A B_N} 0.33 0.11 0.43 0.36 0.08]
    list [arc [list $clock $together] {Y_N CLK rise}] [arc [list $together $clock] {Y_N CLK rise}]
} -result {{0.30 0.10 {A_N B_N}} {0.30 0.10 {A_N B_N}}}

# a finished setup search of PIN in side state HIGH, least working offset HI
proc search {pin high output hi} {
    dict create pin $pin high $high output $output hi $hi kind setup_falling \
        clock_slew 0.12 data_slew 0.12
}

test char-4.5 {the side state that needs most setup is kept for each pin, in either order} -body {
    set b  [search A_N {A_N B} Y_N 0.40]
    set bn [search A_N {A_N B_N} Y_N 0.43]
    list [jidra::char::slowest_sides [list $b $bn]] [jidra::char::slowest_sides [list $bn $b]]
} -result {{A_N {{A_N B_N} Y_N}} {A_N {{A_N B_N} Y_N}}}

test char-4.6 {each pin keeps its own side state} -body {
    set a  [search A {A B} Y 0.30]
    set an [search A {A B_N} Y_N 0.29]
    set b  [search B {A B} Y 0.20]
    set bn [search B {A_N B} Y_N 0.25]
    jidra::char::slowest_sides [list $a $b $an $bn]
} -result {A {{A B} Y} B {{A_N B} Y_N}}

test char-4.7 {the same search is known by pin, kind, slews and side state alone} -body {
    set one [search A {A B} Y 0.30]
    set two [dict replace $one hi 0.50 output Y_N]
    set three [dict replace $one data_slew 1.5]
    list [jidra::char::same_search $one $two] [jidra::char::same_search $one $three]
} -result {1 0}

# ----------------------------------------------------------------------------
# Constraint trials and leakage
# ----------------------------------------------------------------------------

set vdd 1.8

test char-5.1 {a trial whose output is just under 0.9 VDD fails} -body {
    jidra::char::works [expr {0.9 * $vdd - 1e-6}] {0.0} {} $vdd
} -result 0

test char-5.2 {a trial whose output is just over 0.9 VDD works} -body {
    jidra::char::works [expr {0.9 * $vdd + 1e-6}] {0.0} {} $vdd
} -result 1

test char-5.3 {a trial whose other rail is just over 0.1 VDD fails} -body {
    jidra::char::works $vdd [list 0.0 [expr {0.1 * $vdd + 1e-6}]] {} $vdd
} -result 0

test char-5.4 {a trial whose other rail is just under 0.1 VDD works} -body {
    jidra::char::works $vdd [list [expr {0.1 * $vdd - 1e-6}]] {} $vdd
} -result 1

test char-5.5 {a sampler trial just under half level at the deadline fails} -body {
    jidra::char::works $vdd {0.0} [expr {0.5 * $vdd - 1e-6}] $vdd
} -result 0

test char-5.6 {a sampler trial just over half level at the deadline works} -body {
    jidra::char::works $vdd {0.0} [expr {0.5 * $vdd + 1e-6}] $vdd
} -result 1

test char-5.7 {a leakage that still moves just over 5% fails} -body {
    failure {jidra::char::settled CLK&A 1.0501e-9 1.0e-9}
} -result {leakage of CLK&A still moves at the end of the hold: 1.05e-09 A, then 1e-09 A}

test char-5.8 {a leakage that moves just under 5% is settled} -body {
    jidra::char::settled CLK&A 1.0499e-9 1.0e-9
} -result {}

test char-5.9 {a leakage falling just over 5% fails too} -body {
    catch {jidra::char::settled CLK&A 0.9499e-9 1.0e-9}
} -result 1

test char-5.10 {a leakage falling just under 5% is settled} -body {
    catch {jidra::char::settled CLK&A 0.9501e-9 1.0e-9}
} -result 0

test char-5.11 {leakage states of dr_and2_1: precharge, then every vector} -body {
    set result {}
    foreach high [jidra::char::leakage_states $and2] {
        lappend result [jidra::char::when [dict get $and2 inputs] $high]
    }
    set result
} -result {!A&!A_N&!B&!B_N&!CLK !A&A_N&!B&B_N&CLK A&!A_N&!B&B_N&CLK !A&A_N&B&!B_N&CLK A&!A_N&B&!B_N&CLK}

test char-5.12 {leakage states of dr_enc_1: A either way, CLK either way} -body {
    set result {}
    foreach high [jidra::char::leakage_states $enc] {
        lappend result [jidra::char::when [dict get $enc inputs] $high]
    }
    set result
} -result {!A&!CLK A&!CLK !A&CLK A&CLK}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# finished searches of one constraint at every pair of slews; the value is
# 100 * CLK slew + data slew, so that rows and columns can be told apart
proc searched {pin kind edge} {
    set done {}
    foreach clock_slew $jidra::char::constraint_slews {
        foreach data_slew $jidra::char::constraint_slews {
            lappend done [dict create pin $pin kind $kind edge $edge \
                clock_slew $clock_slew data_slew $data_slew \
                hi [expr {100 * $clock_slew + $data_slew}]]
        }
    }
    return $done
}

test char-6.1 {constraint tables take rows by CLK slew and columns by data slew} -body {
    set tables [jidra::char::constraint_tables [concat [searched A setup_rising rise] [searched A setup_rising fall]]]
    set result {}
    foreach table $tables {
        lappend result [dict get $table edge] [lindex [dict get $table values] 0] [lindex [dict get $table values] end end]
    }
    set result
} -result {rise {1.01 1.12 2.5} 151.5 fall {1.01 1.12 2.5} 151.5}

test char-6.2 {a constraint table with a grid point missing fails} -body {
    set done [lreplace [searched A setup_falling rise] 5 5]
    failure {jidra::char::constraint_tables $done}
} -result {constraint A setup_falling rise has no value at 0.12/1.5 ns}

test char-6.3 {figures for fewer loads than the grid fail} -body {
    failure {jidra::char::reduce $and2 {{} {} {} {}}}
} -result {figures for 4 loads where the grid has 5}

test char-6.4 {a slew with no measured cycle fails} -body {
    failure {jidra::char::reduce $and2 {{} {} {} {} {}}}
} -result {no cycle measured at slew 0.01 ns and load 0.0005 pF}

# Figures of a cycle from CLK at every point of the grid, with the charge
# and energy of its edges: a CLK cycle gives 1 fC and 0.01 pJ on every
# edge of every rail, a cycle whose rails fall with CLK 2 fC and 0.09 pJ
# on each fall of the rails it set.
proc synthetic {kind output high fall} {
    set figures [measured $output CLK $kind $high 0.30 0.10 0.40 $fall 0.07]
    dict set figures rise_energy 0.02
    dict set figures fall_energy 0.01
    set pins {}
    if {$kind eq "clk"} {
        foreach pin {A A_N B B_N CLK} {
            foreach dir {rise fall} sign {1 -1} {
                set entry [list pin $pin dir $dir trigger [expr {$pin eq "CLK"}] charge [expr {$sign * 1e-15}]]
                if {$pin ne "CLK"} {
                    lappend entry energy 0.01
                }
                lappend pins $entry
            }
        }
    } else {
        foreach pin $high {
            lappend pins [list pin $pin dir fall trigger 0 charge -2e-15 energy 0.09]
        }
    }
    dict set figures pins $pins
    return $figures
}

proc synthetic_grid {} {
    set per_load {}
    foreach load $jidra::char::loads {
        set by_slew [dict create]
        for {set si 0} {$si < [llength $jidra::char::slews]} {incr si} {
            dict set by_slew $si [list \
                [synthetic clk Y {A B} 0.27] [synthetic clk Y_N {A_N B_N} 0.28] \
                [synthetic together Y {A B} 0.36] [synthetic together Y_N {A_N B} 0.25]]
        }
        lappend per_load $by_slew
    }
    return $per_load
}

test char-6.7 {a rail's fall capacitance averages over the cycles whose rails fall with CLK, its rise and CLK's do not} -body {
    set pins [dict get [jidra::char::reduce $and2 [synthetic_grid]] pins]
    set result {}
    foreach pin {A A_N B B_N CLK} {
        lappend result $pin [format %.4g [dict get $pins $pin fall_charge]] [format %.4g [dict get $pins $pin rise_charge]]
    }
    set result
} -result {A -1.333e-15 1e-15 A_N -1.333e-15 1e-15 B -1.5e-15 1e-15 B_N -1e-15 1e-15 CLK -1e-15 1e-15}

test char-6.8 {the input energy and the power tables take the CLK cycles alone} -body {
    set result [jidra::char::reduce $and2 [synthetic_grid]]
    list [lsort -unique [dict get $result pins B fall_energy]] \
         [lsort -unique [concat {*}[dict get $result power Y fall]]]
} -result {0.01 0.01}

test char-6.9 {the precharge arc takes the slower cycle, its evaluate arc the CLK cycle} -body {
    set result {}
    foreach arc [dict get [jidra::char::reduce $and2 [synthetic_grid]] arcs] {
        lappend result [dict get $arc output]/[dict get $arc edge] \
            [lsort -unique [concat {*}[dict get $arc delay]]] [dict get $arc states]
    }
    set result
} -result {Y/rise 0.30 {{A B}} Y/fall 0.36 {{A B}} Y_N/rise 0.30 {{A_N B_N}} Y_N/fall 0.28 {{A_N B_N}}}

test char-6.5 {the area comes from the named macro, not one whose name it begins} -body {
    list [fixed [jidra::char::lef_area [char_case area.lef] t_and2]] \
         [fixed [jidra::char::lef_area [char_case area.lef] t_and2_1]]
} -result {12.512000 28.777600}

test char-6.6 {a LEF without the macro, or a macro without SIZE, fails} -body {
    list [failure {jidra::char::lef_area [char_case area.lef] t_or2_1}] \
         [failure {jidra::char::lef_area [char_case area.lef] t_nosize_1}] \
         [failure {jidra::char::lef_area [char_case none.lef] t_and2_1}]
} -result {{t_or2_1: area.lef has no MACRO t_or2_1} {t_nosize_1: MACRO t_nosize_1 in area.lef has no SIZE} {t_and2_1: no LEF none.lef}}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test char-7.1 {ports joined from a continuation line, in the netlist's order} -body {
    jidra::sim::subckt_ports [char_case and2.spice] dr_and2_1
} -result {A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N}

test char-7.2 {the deck ties supplies and bulks and loads every output} -body {
    set deck [split [jidra::char::deck $and2 [char_case and2.spice] ss] \n]
    list [lsearch -inline -glob $deck xcell*] [lsearch -inline -glob $deck vpwr*] \
        [lsearch -inline -glob $deck .temp*] [lsearch -all -inline -glob $deck cl_*] \
        [string match "* ss" [lsearch -inline -glob $deck .lib*]] \
        [lsearch -inline -glob $deck .include*]
} -result [list {xcell a a_n b b_n clk 0 0 vpwr vpwr y y_n dr_and2_1} {vpwr vpwr 0 1.60} {.temp 100} \
    {{cl_y y 0 1f} {cl_y_n y_n 0 1f}} 1 ".include [char_case and2.spice]"]

test char-7.3 {a missing netlist fails} -body {
    failure {jidra::char::deck $and2 [char_case none.spice] tt}
} -result {dr_and2_1: no netlist none.spice}

test char-7.4 {a netlist without a .subckt of the cell fails} -body {
    failure {jidra::char::deck $and2 [char_case other.spice] tt}
} -result {dr_and2_1: other.spice has no .subckt dr_and2_1}

test char-7.5 {a netlist port that is no pin of the table fails} -body {
    failure {jidra::char::deck $and2 [char_case extra.spice] tt}
} -result {dr_and2_1: port SEL of extra.spice is no pin of the cell table}

test char-7.6 {a pin of the table that is no netlist port fails} -body {
    failure {jidra::char::deck $and2 [char_case short.spice] tt}
} -result {dr_and2_1: pin B_N of the cell table is no port of short.spice}

test char-7.7 {a corner outside the kit's three fails} -body {
    failure {jidra::char::deck $and2 [char_case and2.spice] nokit}
} -result {unknown corner 'nokit' (known: tt ss ff)}

# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

test char-8.1 {values are read past the prompt, with trailing fields} -body {
    jidra::sim::values {
        {ngspice 10002 -> meas tran m0 when v(out)=0.5 rise=1}
        {m0                  =  1.698109e-09}
        {m2                  =  1.000000e+00 at=  2.000000e-08}
        {ngspice 10010 -> print leak}
        {leak = 1.0000000000e+00}
    } {m0 m2 leak}
} -result {m0 1.698109e-9 m2 1.0 leak 1.0}

test char-8.2 {a missing name fails} -body {
    failure {jidra::sim::values {{m0 = 1.0e-09}} {m0 m1}}
} -result {ngspice printed no value for 'm1'}

test char-8.3 {a name printed twice fails} -body {
    failure {jidra::sim::values {{m0 = 1.0e-09} {M0 = 2.0e-09}} {m0}}
} -result {ngspice printed 'm0' twice}

test char-8.4 {a failed measurement fails} -body {
    failure {jidra::sim::values {{m0 = failed}} {m0}}
} -result {ngspice printed 'failed' for 'm0', which is not a finite number}

test char-8.5 {nan fails} -body {
    list [failure {jidra::sim::values {{m0 = nan}} {m0}}] \
         [failure {jidra::sim::values {{m0 = -nan}} {m0}}]
} -result {{ngspice printed 'nan' for 'm0', which is not a finite number} {ngspice printed '-nan' for 'm0', which is not a finite number}}

test char-8.6 {error lines are faults} -body {
    list [jidra::sim::fault {Error: measure  m1  when(WHEN) : out of interval}] \
         [jidra::sim::fault {doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-23: trouble with node "y"}] \
         [jidra::sim::fault { meas tran m1 when v(out)=5 rise=1 failed!}] \
         [jidra::sim::fault {Warning: singular matrix:  check node y}]
} -result {1 1 1 1}

test char-8.7 {ordinary lines are not faults} -body {
    list [jidra::sim::fault {Using SPARSE 1.3 as Direct Linear Solver}] \
         [jidra::sim::fault {No. of Data Rows : 2014}] \
         [jidra::sim::fault {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}] \
         [jidra::sim::fault {m0                  =  1.698109e-09}]
} -result {0 0 0 0}

# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

proc rc_deck {} {
    tcltest::viewFile [char_case rc.sp]
}

# a fresh run folder; NAME may hold spaces
proc run_folder {{name run}} {
    file join [scratch_project] $name
}

test char-9.1 {one session runs a transient and reads a measurement} -body {
    set session [jidra::sim::open_session [run_folder] [rc_deck]]
    jidra::sim::send session "tran 10p 20n"
    set values [jidra::sim::measure session "meas tran m0 when v(out)=0.5 rise=1" m0]
    jidra::sim::close_session session
    expr {abs([dict get $values m0] - 1.698e-9) < 0.01e-9}
} -result 1

test char-9.2 {later commands see the results of earlier ones} -body {
    set session [jidra::sim::open_session [run_folder] [rc_deck]]
    jidra::sim::send session "tran 10p 20n\nlet q = -integ(i(vin))"
    set values [jidra::sim::measure session "meas tran m0 find q at=20n" m0]
    jidra::sim::close_session session
    expr {abs([dict get $values m0] - 1e-12) < 0.01e-12}
} -result 1

test char-9.3 {a measurement ngspice cannot make fails the session} -body {
    set session [jidra::sim::open_session [run_folder] [rc_deck]]
    jidra::sim::send session "tran 10p 20n"
    set message [failure {jidra::sim::measure session "meas tran m1 when v(out)=5 rise=1" m1}]
    jidra::sim::abandon session
    regsub {^ngspice in \S+: } $message ""
} -result {Error: measure  m1  when(WHEN) : out of interval}

test char-9.4 {a command ngspice does not know fails the session} -body {
    set session [jidra::sim::open_session [run_folder] [rc_deck]]
    set code [catch {jidra::sim::send session "tarn 10p 20n"}]
    jidra::sim::abandon session
    set code
} -result 1

test char-9.5 {a session runs in a folder whose name holds a space} -body {
    set code [catch {
        set session [jidra::sim::open_session [run_folder "run one"] [rc_deck]]
        jidra::sim::send session "tran 10p 20n"
        jidra::sim::close_session session
    } message]
    if {$code} {
        catch {jidra::sim::abandon session}
    }
    list $code $message
} -result {0 {}}

test char-9.6 {everything ngspice prints is kept in the run folder} -body {
    set folder [run_folder]
    set session [jidra::sim::open_session $folder [rc_deck]]
    jidra::sim::send session "tran 10p 20n"
    jidra::sim::close_session session
    list [lsort [glob -tails -directory $folder *]] \
        [regexp {No. of Data Rows} [tcltest::viewFile [file join $folder ngspice.out]]]
} -result {{deck.sp ngspice.out} 1}

# ----------------------------------------------------------------------------
# Characterisation runs
# ----------------------------------------------------------------------------

# runs char/char.tcl on a netlist in a scratch project; returns {exit-code
# output dir}
proc characterise {netlist lef cell} {
    set dir [scratch_project char/char.tcl char/verilog.tcl sim/ngspice.tcl cells/table.tcl]
    foreach path [list $netlist $lef] {
        if {[file exists $path]} {
            file copy $path [file join $dir [file tail $path]]
        }
    }
    lassign [run_tool $dir tclsh char/char.tcl cells/table.tcl [file tail $netlist] \
        [file tail $lef] $cell tt run out/$cell.tcl] code output
    return [list $code $output $dir]
}

proc results {dir} {
    lsort [glob -nocomplain -tails -directory [file join $dir out] *]
}

set and2_lef [file join $::root cells dr_and2_1 dr_and2_1.lef]

test char-10.1 {a missing netlist fails and writes no result} -body {
    lassign [characterise [char_case none.spice] $and2_lef dr_and2_1] code output dir
    list $code $output [results $dir]
} -result {1 {char.tcl: dr_and2_1: no netlist none.spice} {}}

test char-10.2 {a cell whose outputs never rise fails and writes no result} -body {
    lassign [characterise [char_case dead.spice] $and2_lef dr_and2_1] code output dir
    list $code [string match "char.tcl: ngspice in run: *" $output] [results $dir]
} -result {1 1 {}}

test char-10.3 {a wrong number of arguments fails} -body {
    set dir [scratch_project char/char.tcl char/verilog.tcl sim/ngspice.tcl]
    run_tool $dir tclsh char/char.tcl cells/table.tcl
} -result {1 {char.tcl: usage: tclsh char/char.tcl TABLE NETLIST LEF CELL CORNER RUNDIR OUT}}

# delays along each row grow with the load
proc growing {rows} {
    foreach row $rows {
        foreach a [lrange $row 0 end-1] b [lrange $row 1 end] {
            if {!($a > 0 && $b > $a)} {
                return 0
            }
        }
    }
    return 1
}

# reads the extracted netlist and LEF that make builds, and fails when
# either is not there
test char-10.4 {dr_enc_1 at tt is characterised end to end} -body {
    set netlist [file join $::root build extracted dr_enc_1.spice]
    set lef     [file join $::root build lef dr_enc_1.lef]
    foreach path [list $netlist $lef] {
        if {![file exists $path]} {
            error "$path is missing; run make"
        }
    }
    lassign [characterise $netlist $lef dr_enc_1] code output dir
    set path [file join $dir out dr_enc_1.tcl]
    set result [jidra::liberty::load $path]
    set arcs {}
    set growing 1
    foreach arc [dict get $result arcs] {
        lappend arcs [list [dict get $arc output] [dict get $arc related] [dict get $arc edge]]
        set growing [expr {$growing && [growing [dict get $arc delay]]}]
    }
    set constraints {}
    foreach table [dict get $result constraints] {
        lappend constraints [list [dict get $table kind] [dict get $table edge] \
            [llength [dict get $table values]] [llength [lindex [dict get $table values] 0]]]
    }
    set leaking 0
    foreach state [dict get $result leakage] {
        incr leaking [expr {[lindex $state 1] > 0}]
    }
    list $code [results $dir] \
        [string match "# Generated by char/char.tcl: dr_enc_1 at tt*" [lindex [split [tcltest::viewFile $path] \n] 0]] \
        [lsort $arcs] $growing [lsort $constraints] $leaking
} -result {0 dr_enc_1.tcl 1 {{Y CLK fall} {Y CLK rise} {Y_N CLK fall} {Y_N CLK rise}} 1 {{hold_rising fall 3 3} {hold_rising rise 3 3} {setup_rising fall 3 3} {setup_rising rise 3 3}} 4}

# ----------------------------------------------------------------------------
# Liberty writer
# ----------------------------------------------------------------------------

# a scratch project holding the writer and the results named, each given
# as {name text}; returns the folder
proc liberty_project {args} {
    set dir [scratch_project char/liberty.tcl]
    foreach entry $args {
        lassign $entry name text
        tcltest::makeFile $text $name $dir
    }
    return $dir
}

proc fixture {name} {
    tcltest::viewFile [char_case $name]
}

# the and2 result with one key-value line taken off
proc without {key} {
    set lines {}
    foreach line [split [fixture and2_tt.tcl] \n] {
        if {![string match "$key *" $line]} {
            lappend lines $line
        }
    }
    join $lines \n
}

proc write_liberty {dir args} {
    lassign [run_tool $dir tclsh char/liberty.tcl tt out/jidra.lib {*}$args] code output
    list $code $output [lsort [glob -nocomplain -tails -directory [file join $dir out] *]]
}

test char-11.1 {a result of char/char.tcl loads} -body {
    set result [jidra::liberty::load [char_case and2_tt.tcl]]
    list [dict get $result cell] [dict get $result corner] [llength [dict get $result arcs]]
} -result {dr_and2_1 tt 10}

test char-11.2 {a garbled result fails} -body {
    failure {jidra::liberty::load [char_case garbled.tcl]}
} -result {garbled.tcl: garbled, not a list of keys and values}

test char-11.3 {a result without a key fails} -body {
    set dir [liberty_project [list noleakage.tcl [without leakage]]]
    set message [failure {jidra::liberty::load [file join $dir noleakage.tcl]}]
    string map [list $dir/ ""] $message
} -result {noleakage.tcl: no 'leakage'}

test char-11.4 {the writer leaves no Liberty file for a garbled result} -body {
    set dir [liberty_project [list and2.tcl [fixture and2_tt.tcl]] [list garbled.tcl [fixture garbled.tcl]]]
    write_liberty $dir and2.tcl garbled.tcl
} -result {1 {liberty.tcl: garbled.tcl: garbled, not a list of keys and values} {}}

test char-11.5 {the writer leaves no Liberty file for a result without a key} -body {
    set dir [liberty_project [list enc.tcl [fixture enc_tt.tcl]] [list noarcs.tcl [without arcs]]]
    write_liberty $dir enc.tcl noarcs.tcl
} -result {1 {liberty.tcl: noarcs.tcl: no 'arcs'} {}}

test char-11.6 {results of two corners do not make one Liberty} -body {
    set other_corner [string map {"\ncorner tt\n" "\ncorner ss\n"} [fixture enc_tt.tcl]]
    set dir [liberty_project [list and2.tcl [fixture and2_tt.tcl]] [list enc.tcl $other_corner]]
    write_liberty $dir and2.tcl enc.tcl
} -result {1 {liberty.tcl: enc.tcl is characterised at ss, not tt} {}}

test char-11.7 {a missing result fails} -body {
    set dir [liberty_project [list and2.tcl [fixture and2_tt.tcl]]]
    write_liberty $dir and2.tcl enc.tcl
} -result {1 {liberty.tcl: no characterisation result enc.tcl} {}}

# the Liberty written from both tt results, read back
set written [liberty_project [list and2.tcl [fixture and2_tt.tcl]] [list enc.tcl [fixture enc_tt.tcl]]]
set written_run [write_liberty $written and2.tcl enc.tcl]
if {[catch {jidra::libread::read [file join $written out jidra.lib]} library]} {
    set library [dict create kind group name library args {} body {} line 0]
}

# related pin, type and table names of every timing group of a pin
proc groups {cell pin} {
    set result {}
    set group [jidra::libread::pin [jidra::libread::cell $::library $cell] $pin]
    foreach timing [jidra::libread::timings $group] {
        lappend result [list [dict get $timing related_pin] [dict get $timing timing_type] \
            [lsort [dict keys [dict get $timing tables]]]]
    }
    return $result
}

test char-12.1 {the writer's Liberty reads back with both cells} -body {
    list $written_run [jidra::libread::cells $library]
} -result {{0 {} jidra.lib} {dr_and2_1 dr_enc_1}}

test char-12.2 {CLK is a clock pin of both cells} -body {
    list [jidra::libread::attribute [jidra::libread::pin [jidra::libread::cell $library dr_and2_1] CLK] clock] \
         [jidra::libread::attribute [jidra::libread::pin [jidra::libread::cell $library dr_enc_1] CLK] clock]
} -result {true true}

test char-12.3 {a data pin's arc is combinational_rise with only rise tables} -body {
    lrange [groups dr_and2_1 Y] 1 end
} -result {{A combinational_rise {cell_rise rise_transition}} {B combinational_rise {cell_rise rise_transition}}}

test char-12.4 {CLK's arc holds the evaluation and the precharge} -body {
    lindex [groups dr_and2_1 Y_N] 0
} -result {CLK combinational {cell_fall cell_rise fall_transition rise_transition}}

test char-12.5 {the sampler has one setup_rising group with both edges} -body {
    lsearch -all -inline -index 1 [groups dr_enc_1 A] setup_rising
} -result {{CLK setup_rising {fall_constraint rise_constraint}}}

test char-12.6 {a data pin of a precharged cell has its setup to CLK fall} -body {
    groups dr_and2_1 A_N
} -result {{CLK setup_falling rise_constraint}}

test char-12.7 {table rows follow the input slew and columns the load} -body {
    set group [jidra::libread::pin [jidra::libread::cell $library dr_and2_1] Y]
    set timing [lindex [jidra::libread::timings $group] 1]
    set table [dict get $timing tables cell_rise]
    set expected {}
    foreach arc [dict get [jidra::liberty::load [char_case and2_tt.tcl]] arcs] {
        if {[dict get $arc output] eq "Y" && [dict get $arc related] eq "A"} {
            set expected [dict get $arc delay]
        }
    }
    list [dict get $table index_1] [dict get $table index_2] \
        [expr {[format %.7f [lindex [dict get $table values] end 0]] == [format %.7f [lindex $expected end 0]]}]
} -result {{0.01 0.035 0.12 0.43 1.5} {0.0005 0.0021 0.0089 0.0378 0.16} 1}

test char-12.8 {the library is named as its file, temperature in three digits} -body {
    list [jidra::libread::name $library] \
         [jidra::libread::attribute $library default_operating_conditions]
} -result {jidra__tt_025C_1v80 tt_025C_1v80}

test char-12.9 {corner names of the three corners} -body {
    list [jidra::liberty::corner_name tt 25 1.80] \
         [jidra::liberty::corner_name ss 100 1.60] \
         [jidra::liberty::corner_name ff -40 1.95]
} -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}

# ----------------------------------------------------------------------------
# Setup bench
# ----------------------------------------------------------------------------

# runs the bench in a scratch project with the Liberty files named
# (lib/NAME.lib, each a copy of the committed tt one); returns
# {exit-code output}
proc setup_bench {settings libraries} {
    set dir [scratch_project bench/setup_fall.tcl char/libread.tcl sim/ngspice.tcl]
    if {[llength $libraries]} {
        file mkdir [file join $dir lib]
    }
    foreach name $libraries {
        file copy [file join $::root lib jidra__tt_025C_1v80.lib] [file join $dir lib $name.lib]
    }
    with_signoff [dict merge [list SIGNOFF_VDD 1.80 SIGNOFF_DIR $dir] $settings] {
        run_tool $dir tclsh bench/setup_fall.tcl
    }
}

test char-13.1 {the bench fails when SIGNOFF_CORNER is not set} -body {
    setup_bench {} jidra__tt_025C_1v80
} -result {1 {setup_fall.tcl: SIGNOFF_CORNER is not set; the bench runs under signoff}}

test char-13.2 {the bench fails with no Liberty file for the corner} -body {
    setup_bench {SIGNOFF_CORNER tt} {}
} -result {1 {setup_fall.tcl: 0 Liberty files for corner tt in lib/, where one is needed}}

test char-13.3 {the bench fails with two Liberty files for the corner} -body {
    setup_bench {SIGNOFF_CORNER tt} {jidra__tt_025C_1v80 jidra__tt_100C_1v80}
} -result {1 {setup_fall.tcl: 2 Liberty files for corner tt in lib/, where one is needed}}

test char-13.4 {another corner's Liberty file does not count} -body {
    setup_bench {SIGNOFF_CORNER ss} {jidra__tt_025C_1v80}
} -result {1 {setup_fall.tcl: 0 Liberty files for corner ss in lib/, where one is needed}}

# For each falling edge of CLK, the data pin that rose last before it and
# the time from that pin's 50% point to CLK's.
proc setup_offsets {deck} {
    set result {}
    foreach clock [pwl_edges $deck CLK] {
        lassign $clock start end rising
        if {$rising} continue
        set latest {}
        foreach pin {A A_N B B_N} {
            foreach edge [pwl_edges $deck $pin] {
                if {[lindex $edge 2] && [lindex $edge 0] < $start
                        && ($latest eq "" || [lindex $edge 0] > [lindex $latest 1])} {
                    set latest [list $pin {*}$edge]
                }
            }
        }
        lassign $latest pin pin_start pin_end
        lappend result $pin [format %.6f [expr {($start + $end) / 2.0 - ($pin_start + $pin_end) / 2.0}]]
    }
    return $result
}

test char-13.5 {CLK falls the setup after the pin, then 0.7 of it} -body {
    with_signoff [list SIGNOFF_NETLIST [char_case and2.spice] SIGNOFF_HEADER header.sp] {
        setup_offsets [jidra::setup_fall::deck {A 0.25 A_N 0.30 B 0.20 B_N 0.22} 1.8]
    }
} -result {A 0.250000 A 0.175000 A 0.250000 A 0.175000 A_N 0.300000 A_N 0.210000 A_N 0.300000 A_N 0.210000 B 0.200000 B 0.140000 B 0.200000 B 0.140000 B_N 0.220000 B_N 0.154000 B_N 0.220000 B_N 0.154000}

test char-13.6 {the bench deck is a legal schedule: no source moves back in time} -body {
    with_signoff [list SIGNOFF_NETLIST [char_case and2.spice] SIGNOFF_HEADER header.sp] {
        set deck [jidra::setup_fall::deck {A 0.25 A_N 0.30 B 0.20 B_N 0.22} 1.8]
    }
    set waves [dict create]
    foreach pin {A A_N B B_N CLK} {
        regexp -line "^v[string tolower $pin] \\S+ 0 pwl\\((.*)\\)\$" $deck -> points
        dict set waves $pin $points
    }
    backward $waves
} -result {}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# name, process, vdd and temp of every [[corner]] of the locked limits
proc locked_corners {} {
    set text [tcltest::viewFile [file join $::root signoff jidra.limits.toml]]
    set corners {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set entry {}
        foreach key {name process vdd temp} {
            if {![regexp -line "^${key}\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                error "a corner of the limits has no $key"
            }
            dict set entry $key $value
        }
        lappend corners $entry
    }
    return $corners
}

test char-15.1 {the characteriser's corners are the locked ones, value for value} -body {
    set result {}
    foreach entry [locked_corners] {
        set mine [jidra::char::corner [dict get $entry name]]
        lappend result [expr {[dict get $mine process] eq [dict get $entry process]
            && [dict get $mine vdd] == [dict get $entry vdd]
            && [dict get $mine temp] == [dict get $entry temp]}]
    }
    list [llength $result] [lsort -unique $result]
} -result {3 1}

# ----------------------------------------------------------------------------
# The planted fault of the setup bench
# ----------------------------------------------------------------------------

test char-16.1 {the setup fault applies to the committed ss Liberty and halves B_N's middle setup} -body {
    set dir [scratch_project lib/jidra__ss_100C_1v60.lib tests/faults/setup_fall_half.patch char/libread.tcl]
    lassign [run_in $dir patch -p1 -i tests/faults/setup_fall_half.patch] code output
    set before [jidra::libread::read [file join $::root lib jidra__ss_100C_1v60.lib]]
    set after  [jidra::libread::read [file join $dir lib jidra__ss_100C_1v60.lib]]
    set values {}
    foreach library [list $before $after] {
        set pin [jidra::libread::pin [jidra::libread::cell $library dr_and2_1] B_N]
        foreach timing [jidra::libread::timings $pin] {
            if {[dict get $timing timing_type] eq "setup_falling"} {
                lappend values [jidra::libread::middle [dict get $timing tables rise_constraint]]
            }
        }
    }
    lassign $values old new
    list $code [expr {abs($new - $old / 2.0) < 1e-6}]
} -result {0 1}

forget_scratch
cleanupTests
