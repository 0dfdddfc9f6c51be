#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# energy.tcl    writes the energy deck of one jidra cell, or of the kit's cells
# ----------------------------------------------------------------------------
#
# usage: tclsh bench/energy.tcl TABLE CELL OUT
#        tclsh bench/energy.tcl TABLE kit OUT
#
# A jidra cell's deck holds every arrival scenario and load of that cell, so
# that each cell is one signoff bench and one ngspice session per corner.
# Any cell of the table has a deck; the Makefile writes one per cell of the
# library.

namespace eval jidra::energy {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the cell table is read as the Verilog writer reads it, and ports as the
# characteriser reads them
source [file join $jidra::energy::root char verilog.tcl]
source [file join $jidra::energy::root sim ngspice.tcl]

# ----------------------------------------------------------------------------
# The kit's cells
# ----------------------------------------------------------------------------

# name, inputs, outputs; port order from the kit's SPICE netlist
set jidra::energy::kit {
    {sky130_fd_sc_hd__xor2_1   {A B}       {X}}
    {sky130_fd_sc_hd__maj3_1   {A B C}     {X}}
    {sky130_fd_sc_hd__fa_1     {A B CIN}   {COUT SUM}}
}

# the inverter of the hand calculation, in every jidra cell's deck
set jidra::energy::inverter {sky130_fd_sc_hd__inv_1 A Y}

# ----------------------------------------------------------------------------
# Timing, in ns, and loads, in fF
# ----------------------------------------------------------------------------

namespace eval jidra::energy {
    variable period    4.0    ;# CLK period, high for half of it
    variable first     2.0    ;# CLK rises through 50% at first + k period
    variable clk_edge  0.05   ;# CLK rise and fall, 0 to 100%
    variable ramp      0.1    ;# input edges, 0 to 100%
    variable rise      0.3    ;# inputs rise after CLK rises
    variable late      0.5    ;# the last pair, later still
    variable fall      0.2    ;# inputs fall after CLK falls
    variable setup     0.5    ;# dr_enc_1: A before the rising edge
    variable inside    1.0    ;# dr_enc_1: A changes after the rising edge
    variable pulse     1.0    ;# inverter and pin check input high time
    variable warmup    2      ;# cycles before the first measured one
    variable checked   4      ;# inverter and pin check cycles measured
    variable tail      1.0    ;# transient past the last window
    variable step      0.01   ;# largest time step

    variable loads     {0.5 15}
    variable kit_loads {5 15}
    variable inv_loads {0 15 30}
}

# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

# de Bruijn sequence of order 2 over SIZE symbols: read cyclically, every
# ordered pair of symbols follows each other exactly once
proc jidra::energy::debruijn {size} {
    if {![string is integer -strict $size] || $size < 1} {
        error "de Bruijn order needs a whole number of symbols, got '$size'"
    }
    variable db_a     [lrepeat 3 0]
    variable db_out   {}
    variable db_size  $size
    debruijn_step 1 1
    return $db_out
}

proc jidra::energy::debruijn_step {t p} {
    variable db_a
    variable db_out
    variable db_size
    if {$t > 2} {
        if {2 % $p == 0} {
            lappend db_out {*}[lrange $db_a 1 $p]
        }
        return
    }
    lset db_a $t [lindex $db_a [expr {$t - $p}]]
    debruijn_step [expr {$t + 1}] $p
    for {set j [expr {[lindex $db_a [expr {$t - $p}]] + 1}]} {$j < $db_size} {incr j} {
        lset db_a $t $j
        debruijn_step [expr {$t + 1}] $t
    }
}

# the cycles of one instance: the last warm-up symbols of the cyclic
# sequence, then the whole sequence, so that window k holds the pair
# (cycle k - 1, cycle k) for every measured k
proc jidra::energy::cycles {size} {
    variable warmup
    set sequence [debruijn $size]
    return [concat [lrange $sequence end-[expr {$warmup - 1}] end] $sequence]
}

# bit of input I (0 is the first input) in vector V of N inputs
proc jidra::energy::bit {v i n} {
    expr {($v >> ($n - 1 - $i)) & 1}
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

proc jidra::energy::clock_rise {c} {
    variable first
    variable period
    expr {$first + $c * $period}
}

# PWL of a level that starts at INITIAL and moves to each new level of
# EVENTS {time level ...} with its 50% point at that time
proc jidra::energy::pwl {initial events} {
    variable ramp
    set half [expr {$ramp / 2.0}]
    set level $initial
    set points [list 0 [volts $level]]
    foreach {t next} $events {
        if {$next == $level} {
            continue
        }
        lappend points [ns [expr {$t - $half}]] [volts $level] \
                       [ns [expr {$t + $half}]] [volts $next]
        set level $next
    }
    return "pwl($points)"
}

proc jidra::energy::ns {t} {
    return [format %.4gn $t]
}

proc jidra::energy::ps {t} {
    return [format %.4gp [expr {$t * 1000.0}]]
}

proc jidra::energy::volts {level} {
    expr {$level ? "{vdd}" : "0"}
}

# events of one rail of a return-to-zero pair: up in each cycle whose
# vector gives it, down after CLK falls
proc jidra::energy::rail_events {cycles i n value delay} {
    variable period
    variable fall
    set events {}
    set c 0
    foreach v $cycles {
        if {[bit $v $i $n] == $value} {
            set t [clock_rise $c]
            lappend events [expr {$t + $delay}] 1 \
                           [expr {$t + $period / 2.0 + $fall}] 0
        }
        incr c
    }
    return $events
}

# events of a single-rail input that holds its value for a whole cycle,
# moving to the value of cycle c at the time OFFSET after rise c
proc jidra::energy::level_events {cycles i n offset} {
    set events {}
    set c 0
    foreach v $cycles {
        lappend events [expr {[clock_rise $c] + $offset}] [bit $v $i $n]
        incr c
    }
    return $events
}

# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------

# one entry per scenario of a jidra cell: the input nodes with their
# waveforms, the dual-rail and the single-rail pins, and the cycles.  A
# single-rail pin carries the offset from CLK's rise at which the edge of
# each cycle starts, so that its charge is counted in its own cycle.
proc jidra::energy::cell_scenarios {table cell} {
    variable loads
    variable rise
    variable late
    variable setup
    variable inside
    variable period
    variable ramp
    variable root

    if {![dict exists $table $cell]} {
        error "$cell: not in the cell table"
    }
    set spec    [dict get $table $cell]
    set kind    [jidra::verilog::field $cell $spec kind]
    set inputs  [jidra::verilog::field $cell $spec inputs]
    set outputs [jidra::verilog::field $cell $spec outputs]
    set ports   [jidra::sim::subckt_ports [file join $root cells $cell $cell.cdl] $cell]

    set result {}
    if {$kind eq "precharged"} {
        set pairs {}
        foreach pair [jidra::verilog::field $cell $spec pairs] {
            if {[lindex $pair 0] in $inputs} {
                lappend pairs $pair
            }
        }
        set n [llength $pairs]
        if {$n == 0} {
            error "$cell: no input pair"
        }
        set names [list together]
        foreach pair $pairs {
            lappend names [string tolower [lindex $pair 0]]_last
        }
        set cycles [cycles [expr {1 << $n}]]
        set rails [concat {*}$pairs]
        foreach name $names {
            set waves {}
            set i 0
            foreach pair $pairs {
                set delay $rise
                if {$name eq "[string tolower [lindex $pair 0]]_last"} {
                    set delay [expr {$rise + $late}]
                }
                lassign $pair true complement
                dict set waves $true \
                    [pwl 0 [rail_events $cycles $i $n 1 $delay]]
                dict set waves $complement \
                    [pwl 0 [rail_events $cycles $i $n 0 $delay]]
                incr i
            }
            lappend result [dict create cell $cell scenario $name \
                inputs [lmap pair $pairs {lindex $pair 0}] \
                ports $ports waves $waves outputs $outputs \
                rails $rails singles {} \
                cycles $cycles loads $loads clock CLK]
        }
    } elseif {$kind eq "sampler"} {
        set clock [jidra::verilog::field $cell $spec clock]
        set data [lsearch -all -inline -not -exact $inputs $clock]
        if {[llength $data] != 1} {
            error "$cell: a sampler on the bench has one data input, got '$data'"
        }
        set cycles [cycles 2]
        foreach {name offset} [list before [expr {-$setup}] \
                                    inside [expr {$inside - $period}]] {
            set waves [dict create $data \
                [pwl [bit [lindex $cycles 0] 0 1] [level_events $cycles 0 1 $offset]]]
            lappend result [dict create cell $cell scenario $name \
                inputs $data ports $ports waves $waves outputs $outputs \
                rails {} singles [list $data [expr {$offset - $ramp / 2.0}]] \
                cycles $cycles loads $loads clock $clock]
        }
    } else {
        error "$cell: kind '$kind' has no energy scenario"
    }
    return $result
}

# one entry per kit cell, one input change per cycle
proc jidra::energy::kit_scenarios {} {
    variable kit
    variable kit_loads
    variable rise
    variable ramp
    set netlist [kit_netlist]
    set result {}
    foreach entry $kit {
        lassign $entry cell inputs outputs
        set ports [jidra::sim::subckt_ports $netlist $cell]
        set n [llength $inputs]
        set cycles [cycles [expr {1 << $n}]]
        set waves {}
        set singles {}
        set i 0
        foreach pin $inputs {
            set initial [bit [lindex $cycles 0] $i $n]
            dict set waves $pin [pwl $initial [level_events $cycles $i $n $rise]]
            lappend singles $pin [expr {$rise - $ramp / 2.0}]
            incr i
        }
        lappend result [dict create cell $cell scenario change inputs $inputs \
            ports $ports waves $waves outputs $outputs rails {} singles $singles \
            cycles $cycles loads $kit_loads clock ""]
    }
    return $result
}

proc jidra::energy::kit_netlist {} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk $::env(PDK_ROOT)
    }
    return [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

# node of port PIN of scenario or instance INDEX
proc jidra::energy::node {prefix index pin} {
    return "${prefix}${index}_[string tolower $pin]"
}

# the instance line: supplies to its own source, wells with them, and each
# pin in SENSED through its own 0 V source from the node that DRIVES maps
# it to; the other inputs straight to their nodes
proc jidra::energy::instance {k ports outputs cell drives sensed} {
    set nodes {}
    set lines {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB        {lappend nodes p$k}
            VGND - VNB        {lappend nodes 0}
            default {
                if {$port in $outputs} {
                    lappend nodes [node o $k $port]
                } elseif {![dict exists $drives $port]} {
                    error "$cell: port $port has no driver on the bench"
                } elseif {$port in $sensed} {
                    lappend lines [format "v%s %s %s 0" [node q $k $port] \
                        [dict get $drives $port] [node q $k $port]]
                    lappend nodes [node q $k $port]
                } else {
                    lappend nodes [dict get $drives $port]
                }
            }
        }
    }
    lappend lines [format "vp%d p%d 0 {vdd}" $k $k] "x$k [join $nodes { }] $cell"
    return $lines
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc jidra::energy::deck {table target} {
    variable period
    variable first
    variable clk_edge
    variable warmup
    variable tail
    variable step
    variable checked

    if {$target eq "kit"} {
        set scenarios [kit_scenarios]
        set title "the kit's cells, printed beside the jidra cells"
        set sources "the kit's netlist"
    } else {
        set scenarios [cell_scenarios $table $target]
        set title "$target in every arrival scenario and at both loads, and the inverter of the hand calculation"
        set sources "cells/table.tcl, the schematic and the kit's netlist"
    }

    set lines {}
    set logs {}
    set spans {}
    set currents {}
    set levels [list clk]
    set longest 0

    lappend lines \
        "* energy_$target.sp: generated by bench/energy.tcl from $sources" \
        "* ----------------------------------------------------------------------------" \
        "* energy_$target.sp    energy per cycle of $title (signoff bench)" \
        "* ----------------------------------------------------------------------------" \
        "" \
        "* clock, supply reference and a held low level" \
        [format "vclk clk 0 pulse(0 {vdd} %s %s %s %s %s)" \
            [ns [expr {$first - $clk_edge / 2.0}]] [ns $clk_edge] [ns $clk_edge] \
            [ns [expr {$period / 2.0 - $clk_edge}]] [ns $period]] \
        "vref ref 0 {vdd}" \
        "vzero zero 0 0"

    set k 0
    set s 0
    foreach entry $scenarios {
        incr s
        dict with entry {}
        set longest [expr {max($longest, [llength $cycles])}]

        lappend lines "" "* $cell, [string map {_ { }} $scenario]"
        set drives [dict create]
        dict for {pin wave} $waves {
            lappend lines {*}[wrap "v[node s $s $pin] [node s $s $pin] 0" $wave]
            dict set drives $pin [node s $s $pin]
            lappend levels [node s $s $pin]
        }
        set sensed [dict keys $waves]
        if {$clock ne ""} {
            dict set drives $clock clk
            lappend sensed $clock
        }
        foreach load $loads {
            incr k
            lappend lines {*}[instance $k $ports $outputs $cell $drives $sensed]
            foreach pin $outputs {
                lappend lines [format "c%s %s 0 %gf" [node o $k $pin] [node o $k $pin] $load]
            }
            lappend logs "echo instance $k $cell $scenario $load [join $inputs { }]" \
                "echo sequence $k [join $cycles { }]" \
                "echo cycles $k $warmup [expr {[llength $cycles] - 1}]"
            lappend currents vp$k
            if {$clock ne ""} {
                lappend logs "echo sense $k clock $clock clk"
                lappend currents v[node q $k $clock]
            }
            foreach pin $rails {
                lappend logs "echo sense $k rail $pin [node s $s $pin]"
                lappend currents v[node q $k $pin]
            }
            foreach {pin offset} $singles {
                lappend logs [format "echo sense %d single %s %s %ge-9" $k $pin [node s $s $pin] $offset]
                lappend currents v[node q $k $pin]
            }
            lappend spans $k $warmup [expr {[llength $cycles] - 1}]
        }
    }

    # a jidra cell's deck checks the measure that it uses: signoff binds no
    # row to a deck that holds only kit cells
    if {$target ne "kit"} {
        lappend lines {*}[pin_lines $table $target k logs spans currents levels]
        lappend lines {*}[inverter_lines k logs spans currents levels]
    }

    # control
    set stop [expr {$first + max($longest, $warmup + $checked + 1) * $period + $tail}]
    lappend lines "" ".control" "set num_threads = 1" \
        "let vsup = @vref\[dc\]" \
        "tran [ps $step] [ns $stop] 0 [ps $step]" \
        "let tend = time\[length(time) - 1\]" \
        "echo supply \$&vsup" \
        "echo end \$&tend" \
        [format "echo window %ge-9 %ge-9 %d" $first $period $warmup] \
        {*}$logs

    # every level and current, for the trapezoidal integrals of bench/ned.tcl
    lappend lines "set wr_singlescale" "set wr_vecnames"
    set vectors [concat [lmap node [lsort -unique $levels] {format "v(%s)" $node}] \
                        [lmap source $currents {format "i(%s)" $source}]]
    lappend lines {*}[wrap_vectors "wrdata supply.txt" $vectors]

    # ngspice's own integral of the VPWR windows, from the timing above
    lappend lines "" "* second integration"
    foreach {k from to} $spans {
        lappend lines {*}[window_loop $k $from [expr {$to + 1}]]
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

# the inverter of the hand calculation, its input high once per cycle
proc jidra::energy::inverter_lines {kVar logsVar spansVar currentsVar levelsVar} {
    upvar 1 $kVar k $logsVar logs $spansVar spans $currentsVar currents $levelsVar levels
    variable inverter
    variable inv_loads
    variable warmup
    variable checked
    lassign $inverter cell in out
    set ports [jidra::sim::subckt_ports [kit_netlist] $cell]
    set lines [list "" "* $cell, high once per cycle" [pulse_source s0_[string tolower $in]]]
    lappend levels s0_[string tolower $in]
    foreach load $inv_loads {
        incr k
        lappend lines {*}[instance $k $ports [list $out] $cell \
                [dict create $in s0_[string tolower $in]] {}] \
            [format "c%s %s 0 %gf" [node o $k $out] [node o $k $out] $load]
        set last [expr {$warmup + $checked - 1}]
        lappend logs "echo check $k $cell $load" "echo cycles $k $warmup $last"
        lappend currents vp$k
        lappend spans $k $warmup $last
    }
    return $lines
}

# the pin checks of a cell: the first data input high once per cycle with
# CLK held low, and for a precharged cell CLK running with every input rail
# held low, so that no evaluation discharges a node.  A precharged cell's
# data input is also pulsed while CLK is high, because its inner nodes are
# precharged and the pin's gate then faces a channel that depends on CLK;
# the Liberty averages both kinds of edge, and so does the measure.  A
# sampler evaluates in every cycle, so its CLK has no check.
proc jidra::energy::pin_lines {table cell kVar logsVar spansVar currentsVar levelsVar} {
    upvar 1 $kVar k $logsVar logs $spansVar spans $currentsVar currents $levelsVar levels
    variable root
    variable warmup
    variable checked
    set spec    [dict get $table $cell]
    set kind    [jidra::verilog::field $cell $spec kind]
    set inputs  [jidra::verilog::field $cell $spec inputs]
    set outputs [jidra::verilog::field $cell $spec outputs]
    set ports   [jidra::sim::subckt_ports [file join $root cells $cell $cell.cdl] $cell]
    set data    [lindex [lsearch -all -inline -not -exact $inputs CLK] 0]
    set level   pin_[string tolower $data]
    set last    [expr {$warmup + $checked - 1}]

    set checks [list $data $level zero]
    set title "$data with CLK low"
    if {$kind eq "precharged"} {
        set checks [concat [list CLK clk zero] $checks [list $data $level clk]]
        set title "CLK with the inputs low, $title, $data with CLK high"
    }
    set lines [list "" "* $cell, pin checks: $title" [pulse_source $level]]
    lappend levels $level
    foreach pin $inputs {
        dict set held $pin zero
    }
    foreach {pin drive clock} $checks {
        incr k
        set drives $held
        if {$pin ne "CLK"} {
            dict set drives CLK $clock
        }
        dict set drives $pin $drive
        set sensed {}
        dict for {driven node} $drives {
            if {$node ne "zero"} {
                lappend sensed $driven
            }
        }
        lappend lines {*}[instance $k $ports $outputs $cell $drives $sensed]
        foreach out $outputs {
            lappend lines [format "c%s %s 0 0.5f" [node o $k $out] [node o $k $out]]
        }
        lappend logs "echo pincheck $k $cell $pin $drive" "echo cycles $k $warmup $last"
        lappend currents v[node q $k $pin]
    }
    return $lines
}

# a source high once per cycle, rising 0.3 ns after CLK
proc jidra::energy::pulse_source {name} {
    variable first
    variable rise
    variable ramp
    variable pulse
    variable period
    return [format "v%s %s 0 pulse(0 {vdd} %s %s %s %s %s)" $name $name \
        [ns [expr {$first + $rise - $ramp / 2.0}]] [ns $ramp] [ns $ramp] \
        [ns [expr {$pulse - $ramp}]] [ns $period]]
}

# a source line, its PWL points four pairs to a line
proc jidra::energy::wrap {head wave} {
    if {![regexp {^pwl\((.*)\)$} $wave -> points]} {
        return [list "$head $wave"]
    }
    set lines {}
    set line "$head pwl("
    set count 0
    foreach {t v} $points {
        if {$count > 0 && $count % 4 == 0} {
            lappend lines $line
            set line "+"
        }
        append line " $t $v"
        incr count
    }
    lappend lines "$line )"
    return $lines
}

# a control line with many vectors, continued eight to a line
proc jidra::energy::wrap_vectors {head vectors} {
    set lines {}
    set line $head
    set count 0
    foreach vector $vectors {
        if {$count > 0 && $count % 8 == 0} {
            lappend lines $line
            set line "+"
        }
        append line " $vector"
        incr count
    }
    lappend lines $line
    return $lines
}

# energy in fJ of the windows FROM to TO - 1 of instance K, from ngspice's
# cumulative trapezoid of its supply current; the window of cycle c runs
# from first + c period to first + (c + 1) period
proc jidra::energy::window_loop {k from to} {
    variable first
    variable period
    return [list \
        "let q = integ(i(vp$k))" \
        "let k = $from" \
        "while k < $to" \
        [format "  let t1 = %ge-9 + %ge-9 * k" $first $period] \
        [format "  let t2 = t1 + %ge-9" $period] \
        "  meas tran q1 find q at=\$&t1 > /dev/null" \
        "  meas tran q2 find q at=\$&t2 > /dev/null" \
        "  let e = -1e15 * vsup * (q2 - q1)" \
        "  echo integ $k \$&k \$&e" \
        "  let k = k + 1" \
        "end"]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::energy::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: tclsh bench/energy.tcl TABLE CELL|kit OUT"
    }
    lassign $argv table_path target out
    set text [deck [jidra::verilog::load $table_path] $target]
    file mkdir [file dirname $out]
    set handle [open $out.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jidra::energy::main $argv} message]} {
        puts stderr "energy.tcl: $message"
        exit 1
    }
}
