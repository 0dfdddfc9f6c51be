#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# energy.tcl    writes the energy deck of every cell on the bench
# ----------------------------------------------------------------------------
#
# usage: tclsh bench/energy.tcl TABLE OUT

namespace eval jidra::energy {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the cell table is read as the Verilog writer reads it, and ports as the
# characteriser reads them
source [file join $jidra::energy::root char verilog.tcl]
source [file join $jidra::energy::root sim ngspice.tcl]

# ----------------------------------------------------------------------------
# Cells on the bench
# ----------------------------------------------------------------------------

# jidra cells take their pins and kind from the cell table and their port
# order from the schematic's .SUBCKT line
set jidra::energy::cells {
    dr_and2_1
    dr_enc_1
}

# kit cells: name, inputs, outputs; port order from the kit's SPICE netlist
set jidra::energy::kit {
    {sky130_fd_sc_hd__xor2_1   {A B}       {X}}
    {sky130_fd_sc_hd__maj3_1   {A B C}     {X}}
    {sky130_fd_sc_hd__fa_1     {A B CIN}   {COUT SUM}}
}

# the inverter of the hand calculation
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
    variable pulse     1.0    ;# inverter input high time
    variable warmup    2      ;# cycles before the first measured one
    variable checked   4      ;# inverter cycles measured
    variable tail      1.0    ;# transient past the last window
    variable step      0.01   ;# largest time step

    variable loads     {0.5 15}
    variable kit_loads {5 15}
    variable inv_loads {0 15 30}
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

proc jidra::energy::field {cell spec key} {
    if {![dict exists $spec $key]} {
        error "$cell: the table gives no '$key'"
    }
    return [dict get $spec $key]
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
# Instances
# ----------------------------------------------------------------------------

# one entry per cell and scenario: the input nodes with their waveforms
# and the instances at each load
proc jidra::energy::scenarios {table} {
    variable cells
    variable kit
    variable loads
    variable kit_loads
    variable rise
    variable late
    variable setup
    variable inside
    variable period
    variable root

    set result {}
    foreach cell $cells {
        if {![dict exists $table $cell]} {
            error "$cell: not in the cell table"
        }
        set spec   [dict get $table $cell]
        set kind   [field $cell $spec kind]
        set ports  [jidra::sim::subckt_ports [file join $root cells $cell $cell.cdl] $cell]
        set inputs [field $cell $spec inputs]
        set outputs [field $cell $spec outputs]

        if {$kind eq "precharged"} {
            set pairs {}
            foreach pair [field $cell $spec pairs] {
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
                    cycles $cycles loads $loads clock CLK]
            }
        } elseif {$kind eq "sampler"} {
            set clock [field $cell $spec clock]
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
                    cycles $cycles loads $loads clock $clock]
            }
        } else {
            error "$cell: kind '$kind' has no energy scenario"
        }
    }

    set netlist [kit_netlist]
    foreach entry $kit {
        lassign $entry cell inputs outputs
        set ports [jidra::sim::subckt_ports $netlist $cell]
        set n [llength $inputs]
        set cycles [cycles [expr {1 << $n}]]
        set waves {}
        set i 0
        foreach pin $inputs {
            set initial [bit [lindex $cycles 0] $i $n]
            dict set waves $pin [pwl $initial [level_events $cycles $i $n $rise]]
            incr i
        }
        lappend result [dict create cell $cell scenario change inputs $inputs \
            ports $ports waves $waves outputs $outputs cycles $cycles \
            loads $kit_loads clock ""]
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

# node of port PIN in scenario S or instance K
proc jidra::energy::node {prefix index pin} {
    return "${prefix}${index}_[string tolower $pin]"
}

# the instance line: supplies to its own source, wells with them
proc jidra::energy::instance {k s ports clock outputs cell} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB        {lappend nodes p$k}
            VGND - VNB        {lappend nodes 0}
            default {
                if {$port eq $clock} {
                    lappend nodes clk
                } elseif {$port in $outputs} {
                    lappend nodes [node o $k $port]
                } else {
                    lappend nodes [node s $s $port]
                }
            }
        }
    }
    return "x$k [join $nodes { }] $cell"
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc jidra::energy::deck {table} {
    variable period
    variable first
    variable clk_edge
    variable warmup
    variable tail
    variable step
    variable inverter
    variable inv_loads
    variable checked
    variable rise
    variable pulse
    variable ramp

    set scenarios [scenarios $table]
    set lines {}
    set measures {}
    set longest 0

    lappend lines \
        "* energy.sp: generated by bench/energy.tcl from cells/table.tcl, the schematics and the kit's netlist" \
        "* ----------------------------------------------------------------------------" \
        "* energy.sp    energy per cycle of every cell on the bench (signoff bench)" \
        "* ----------------------------------------------------------------------------" \
        "" \
        "* clock and supply reference" \
        [format "vclk clk 0 pulse(0 {vdd} %s %s %s %s %s)" \
            [ns [expr {$first - $clk_edge / 2.0}]] [ns $clk_edge] [ns $clk_edge] \
            [ns [expr {$period / 2.0 - $clk_edge}]] [ns $period]] \
        "vref ref 0 {vdd}"

    set k 0
    set s 0
    foreach entry $scenarios {
        incr s
        dict with entry {}
        set count [llength $cycles]
        set longest [expr {max($longest, $count)}]

        lappend lines "" "* $cell, [string map {_ { }} $scenario]"
        dict for {pin wave} $waves {
            lappend lines {*}[wrap "v[node s $s $pin] [node s $s $pin] 0" $wave]
        }
        foreach load $loads {
            incr k
            lappend lines [format "vp%d p%d 0 {vdd}" $k $k] \
                [instance $k $s $ports $clock $outputs $cell]
            foreach pin $outputs {
                lappend lines [format "c%s %s 0 %gf" [node o $k $pin] [node o $k $pin] $load]
            }
            lappend measures [list $k $cell $scenario $load $inputs $cycles]
        }
    }

    # inverter of the hand calculation, its input high once per cycle
    lassign $inverter cell in out
    set ports [jidra::sim::subckt_ports [kit_netlist] $cell]
    lappend lines "" "* $cell, high once per cycle" \
        [format "vs0_%s s0_%s 0 pulse(0 {vdd} %s %s %s %s %s)" \
            [string tolower $in] [string tolower $in] \
            [ns [expr {$first + $rise - $ramp / 2.0}]] [ns $ramp] [ns $ramp] \
            [ns [expr {$pulse - $ramp}]] [ns $period]]
    set checks {}
    foreach load $inv_loads {
        incr k
        lappend lines [format "vp%d p%d 0 {vdd}" $k $k] \
            [instance $k 0 $ports "" [list $out] $cell] \
            [format "c%s %s 0 %gf" [node o $k $out] [node o $k $out] $load]
        lappend checks [list $k $cell $load]
    }

    # control
    set stop [expr {$first + $longest * $period + $tail}]
    lappend lines "" ".control" "set num_threads = 1" \
        "let vsup = @vref\[dc\]" \
        "tran [ps $step] [ns $stop] 0 [ps $step]" \
        "let tend = time\[length(time) - 1\]" \
        "echo supply \$&vsup" \
        "echo end \$&tend" \
        [format "echo window %ge-9 %ge-9 %d" $first $period $warmup]

    # what each supply feeds, and the cycles measured on it
    set spans {}
    foreach entry $measures {
        lassign $entry k cell scenario load inputs cycles
        set last [expr {[llength $cycles] - 1}]
        lappend lines "echo instance $k $cell $scenario $load [join $inputs { }]" \
            "echo sequence $k [join $cycles { }]" \
            "echo cycles $k $warmup $last"
        lappend spans $k $warmup $last
    }
    foreach entry $checks {
        lassign $entry k cell load
        set last [expr {$warmup + $checked - 1}]
        lappend lines "echo check $k $cell $load" "echo cycles $k $warmup $last"
        lappend spans $k $warmup $last
    }

    # every supply current, for the trapezoidal integral of bench/ned.tcl
    set vectors {}
    foreach {k from to} $spans {
        lappend vectors [format "i(vp%d)" $k]
    }
    lappend lines "set wr_singlescale" "set wr_vecnames" \
        "wrdata supply.txt v(clk) [join $vectors { }]"

    # ngspice's own integral of the same windows, from the timing above
    lappend lines "" "* second integration"
    foreach {k from to} $spans {
        lappend lines {*}[window_loop $k $from [expr {$to + 1}]]
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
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
    if {[llength $argv] != 2} {
        error "usage: tclsh bench/energy.tcl TABLE OUT"
    }
    lassign $argv table_path out
    set text [deck [jidra::verilog::load $table_path]]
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
