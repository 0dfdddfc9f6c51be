#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# char.tcl    characterises one cell at one corner with ngspice
# ----------------------------------------------------------------------------
#
# usage: tclsh char/char.tcl TABLE NETLIST LEF CELL CORNER RUNDIR OUT

namespace eval jidra::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $jidra::char::root char verilog.tcl]
source [file join $jidra::char::root sim ngspice.tcl]

# ----------------------------------------------------------------------------
# Corners, grid and timing
# ----------------------------------------------------------------------------

namespace eval jidra::char {
    # name, model section, VPWR, temperature; as signoff/jidra.limits.toml
    variable corners {
        tt {process tt vdd 1.80 temp 25}
        ss {process ss vdd 1.60 temp 100}
        ff {process ff vdd 1.95 temp -40}
    }

    # 20% to 80% input slews (ns) and output loads (pF); the least load is
    # the kit's, the greatest the kit's inv_1 limit
    variable slews {0.01 0.035 0.12 0.43 1.5}
    variable loads {0.0005 0.0021 0.0089 0.0378 0.16}

    # constraint tables take the first, middle and last slew; their output
    # load is the second of the grid
    variable constraint_slews {0.01 0.12 1.5}
    variable constraint_load  0.0021

    # gap between one edge and the next, the wait from rails set in the low
    # phase to CLK's rise, and the time an output is given to settle after
    # its last input, in ns
    variable gap    0.2
    variable lead   1.0
    variable settle {tt 6.0 ss 12.0 ff 5.0}

    # leakage is read at the end of a long quiet hold, twice, in ns
    variable hold  30.0
    variable drift 0.05

    # output levels, as shares of VPWR
    variable full  0.9
    variable quiet 0.1

    # The floating precharged nodes droop while CLK is high, most at ss, so
    # a rail that arrives late needs more setup to the falling edge; the
    # constrained rail arrives at least this long after CLK starts rising
    variable late 2.0

    # bisection steps of every setup and hold search, after the bracket
    variable steps 6

    # Below its setup to the falling edge the output's peak drops steeply,
    # and a second simulation whose rails arrive at other times puts the
    # edge a few ps away, so that setup is written with a guard: the
    # greater of these, in ns and as a share
    variable guard {0.005 0.05}

    # a constraint holds while the clock-to-output delay is within this
    # share of its delay far from the edge
    variable degrade 0.10

    # simulator steps, in ns: the output edges are resolved by a tight
    # truncation-error limit rather than by a short step everywhere
    variable step    0.01
    variable longest 0.1
    variable trtol   0.01
}

# a straight ramp whose 20% to 80% time is the slew
proc jidra::char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc jidra::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# ----------------------------------------------------------------------------
# Cell description
# ----------------------------------------------------------------------------

# pins, pairs, clock and rail functions of a table entry
proc jidra::char::describe {cell spec} {
    set kind     [jidra::verilog::field $cell $spec kind]
    set inputs   [jidra::verilog::field $cell $spec inputs]
    set outputs  [jidra::verilog::field $cell $spec outputs]
    set pairs    [jidra::verilog::field $cell $spec pairs]
    set function [jidra::verilog::field $cell $spec function]
    if {"CLK" ni $inputs} {
        error "$cell: no CLK input"
    }
    set data {}
    set singles {}
    foreach pair $pairs {
        lassign $pair true false
        if {$true in $inputs && $false in $inputs} {
            lappend data $pair
        }
    }
    foreach pin $inputs {
        if {$pin eq "CLK"} continue
        set paired 0
        foreach pair $data {
            if {$pin in $pair} {set paired 1}
        }
        if {!$paired} {lappend singles $pin}
    }
    foreach output $outputs {
        if {![dict exists $function $output]} {
            error "$cell: no function for $output"
        }
    }
    switch -- $kind {
        precharged {
            if {[llength $singles]} {
                error "$cell: a precharged cell takes only rail pairs, not '$singles'"
            }
            if {![llength $data]} {
                error "$cell: a precharged cell needs an input pair"
            }
        }
        sampler {
            if {[llength $singles] != 1 || [llength $data]} {
                error "$cell: a sampler takes one single-rail input"
            }
            if {[jidra::verilog::field $cell $spec clock] ne "CLK"} {
                error "$cell: a sampler is clocked by CLK"
            }
        }
        default {
            error "$cell: unknown kind '$kind'"
        }
    }
    return [dict create cell $cell kind $kind inputs $inputs outputs $outputs \
        pairs $data single [lindex $singles 0] function $function \
        state [expr {$kind eq "sampler" ? [jidra::verilog::field $cell $spec state] : {}}]]
}

# value of a rail function with the given pins (and state) high
proc jidra::char::value {text high} {
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {[expr {"&" in $high}]}]
    return [expr [subst $expression]]
}

# pins high for a vector of pair values (bit i is pair i)
proc jidra::char::rails {pairs vector} {
    set high {}
    set i 0
    foreach pair $pairs {
        lappend high [lindex $pair [expr {($vector >> $i) & 1 ? 0 : 1}]]
        incr i
    }
    return $high
}

# the one output that rises for the pins high while CLK is high
proc jidra::char::rising {description high} {
    set result {}
    dict for {output text} [dict get $description function] {
        if {[value $text [concat CLK $high]]} {
            lappend result $output
        }
    }
    if {[llength $result] != 1} {
        error "[dict get $description cell]: with CLK and {$high} high, the rail functions\
            give [llength $result] rising outputs ({$result}) where exactly one must rise"
    }
    return [lindex $result 0]
}

# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

# Every cycle lays its edges one at a time, so that no two inputs move
# together: data rails that are set before CLK rise in the low phase, CLK
# rises, the other rails rise in the high phase and the last one after them,
# CLK falls, the output is given time to precharge, and the rails fall.
# With 'together' every rail falls with CLK instead, on CLK's ramp, as a
# rail that a jidra cell drives can fall once CLK has fallen.  Times are in
# ns from the start of the cycle; an edge is {pin start ramp}.

proc jidra::char::cycle {before after last r settle {together 0}} {
    variable gap
    variable lead
    set rises {}
    set t 0.0
    foreach pin $before {
        lappend rises [list $pin $t $r]
        set t [expr {$t + $r + $gap}]
    }
    set t0 [expr {$t + $gap + ([llength $before] ? $lead : 0.0)}]
    set t [expr {$t0 + $r + $gap}]
    foreach pin $after {
        lappend rises [list $pin $t $r]
        set t [expr {$t + $r + $gap}]
    }
    set trigger {}
    if {$last ne ""} {
        set trigger [list $last $t $r]
        lappend rises $trigger
        set t [expr {$t + $r + $gap}]
    }
    set tf [expr {$t + $settle}]
    set quiet [expr {$tf + $r + $settle}]
    set falls {}
    set t $quiet
    foreach pin [concat $before $after $last] {
        if {$together} {
            lappend falls [list $pin $tf $r]
            continue
        }
        lappend falls [list $pin $t $r]
        set t [expr {$t + $r + $gap}]
    }
    set length [expr {$t + $gap}]
    return [dict create t0 $t0 tf $tf quiet $quiet length $length \
        clock_ramp $r rises $rises falls $falls trigger $trigger]
}

# the cycles of the delay grid at one slew: every vector with its pairs set
# before CLK, and every vector with each pair last
proc jidra::char::delay_cycles {description slew settle} {
    set r [ramp $slew]
    set cycles {}
    if {[dict get $description kind] eq "sampler"} {
        set pin [dict get $description single]
        # previous and present value: 0>1, 1>1, 1>0, 0>0
        foreach present {1 1 0 0} {
            set before [expr {$present ? [list $pin] : {}}]
            set cycle [cycle $before {} {} $r $settle]
            dict set cycle kind clk
            dict set cycle high [expr {$present ? [list $pin] : {}}]
            dict set cycle output [lindex [dict get $description outputs] [expr {$present ? 0 : 1}]]
            lappend cycles $cycle
        }
        return $cycles
    }
    set pairs [dict get $description pairs]
    set n [llength $pairs]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set high [rails $pairs $v]
        set cycle [cycle $high {} {} $r $settle]
        dict set cycle kind clk
        dict set cycle high $high
        dict set cycle output [rising $description $high]
        lappend cycles $cycle
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set v 0} {$v < (1 << $n)} {incr v} {
            set high [rails $pairs $v]
            set last [lindex $high $i]
            set others [lreplace $high $i $i]
            set cycle [cycle {} $others $last $r $settle]
            dict set cycle kind last
            dict set cycle high $high
            dict set cycle output [rising $description $high]
            lappend cycles $cycle
        }
    }
    return $cycles
}

# the precharge cycles of a precharged cell at one slew: every vector with
# its pairs set before CLK, each rail falling with CLK
proc jidra::char::together_cycles {description slew settle} {
    if {[dict get $description kind] ne "precharged"} {
        return {}
    }
    set r [ramp $slew]
    set pairs [dict get $description pairs]
    set cycles {}
    for {set v 0} {$v < (1 << [llength $pairs])} {incr v} {
        set high [rails $pairs $v]
        set cycle [cycle $high {} {} $r $settle 1]
        dict set cycle kind together
        dict set cycle high $high
        dict set cycle output [rising $description $high]
        lappend cycles $cycle
    }
    return $cycles
}

# absolute edges of cycles laid end to end from 'start'; returns
# {cycles-with-absolute-times end}
proc jidra::char::place {cycles start} {
    set placed {}
    set t $start
    foreach cycle $cycles {
        foreach key {t0 tf quiet} {
            dict set cycle $key [expr {[dict get $cycle $key] + $t}]
        }
        foreach key {rises falls} {
            set edges {}
            foreach edge [dict get $cycle $key] {
                lassign $edge pin s r
                lappend edges [list $pin [expr {$s + $t}] $r]
            }
            dict set cycle $key $edges
        }
        if {[llength [dict get $cycle trigger]]} {
            lassign [dict get $cycle trigger] pin s r
            dict set cycle trigger [list $pin [expr {$s + $t}] $r]
        }
        dict set cycle start $t
        set t [expr {$t + [dict get $cycle length]}]
        dict set cycle end $t
        lappend placed $cycle
    }
    return [list $placed $t]
}

# PWL points of every input; a pin that rises while high, or falls while
# low, is a fault of the schedule
proc jidra::char::waveforms {inputs cycles vdd} {
    set edges [dict create]
    foreach pin $inputs {
        dict set edges $pin {}
    }
    foreach cycle $cycles {
        foreach edge [dict get $cycle rises] {
            lassign $edge pin s r
            dict lappend edges $pin [list $s $r 1]
        }
        foreach edge [dict get $cycle falls] {
            lassign $edge pin s r
            dict lappend edges $pin [list $s $r 0]
        }
        dict lappend edges CLK [list [dict get $cycle t0] [dict get $cycle clock_ramp] 1]
        dict lappend edges CLK [list [dict get $cycle tf] [dict get $cycle clock_ramp] 0]
    }
    set result [dict create]
    dict for {pin list} $edges {
        set level 0
        set time 0.0
        set points [list 0 0]
        foreach edge [lsort -real -index 0 $list] {
            lassign $edge s r to
            if {$to == $level} {
                error "$pin [expr {$to ? {rises while high} : {falls while low}}] at $s ns"
            }
            if {$s < $time} {
                error "$pin moves at $s ns before its edge before has ended at $time ns"
            }
            lappend points [ns $s] [expr {$level * $vdd}]
            set time [expr {$s + $r}]
            set level $to
            lappend points [ns $time] [expr {$level * $vdd}]
        }
        dict set result $pin $points
    }
    return $result
}

proc jidra::char::ns {t} {
    return [format %.6gn $t]
}

# ----------------------------------------------------------------------------
# Deck and probes
# ----------------------------------------------------------------------------

proc jidra::char::node {pin} {
    return [string tolower $pin]
}

proc jidra::char::deck {description netlist corner} {
    set cell [dict get $description cell]
    set c [corner $corner]
    set ports [jidra::sim::subckt_ports $netlist $cell]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines {}
    lappend lines "* jidra characterisation of $cell at $corner"
    lappend lines ".lib $models [dict get $c process]"
    lappend lines ".include [file normalize $netlist]"
    lappend lines ".temp [dict get $c temp]"
    lappend lines ".option trtol=$::jidra::char::trtol"
    lappend lines "vpwr vpwr 0 [dict get $c vdd]"
    foreach pin [dict get $description inputs] {
        lappend lines "vin_[node $pin] [node $pin] 0 pwl(0 0 1n 0)"
    }
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB         {lappend nodes vpwr}
            VGND - VNB         {lappend nodes 0}
            default {
                if {$port ni [concat [dict get $description inputs] [dict get $description outputs]]} {
                    error "$cell: port $port of $netlist is no pin of the cell table"
                }
                lappend nodes [node $port]
            }
        }
    }
    foreach pin [concat [dict get $description inputs] [dict get $description outputs]] {
        if {$pin ni $ports} {
            error "$cell: pin $pin of the cell table is no port of $netlist"
        }
    }
    lappend lines "xcell $nodes $cell"
    foreach pin [dict get $description outputs] {
        lappend lines "cl_[node $pin] [node $pin] 0 1f"
    }
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# A probe list holds {name command}; the names are short, and the caller
# keeps what each one means.
proc jidra::char::probe {probesVar text} {
    upvar 1 $probesVar probes
    set name m[llength $probes]
    lappend probes [list $name "meas tran $name $text"]
    return $name
}

proc jidra::char::crossing {probesVar pin level edge after vdd} {
    upvar 1 $probesVar probes
    set volts [format %.6g [expr {$level * $vdd}]]
    return [probe probes "when v([node $pin])=$volts $edge=1 td=[ns $after]"]
}

proc jidra::char::charge {probesVar vector at} {
    upvar 1 $probesVar probes
    return [probe probes "find $vector at=[ns $at]"]
}

proc jidra::char::peak {probesVar pin from to} {
    upvar 1 $probesVar probes
    return [probe probes "max v([node $pin]) from=[ns $from] to=[ns $to]"]
}

# runs one transient of the placed cycles and reads every probe
proc jidra::char::transient {sessionVar description cycles end vdd probes} {
    variable step
    variable longest
    upvar 1 $sessionVar session
    set commands {}
    dict for {pin points} [waveforms [dict get $description inputs] $cycles $vdd] {
        lappend commands "alter @vin_[node $pin]\[pwl\] = \[ $points \]"
    }
    lappend commands "tran [ns $step] [ns $end] 0 [ns $longest]"
    lappend commands "let q_vpwr = -integ(i(vpwr))"
    foreach pin [dict get $description inputs] {
        lappend commands "let q_[node $pin] = -integ(i(vin_[node $pin]))"
    }
    jidra::sim::send session [join $commands \n]
    set names {}
    set texts {}
    foreach entry $probes {
        lappend names [lindex $entry 0]
        lappend texts [lindex $entry 1]
    }
    set values [jidra::sim::measure session [join $texts \n] $names]
    jidra::sim::send session "destroy all"
    return $values
}

# ----------------------------------------------------------------------------
# Delay grid
# ----------------------------------------------------------------------------

# probes of one cycle: output crossings, the quiet rails, supply charge at
# the window edges and the charge of every input edge; a cycle whose rails
# fall with CLK gives only the charge of those falls
proc jidra::char::cycle_probes {probesVar cycle description vdd} {
    variable full
    variable gap
    upvar 1 $probesVar probes
    set output [dict get $cycle output]
    set together [expr {[dict get $cycle kind] eq "together"}]
    set from [expr {[dict get $cycle kind] in {clk together} ? [dict get $cycle t0] : [lindex [dict get $cycle trigger] 1]}]
    set tf [dict get $cycle tf]
    set marks [dict create]
    foreach level {0.2 0.5 0.8} {
        dict set marks rise$level [crossing probes $output $level rise $from $vdd]
        dict set marks fall$level [crossing probes $output $level fall $tf $vdd]
    }
    dict set marks rise$full [crossing probes $output $full rise $from $vdd]
    dict set marks top [peak probes $output $from $tf]
    set others {}
    foreach other [dict get $description outputs] {
        if {$other ne $output} {
            lappend others [peak probes $other [dict get $cycle start] [dict get $cycle end]]
        }
    }
    dict set marks others $others
    dict set marks q_t0    [charge probes q_vpwr [dict get $cycle t0]]
    dict set marks q_tf    [charge probes q_vpwr $tf]
    dict set marks q_quiet [charge probes q_vpwr [dict get $cycle quiet]]
    set edges {}
    set kept [expr {$together ? {falls fall} : {rises rise falls fall}}]
    foreach {key dir} $kept {
        foreach edge [dict get $cycle $key] {
            lassign $edge pin s r
            set stop [expr {$s + $r + $gap}]
            lappend edges [list $pin $dir \
                [charge probes q_[node $pin] $s] [charge probes q_[node $pin] $stop] \
                [charge probes q_vpwr $s] [charge probes q_vpwr $stop] \
                [expr {$pin eq [lindex [dict get $cycle trigger] 0]}]]
        }
    }
    if {!$together} {
        set r [dict get $cycle clock_ramp]
        foreach at [list [dict get $cycle t0] $tf] dir {rise fall} {
            lappend edges [list CLK $dir \
                [charge probes q_clk $at] [charge probes q_clk [expr {$at + $r + $gap}]] \
                {} {} 1]
        }
    }
    dict set marks edges $edges
    return $marks
}

# figures of one measured cycle at load c (pF); a wrong or weak output fails
proc jidra::char::cycle_figures {cycle marks values vdd load} {
    variable full
    variable quiet
    set get [list apply {{values name} {dict get $values $name}} $values]
    set output [dict get $cycle output]
    if {[{*}$get [dict get $marks top]] < $full * $vdd} {
        error "$output peaks at [{*}$get [dict get $marks top]] V in the cycle at [dict get $cycle start] ns"
    }
    foreach name [dict get $marks others] {
        if {[{*}$get $name] > $quiet * $vdd} {
            error "a rail other than $output reaches [{*}$get $name] V in the cycle at [dict get $cycle start] ns"
        }
    }
    if {[dict get $cycle kind] in {clk together}} {
        set related CLK
        set mid [expr {[dict get $cycle t0] + [dict get $cycle clock_ramp] / 2.0}]
    } else {
        lassign [dict get $cycle trigger] related s r
        set mid [expr {$s + $r / 2.0}]
    }
    set fall_mid [expr {[dict get $cycle tf] + [dict get $cycle clock_ramp] / 2.0}]
    set ns 1e9
    set figures [dict create output $output related $related kind [dict get $cycle kind] \
        high [dict get $cycle high]]
    dict set figures rise_delay [expr {[{*}$get [dict get $marks rise0.5]] * $ns - $mid}]
    dict set figures rise_transition [expr {([{*}$get [dict get $marks rise0.8]] - [{*}$get [dict get $marks rise0.2]]) * $ns}]
    dict set figures rise_full [expr {[{*}$get [dict get $marks rise$full]] * $ns - $mid}]
    dict set figures fall_delay [expr {[{*}$get [dict get $marks fall0.5]] * $ns - $fall_mid}]
    dict set figures fall_transition [expr {([{*}$get [dict get $marks fall0.2]] - [{*}$get [dict get $marks fall0.8]]) * $ns}]

    # energies in pJ; the load's charge is taken off the evaluation
    set q0 [{*}$get [dict get $marks q_t0]]
    set qf [{*}$get [dict get $marks q_tf]]
    set qq [{*}$get [dict get $marks q_quiet]]
    dict set figures rise_energy [expr {(($qf - $q0) * $vdd - $load * 1e-12 * $vdd * $vdd) * 1e12}]
    dict set figures fall_energy [expr {($qq - $qf) * $vdd * 1e12}]

    set pins {}
    foreach edge [dict get $marks edges] {
        lassign $edge pin dir qa qb sa sb trigger
        set entry [list pin $pin dir $dir trigger $trigger \
            charge [expr {([{*}$get $qb] - [{*}$get $qa])}]]
        if {$sa ne ""} {
            lappend entry energy [expr {([{*}$get $sb] - [{*}$get $sa]) * $vdd * 1e12}]
        }
        lappend pins $entry
    }
    dict set figures pins $pins
    return $figures
}

# the slowest side state: for each arc and edge, the cycle of the greatest
# delay, whose transition goes with it.  A cycle whose rails fall with CLK
# repeats its CLK cycle up to CLK's fall, so it serves the precharge only.
proc jidra::char::slowest {figures_list} {
    set arcs [dict create]
    foreach figures $figures_list {
        set output  [dict get $figures output]
        set related [dict get $figures related]
        foreach edge {rise fall} {
            if {$edge eq "rise" && [dict get $figures kind] eq "together"} continue
            if {$edge eq "fall" && $related ne "CLK"} {
                # a precharge is always CLK's arc
                set key [list $output CLK fall]
            } else {
                set key [list $output $related $edge]
            }
            set delay [dict get $figures ${edge}_delay]
            if {![dict exists $arcs $key] || $delay > [dict get $arcs $key delay]} {
                dict set arcs $key [dict create delay $delay \
                    transition [dict get $figures ${edge}_transition] \
                    high [dict get $figures high] kind [dict get $figures kind]]
            }
        }
    }
    return $arcs
}

proc jidra::char::mean {values} {
    if {![llength $values]} {
        error "no value to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# ----------------------------------------------------------------------------
# Setup and hold
# ----------------------------------------------------------------------------

# One search cycle for a constraint at offset x (ns, 50% to 50%).  Kinds:
#   setup_falling  a data rail rises x before CLK falls; its output must
#                  reach full level
#   setup_rising   A moves x before CLK rises; the new value must be taken
#   hold_rising    A moves x after CLK rises; the old value must be kept
proc jidra::char::search_cycle {description search x settle} {
    variable gap
    variable late
    set kind [dict get $search kind]
    set r1   [ramp [dict get $search clock_slew]]
    set r2   [ramp [dict get $search data_slew]]
    set t0   $gap
    set rises {}
    set falls {}

    if {$kind eq "setup_falling"} {
        set pin    [dict get $search pin]
        set others [lsearch -all -inline -exact -not [dict get $search high] $pin]
        set t [expr {$t0 + $r1 + $gap}]
        foreach other $others {
            lappend rises [list $other $t $r2]
            set t [expr {$t + $r2 + $gap}]
        }
        set start [expr {max($t, $t0 + $late)}]
        set tf [expr {$start + $r2 / 2.0 + $x - $r1 / 2.0}]
        set earliest [expr {$t0 + $r1 + $gap}]
        if {$tf < $earliest} {
            set start [expr {$start + $earliest - $tf}]
            set tf $earliest
        }
        lappend rises [list $pin $start $r2]
        set quiet [expr {max($tf + $r1, $start + $r2) + $settle}]
        set t $quiet
        foreach rail [concat $others [list $pin]] {
            lappend falls [list $rail $t $r2]
            set t [expr {$t + $r2 + $gap}]
        }
        return [dict create t0 $t0 tf $tf quiet $quiet length [expr {$t + $gap}] \
            clock_ramp $r1 rises $rises falls $falls \
            trigger [list $pin $start $r2] output [dict get $search output]]
    }

    # sampler: A holds 'from' through the low phase, then moves near the edge
    set pin  [dict get $description single]
    set from [dict get $search from]
    set t0   [expr {2 * $r2 + 3 * $gap + abs($x) + $r1}]
    set mid  [expr {$t0 + $r1 / 2.0}]
    if {$kind eq "setup_rising"} {
        set move [expr {$mid - $x - $r2 / 2.0}]
        set expect [expr {!$from}]
    } else {
        set move [expr {$mid + $x - $r2 / 2.0}]
        set expect $from
    }
    if {$from} {
        lappend rises [list $pin $gap $r2]
        lappend falls [list $pin $move $r2]
    } else {
        lappend rises [list $pin $move $r2]
    }
    set tf [expr {max($t0 + $r1, $move + $r2) + $gap + $settle}]
    set quiet [expr {$tf + $r1 + $settle}]
    set length [expr {$quiet + $gap}]
    if {!$from} {
        lappend falls [list $pin $quiet $r2]
        set length [expr {$quiet + $r2 + 2 * $gap}]
    }
    return [dict create t0 $t0 tf $tf quiet $quiet length $length \
        clock_ramp $r1 rises $rises falls $falls trigger {} \
        output [lindex [dict get $description outputs] [expr {$expect ? 0 : 1}]]]
}

# runs every search to its bracket and bisects; returns each search with
# its least working offset
proc jidra::char::searches {sessionVar description searches settle vdd} {
    variable steps
    upvar 1 $sessionVar session

    # first the bracket, both ends in one transient
    set trials {}
    foreach search $searches {
        lappend trials [list $search [dict get $search lo]]
        lappend trials [list $search [dict get $search hi]]
    }
    set results [trial session $description $trials $settle $vdd]
    set index 0
    set open {}
    foreach search $searches {
        set lo_works [lindex $results $index]
        set hi_works [lindex $results [expr {$index + 1}]]
        incr index 2
        if {$lo_works || !$hi_works} {
            error "[dict get $search name]: no bracket, at [dict get $search lo] ns it\
                [expr {$lo_works ? {works} : {fails}}] and at [dict get $search hi] ns it\
                [expr {$hi_works ? {works} : {fails}}]"
        }
        lappend open $search
    }

    for {set k 0} {$k < $steps} {incr k} {
        set trials {}
        foreach search $open {
            set middle [expr {([dict get $search lo] + [dict get $search hi]) / 2.0}]
            lappend trials [list $search $middle]
        }
        set results [trial session $description $trials $settle $vdd]
        set next {}
        foreach search $open trial $trials works $results {
            set middle [lindex $trial 1]
            if {$works} {
                dict set search hi $middle
            } else {
                dict set search lo $middle
            }
            lappend next $search
        }
        set open $next
    }
    return $open
}

# a trial works when its output reaches full level, every other rail stays
# quiet, and (for a sampler) the output is past half level once the
# degraded delay has passed
proc jidra::char::works {top others late vdd} {
    variable full
    variable quiet
    if {$top < $full * $vdd} {
        return 0
    }
    foreach level $others {
        if {$level > $quiet * $vdd} {
            return 0
        }
    }
    if {$late ne "" && $late < 0.5 * $vdd} {
        return 0
    }
    return 1
}

# one transient holding a cycle per trial; returns whether each works
proc jidra::char::trial {sessionVar description trials settle vdd} {
    variable degrade
    upvar 1 $sessionVar session
    set cycles {}
    foreach entry $trials {
        lassign $entry search x
        lappend cycles [search_cycle $description $search $x $settle]
    }
    lassign [place $cycles 1.0] placed end
    set probes {}
    set marks {}
    foreach cycle $placed entry $trials {
        lassign $entry search x
        set output [dict get $cycle output]
        set mark [dict create]
        if {[dict get $search kind] eq "setup_falling"} {
            lassign [dict get $cycle trigger] pin s r
            dict set mark top [peak probes $output $s [dict get $cycle quiet]]
        } else {
            set deadline [expr {[dict get $cycle t0] + [dict get $cycle clock_ramp] / 2.0
                + (1.0 + $degrade) * [dict get $search reference]}]
            if {$deadline >= [dict get $cycle tf]} {
                error "[dict get $search name]: the delay allowed passes the falling edge"
            }
            dict set mark top [peak probes $output [dict get $cycle t0] [dict get $cycle tf]]
            dict set mark late [probe probes "find v([node $output]) at=[ns $deadline]"]
        }
        set others {}
        foreach other [dict get $description outputs] {
            if {$other ne $output} {
                lappend others [peak probes $other [dict get $cycle t0] [dict get $cycle quiet]]
            }
        }
        dict set mark others $others
        lappend marks $mark
    }
    set values [transient session $description $placed $end $vdd $probes]
    set results {}
    foreach cycle $placed entry $trials mark $marks {
        set others {}
        foreach name [dict get $mark others] {
            lappend others [dict get $values $name]
        }
        set late {}
        if {[dict exists $mark late]} {
            set late [dict get $values [dict get $mark late]]
        }
        lappend results [works [dict get $values [dict get $mark top]] $others $late $vdd]
    }
    return $results
}

# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

# input states: CLK low with spacers, and CLK high with every valid vector
proc jidra::char::leakage_states {description} {
    set states {}
    if {[dict get $description kind] eq "sampler"} {
        set pin [dict get $description single]
        foreach clock {0 1} {
            foreach value {0 1} {
                set high {}
                if {$clock} {lappend high CLK}
                if {$value} {lappend high $pin}
                lappend states $high
            }
        }
        return $states
    }
    lappend states {}
    set pairs [dict get $description pairs]
    for {set v 0} {$v < (1 << [llength $pairs])} {incr v} {
        lappend states [concat CLK [rails $pairs $v]]
    }
    return $states
}

# With CLK high the sense amplifier is bistable and an operating point can
# settle it half-way with both sides conducting (microamperes where
# picoamperes are right), so those states are reached as the cell reaches
# them: rails set while CLK is low, then CLK rises, then a long hold whose
# current is read twice; a current that still moves is a fault.  With CLK
# low the precharge fixes every node, and the operating point is the state
# that a long precharge reaches.
proc jidra::char::leakage {sessionVar description vdd} {
    variable hold
    upvar 1 $sessionVar session
    set r [ramp [lindex $::jidra::char::slews 0]]
    set states [leakage_states $description]
    set inputs [dict get $description inputs]
    set result [dict create]

    set cycles {}
    foreach high $states {
        if {"CLK" ni $high} {
            set commands {}
            foreach pin $inputs {
                set level [expr {$pin in $high ? $vdd : 0}]
                lappend commands "alter @vin_[node $pin]\[pwl\] = \[ 0 $level 1 $level \]"
            }
            lappend commands op "let leak = -i(vpwr)" "print leak"
            set values [jidra::sim::measure session [join $commands \n] leak]
            jidra::sim::send session "destroy all"
            dict set result $high [expr {[dict get $values leak] * $vdd * 1e9}]
            continue
        }
        set rails [lsearch -all -inline -exact -not $high CLK]
        set cycle [cycle $rails {} {} $r $hold]
        dict set cycle high $high
        lappend cycles $cycle
    }

    if {[llength $cycles]} {
        lassign [place $cycles 0.5] placed end
        set probes {}
        set marks {}
        foreach cycle $placed {
            set at [dict get $cycle tf]
            lappend marks [list [probe probes "find i(vpwr) at=[ns [expr {$at - $hold / 3.0}]]"] \
                                [probe probes "find i(vpwr) at=[ns $at]"]]
        }
        # Gear's method: the trapezoidal rule rings in capacitor currents
        # as the step grows, which buries picoamperes
        jidra::sim::send session "option method=gear"
        set values [transient session $description $placed $end $vdd $probes]
        jidra::sim::send session "option method=trap"
        foreach cycle $placed mark $marks {
            lassign $mark early late
            set i1 [expr {-[dict get $values $early]}]
            set i2 [expr {-[dict get $values $late]}]
            settled [when $inputs [dict get $cycle high]] $i1 $i2
            dict set result [dict get $cycle high] [expr {$i2 * $vdd * 1e9}]
        }
    }

    set list {}
    foreach high $states {
        lappend list [list [when $inputs $high] [dict get $result $high]]
    }
    return $list
}

proc jidra::char::settled {state i1 i2} {
    variable drift
    if {abs($i1 - $i2) > $drift * abs($i2)} {
        error "leakage of $state still moves at the end of the hold:\
            [format %.4g $i1] A, then [format %.4g $i2] A"
    }
}

proc jidra::char::when {inputs high} {
    set terms {}
    foreach pin $inputs {
        lappend terms [expr {$pin in $high ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# ----------------------------------------------------------------------------
# Views of the cell
# ----------------------------------------------------------------------------

proc jidra::char::lef_area {path cell} {
    if {![file readable $path]} {
        error "$cell: no LEF $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO $cell\\M(.*?)END $cell" $text -> body]} {
        error "$cell: $path has no MACRO $cell"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        error "$cell: MACRO $cell in $path has no SIZE"
    }
    return [expr {$width * $height}]
}

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

proc jidra::char::grid {rows columns value} {
    set result {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend row $value
        }
        lappend result $row
    }
    return $result
}

proc jidra::char::characterise {table netlist lef cell corner rundir} {
    variable slews
    variable loads
    variable constraint_slews
    variable constraint_load
    variable settle
    set cells [jidra::verilog::load $table]
    if {![dict exists $cells $cell]} {
        error "cell $cell is not in $table"
    }
    set description [describe $cell [dict get $cells $cell]]
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set wait [dict get $settle $corner]
    set area [lef_area $lef $cell]
    set started [clock milliseconds]
    set runs 0
    set load_index [lsearch -exact -real $loads $constraint_load]
    if {$load_index < 0} {
        error "the constraint load $constraint_load pF is not on the load grid"
    }

    set session [jidra::sim::open_session $rundir [deck $description $netlist $corner]]
    set times [dict create load [expr {([clock milliseconds] - $started) / 1000.0}]]
    set code [catch {
        # side states of the data arcs, from every cycle at the middle point
        set middle [expr {[llength $slews] / 2}]
        set keep {}
        if {[dict get $description kind] eq "precharged"} {
            set keep [side_states session $description [lindex $slews $middle] \
                [lindex $loads [expr {[llength $loads] / 2}]] $wait $vdd]
            incr runs
        }

        # delay grid: one transient per load holds every slew; every cycle
        # at the middle slew, elsewhere the CLK cycles and the kept states;
        # after them, at every slew, the cycles whose rails fall with CLK
        set sequence {}
        set owners {}
        set first [lindex [delay_cycles $description [lindex $slews 0] $wait] 0]
        lappend sequence $first
        lappend owners {}
        set si 0
        foreach slew $slews {
            foreach cycle [delay_cycles $description $slew $wait] {
                if {$si == $middle || [kept $cycle $keep]} {
                    lappend sequence $cycle
                    lappend owners $si
                }
            }
            incr si
        }
        set si 0
        foreach slew $slews {
            foreach cycle [together_cycles $description $slew $wait] {
                lappend sequence $cycle
                lappend owners $si
            }
            incr si
        }
        lassign [place $sequence 0.5] placed end
        set probes {}
        set marks {}
        foreach cycle $placed owner $owners {
            if {$owner eq ""} {
                lappend marks {}
                continue
            }
            lappend marks [cycle_probes probes $cycle $description $vdd]
        }

        set per_load {}
        foreach load $loads {
            set commands {}
            foreach output [dict get $description outputs] {
                lappend commands "alter cl_[node $output] = [format %.6gp $load]"
            }
            jidra::sim::send session [join $commands \n]
            set values [transient session $description $placed $end $vdd $probes]
            incr runs
            set by_slew [dict create]
            foreach cycle $placed owner $owners mark $marks {
                if {$owner eq ""} continue
                dict lappend by_slew $owner [cycle_figures $cycle $mark $values $vdd $load]
            }
            lappend per_load $by_slew
        }
        set result [reduce $description $per_load]
        set mark [clock milliseconds]
        dict set times grid [expr {($mark - $started) / 1000.0 - [dict get $times load]}]

        # constraints, at their own load
        set commands {}
        foreach output [dict get $description outputs] {
            lappend commands "alter cl_[node $output] = [format %.6gp $constraint_load]"
        }
        jidra::sim::send session [join $commands \n]
        set searches [constraint_searches $description $result]
        set done [searches session $description $searches $wait $vdd]
        incr runs [expr {1 + $::jidra::char::steps}]
        set count [llength $searches]
        if {[dict get $description kind] eq "precharged"} {
            # the side state of the greatest setup at the middle point is
            # searched at every other point
            set sides [slowest_sides $done]
            set searches {}
            foreach search [constraint_searches $description $result $sides] {
                set kept 0
                foreach found $done {
                    if {[same_search $found $search]} {
                        set kept 1
                    }
                }
                if {!$kept} {
                    lappend searches $search
                }
            }
            set more [searches session $description $searches $wait $vdd]
            incr runs [expr {1 + $::jidra::char::steps}]
            incr count [llength $searches]
            set kept {}
            foreach found $done {
                if {[dict get $sides [dict get $found pin]] eq [list [dict get $found high] [dict get $found output]]} {
                    lappend kept $found
                }
            }
            set done [concat $kept $more]
        }
        dict set result constraints [constraint_tables $done]
        dict set result searches $count
        dict set times constraints [expr {([clock milliseconds] - $mark) / 1000.0}]
        set mark [clock milliseconds]

        # leakage, at the end of a quiet hold in each input state
        set leakage [leakage session $description $vdd]
        incr runs
        dict set times leakage [expr {([clock milliseconds] - $mark) / 1000.0}]
        dict set result leakage $leakage
    } message options]
    if {$code} {
        jidra::sim::abandon session
        return -options $options $message
    }
    jidra::sim::close_session session

    dict set result cell $cell
    dict set result corner $corner
    dict set result vdd $vdd
    dict set result temp [dict get $c temp]
    dict set result kind [dict get $description kind]
    dict set result area $area
    dict set result description $description
    dict set result slews $slews
    dict set result loads $loads
    dict set result constraint_slews $constraint_slews
    dict set result runs $runs
    dict set result cycles_per_load [expr {[llength $placed] - 1}]
    dict set result times $times
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}

# The data arcs of a cell with n pairs have n 2^n side states, so only the
# middle slew holds them all: a first transient at the middle point finds
# the slowest cycle of every data arc, and the other slews run those alone,
# beside every CLK cycle.  Returns {trigger-pin high} of each kept cycle.
proc jidra::char::side_states {sessionVar description slew load wait vdd} {
    upvar 1 $sessionVar session
    set cycles [delay_cycles $description $slew $wait]
    lassign [place [concat [lrange $cycles 0 0] $cycles] 0.5] placed end
    set probes {}
    set marks {}
    foreach cycle [lrange $placed 1 end] {
        lappend marks [cycle_probes probes $cycle $description $vdd]
    }
    set commands {}
    foreach output [dict get $description outputs] {
        lappend commands "alter cl_[node $output] = [format %.6gp $load]"
    }
    jidra::sim::send session [join $commands \n]
    set values [transient session $description $placed $end $vdd $probes]
    set figures_list {}
    foreach cycle [lrange $placed 1 end] mark $marks {
        lappend figures_list [cycle_figures $cycle $mark $values $vdd $load]
    }
    return [slowest_states $figures_list]
}

# the trigger and side state of the slowest cycle of every data arc
proc jidra::char::slowest_states {figures_list} {
    set keep {}
    dict for {key arc} [slowest $figures_list] {
        lassign $key output related edge
        if {$related eq "CLK" || [dict get $arc kind] ne "last"} continue
        lappend keep [list $related [dict get $arc high]]
    }
    return [lsort -unique $keep]
}

proc jidra::char::kept {cycle keep} {
    if {[dict get $cycle kind] ne "last"} {
        return 1
    }
    return [expr {[list [lindex [dict get $cycle trigger] 0] [dict get $cycle high]] in $keep}]
}

# tables of every arc, energy and pin from the figures of every cycle;
# per_load is a list (by load) of dicts slew index -> figures of each cycle
proc jidra::char::reduce {description per_load} {
    variable slews
    variable loads
    set arcs [dict create]
    set energy [dict create]
    set charges [dict create]
    set pin_energy [dict create]
    set cycles [dict create]
    set ns [llength $slews]
    set nl [llength $loads]
    if {[llength $per_load] != $nl} {
        error "figures for [llength $per_load] loads where the grid has $nl"
    }
    foreach by_slew $per_load li [lsearch -all $loads *] {
        for {set si 0} {$si < $ns} {incr si} {
            if {![dict exists $by_slew $si]} {
                error "no cycle measured at slew [lindex $slews $si] ns and load [lindex $loads $li] pF"
            }
            set figures_list [dict get $by_slew $si]
            dict for {key arc} [slowest $figures_list] {
                dict set arcs $key $si $li $arc
            }
            foreach figures $figures_list {
                if {[dict get $figures kind] eq "clk"} {
                    set output [dict get $figures output]
                    dict lappend energy [list $output rise $si $li] [dict get $figures rise_energy]
                    dict lappend energy [list $output fall $si $li] [dict get $figures fall_energy]
                }
                dict lappend cycles [list $si $li] $figures
                if {$li != $nl / 2} continue
                foreach entry [dict get $figures pins] {
                    if {$si == $ns / 2} {
                        dict lappend charges [list [dict get $entry pin] [dict get $entry dir]] [dict get $entry charge]
                    }
                }
                # the CLK cycles hold every vector at every slew
                if {[dict get $figures kind] ne "clk"} continue
                foreach entry [dict get $figures pins] {
                    set pin [dict get $entry pin]
                    set dir [dict get $entry dir]
                    if {[dict exists $entry energy] && ![dict get $entry trigger]} {
                        dict lappend pin_energy [list $pin $dir $si] [dict get $entry energy]
                    }
                }
            }
        }
    }

    # tables: rows by slew, columns by load
    set tables {}
    dict for {key by_slew} $arcs {
        set delay {}
        set transition {}
        set states {}
        for {set si 0} {$si < $ns} {incr si} {
            set row_d {}
            set row_t {}
            for {set li 0} {$li < $nl} {incr li} {
                if {![dict exists $by_slew $si $li]} {
                    error "arc $key has no figure at slew [lindex $slews $si] ns and load [lindex $loads $li] pF"
                }
                set arc [dict get $by_slew $si $li]
                lappend row_d [dict get $arc delay]
                lappend row_t [dict get $arc transition]
                lappend states [dict get $arc high]
            }
            lappend delay $row_d
            lappend transition $row_t
        }
        lassign $key output related edge
        lappend tables [dict create output $output related $related edge $edge \
            delay $delay transition $transition \
            states [lsort -unique $states]]
    }

    set power [dict create]
    foreach output [dict get $description outputs] {
        foreach edge {rise fall} {
            set table {}
            for {set si 0} {$si < $ns} {incr si} {
                set row {}
                for {set li 0} {$li < $nl} {incr li} {
                    set key [list $output $edge $si $li]
                    if {![dict exists $energy $key]} {
                        error "no evaluation of $output measured at slew [lindex $slews $si] ns and load [lindex $loads $li] pF"
                    }
                    lappend row [mean [dict get $energy $key]]
                }
                lappend table $row
            }
            dict set power $output $edge $table
        }
    }

    set pins [dict create]
    foreach pin [dict get $description inputs] {
        foreach dir {rise fall} {
            if {![dict exists $charges [list $pin $dir]]} {
                error "no $dir edge of $pin was measured"
            }
            dict set pins $pin ${dir}_charge [mean [dict get $charges [list $pin $dir]]]
            set row {}
            for {set si 0} {$si < $ns} {incr si} {
                set key [list $pin $dir $si]
                if {[dict exists $pin_energy $key]} {
                    lappend row [mean [dict get $pin_energy $key]]
                }
            }
            if {[llength $row] == $ns} {
                dict set pins $pin ${dir}_energy $row
            }
        }
    }
    return [dict create arcs $tables power $power pins $pins cycles $cycles]
}

# per pin, the side state whose search needed the greatest offset
proc jidra::char::slowest_sides {done} {
    set best [dict create]
    set sides [dict create]
    foreach search $done {
        set pin [dict get $search pin]
        if {![dict exists $best $pin] || [dict get $search hi] > [dict get $best $pin]} {
            dict set best $pin [dict get $search hi]
            dict set sides $pin [list [dict get $search high] [dict get $search output]]
        }
    }
    return $sides
}

proc jidra::char::same_search {a b} {
    foreach key {pin kind clock_slew data_slew high} {
        if {[dict get $a $key] ne [dict get $b $key]} {
            return 0
        }
    }
    return 1
}

# the searches of every constraint of the cell, with their brackets; for a
# precharged cell, without SIDES every side state of each pin at the middle
# point, with SIDES (pin -> {high output}) that state at every point
proc jidra::char::constraint_searches {description result {sides {}}} {
    variable slews
    variable loads
    variable constraint_slews
    variable constraint_load
    variable gap
    set li [lsearch -exact -real $loads $constraint_load]
    set middle [expr {[llength $slews] / 2}]
    set searches {}
    foreach clock_slew $constraint_slews {
        foreach data_slew $constraint_slews {
            set r1 [ramp $clock_slew]
            set r2 [ramp $data_slew]
            set si [lsearch -exact -real $slews $data_slew]
            set ci [lsearch -exact -real $slews $clock_slew]
            if {$si < 0 || $ci < 0} {
                error "constraint slews must lie on the slew grid"
            }
            set lo [expr {-($r1 + $r2) / 2.0 - $gap}]
            if {[dict get $description kind] eq "precharged"} {
                set inputs [concat {*}[dict get $description pairs]]
                foreach pin $inputs {
                    if {$sides eq ""} {
                        # every side state, at the table's middle point only
                        set middle_slew [lindex $constraint_slews [expr {[llength $constraint_slews] / 2}]]
                        if {$clock_slew != $middle_slew || $data_slew != $middle_slew} continue
                        set states {}
                        foreach figures [dict get $result cycles [list $middle $li]] {
                            if {[dict get $figures related] eq $pin} {
                                lappend states [list [dict get $figures high] [dict get $figures output]]
                            }
                        }
                        if {![llength $states]} {
                            error "$pin is never the last input of a measured cycle"
                        }
                    } else {
                        set states [list [dict get $sides $pin]]
                    }
                    foreach state $states {
                        lassign $state high output
                        # a bracket that surely works: the pin's latest full
                        # level at this slew, in any side state measured there
                        set reach {}
                        foreach figures [dict get $result cycles [list $si $li]] {
                            if {[dict get $figures related] eq $pin
                                    && ($reach eq "" || [dict get $figures rise_full] > $reach)} {
                                set reach [dict get $figures rise_full]
                            }
                        }
                        if {$reach eq ""} {
                            error "$pin is never the last input at slew $data_slew ns"
                        }
                        set reach [expr {1.5 * $reach}]
                        lappend searches [dict create name "$pin setup to CLK fall at $clock_slew/$data_slew ns with {$high}" \
                            kind setup_falling pin $pin edge rise clock_slew $clock_slew data_slew $data_slew \
                            high $high output $output lo $lo hi [expr {$reach + $r1 / 2.0 + $gap}]]
                    }
                }
            } else {
                set outputs [dict get $description outputs]
                foreach kind {setup_rising hold_rising} {
                    foreach from {0 1} {
                        set expect [expr {$kind eq "setup_rising" ? !$from : $from}]
                        set output [lindex $outputs [expr {$expect ? 0 : 1}]]
                        set reference {}
                        foreach arc [dict get $result arcs] {
                            if {[dict get $arc output] eq $output && [dict get $arc related] eq "CLK"
                                    && [dict get $arc edge] eq "rise"} {
                                set reference [lindex [dict get $arc delay] $ci $li]
                            }
                        }
                        if {$reference eq ""} {
                            error "no CLK arc to $output for the reference delay"
                        }
                        set hi [expr {($r1 + $r2) / 2.0 + $gap + ($kind eq "hold_rising" ? 2.0 * $reference : 0.5)}]
                        lappend searches [dict create name "A $kind from $from at $clock_slew/$data_slew ns" \
                            kind $kind pin [dict get $description single] edge [expr {$from ? "fall" : "rise"}] \
                            from $from clock_slew $clock_slew data_slew $data_slew \
                            reference $reference lo $lo hi $hi]
                    }
                }
            }
        }
    }
    return $searches
}

# constraint tables: rows by CLK slew, columns by data slew; each entry is
# the least offset found to work, a setup to the falling edge with its guard
proc jidra::char::constraint_tables {done} {
    variable constraint_slews
    variable guard
    lassign $guard least share
    set groups [dict create]
    foreach search $done {
        set key [list [dict get $search pin] [dict get $search kind] [dict get $search edge]]
        set value [dict get $search hi]
        if {[dict get $search kind] eq "setup_falling"} {
            set value [expr {$value + max($least, $share * abs($value))}]
        }
        dict set groups $key [list [dict get $search clock_slew] [dict get $search data_slew]] $value
    }
    set tables {}
    dict for {key entries} $groups {
        set table {}
        foreach clock_slew $constraint_slews {
            set row {}
            foreach data_slew $constraint_slews {
                set k [list $clock_slew $data_slew]
                if {![dict exists $entries $k]} {
                    error "constraint $key has no value at $clock_slew/$data_slew ns"
                }
                lappend row [dict get $entries $k]
            }
            lappend table $row
        }
        lassign $key pin kind edge
        lappend tables [dict create pin $pin kind $kind edge $edge values $table]
    }
    return $tables
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::char::main {argv} {
    if {[llength $argv] != 7} {
        error "usage: tclsh char/char.tcl TABLE NETLIST LEF CELL CORNER RUNDIR OUT"
    }
    lassign $argv table netlist lef cell corner rundir out
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set result [characterise $table $netlist $lef $cell $corner $rundir]
    dict unset result cycles
    file mkdir [file dirname $out]
    set handle [open $out.tmp w]
    puts $handle "# Generated by char/char.tcl: $cell at $corner, from $netlist"
    dict for {key value} $result {
        puts $handle [list $key $value]
    }
    close $handle
    file rename -force $out.tmp $out
    puts "$cell $corner: [dict get $result runs] ngspice runs in one process, [dict get $result seconds] s"
}

if {[info exists argv0] && [file tail $argv0] eq "char.tcl"} {
    if {[catch {jidra::char::main $argv} message]} {
        puts stderr "char.tcl: $message"
        exit 1
    }
}
