#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# precharge_fall.tcl    dr_and2_1 precharge with its rails falling with CLK
# ----------------------------------------------------------------------------
#
# usage: tclsh bench/precharge_fall.tcl   (under signoff, from the project root)

namespace eval jidra::precharge_fall {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable cell dr_and2_1

    # rails high in each valid vector and the output that rises, written
    # apart from the cell table
    variable vectors {
        {A_N B_N}  Y_N
        {A   B_N}  Y_N
        {A_N B}    Y_N
        {A   B}    Y
    }

    # middle point of the Liberty's CLK arcs, and the agreement asked of it:
    # within the larger of 5% and 2 ps of this simulation
    variable slew  0.12
    variable load  0.0089
    variable share 0.05
    variable floor 0.002

    # cycle, in ns: rails rise while CLK is low, CLK rises after them and
    # falls once the output has settled, and the rails fall on CLK's ramp
    variable lead     1.0
    variable evaluate 3.0
    variable low      3.0

    # output levels, as shares of VPWR
    variable full  0.9
    variable quiet 0.1
}

source [file join $jidra::precharge_fall::root char libread.tcl]
source [file join $jidra::precharge_fall::root sim ngspice.tcl]

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# the middle value of an index, as jidra::libread::middle takes it
proc jidra::precharge_fall::middle_index {table index} {
    set values [dict get $table $index]
    return [lindex $values [expr {([llength $values] - 1) / 2}]]
}

# cell_fall and fall_transition from CLK of every output, at the middle point
proc jidra::precharge_fall::tables {path} {
    variable cell
    variable slew
    variable load
    set group [jidra::libread::cell [jidra::libread::read $path] $cell]
    set result [dict create]
    foreach output {Y Y_N} {
        set found 0
        foreach timing [jidra::libread::timings [jidra::libread::pin $group $output]] {
            if {[dict get $timing related_pin] ne "CLK"} continue
            foreach name {cell_fall fall_transition} {
                if {![dict exists $timing tables $name]} {
                    error "$output has no $name table from CLK"
                }
                set table [dict get $timing tables $name]
                if {[middle_index $table index_1] != $slew || [middle_index $table index_2] != $load} {
                    error "$output: the middle point of its $name table is not at $slew ns and $load pF"
                }
                dict set result $output $name [jidra::libread::middle $table]
            }
            incr found
        }
        if {$found != 1} {
            error "$output has $found timing groups from CLK, where one is needed"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# A warm-up cycle, then one cycle per vector.  Returns {deck probes cycles
# end}: each cycle is {output other fall}, fall the start of CLK's fall.
proc jidra::precharge_fall::deck {vdd} {
    variable cell
    variable vectors
    variable slew
    variable load
    variable lead
    variable evaluate
    variable low
    set ramp [expr {$slew / 0.6}]
    set waves [dict create]
    foreach pin {A A_N B B_N CLK} {
        dict set waves $pin [list 0 0]
    }
    set probes {}
    set cycles {}
    set t 0.5
    foreach {high output} [concat [lrange $vectors 0 1] $vectors] {
        set other [expr {$output eq "Y" ? "Y_N" : "Y"}]
        set rise [expr {$t + $lead}]
        set fall [expr {$rise + $ramp + $evaluate}]
        dict lappend waves CLK {*}[edge $rise $ramp 0 $vdd] {*}[edge $fall $ramp $vdd 0]
        foreach pin $high {
            dict lappend waves $pin {*}[edge $t $ramp 0 $vdd] {*}[edge $fall $ramp $vdd 0]
        }
        set end [expr {$fall + $ramp + $low}]
        set k [llength $cycles]
        set out [string tolower $output]
        lappend probes "meas tran top$k max v($out) from=${rise}n to=${fall}n"
        lappend probes "meas tran rest$k max v([string tolower $other]) from=${t}n to=${end}n"
        foreach level {0.5 0.8 0.2} {
            set volts [format %.6g [expr {$level * $vdd}]]
            lappend probes "meas tran f[expr {int($level * 100)}]_$k when v($out)=$volts fall=1 td=${fall}n"
        }
        lappend cycles [list $output $other $fall]
        set t $end
    }

    set lines [jidra::sim::bench_head \
        "precharge of $cell with its rails falling as CLK falls" \
        $cell $vdd $waves [format %.6gp $load]]
    lappend lines ".end"
    return [list "[join $lines \n]\n" $probes $cycles $t]
}

proc jidra::precharge_fall::edge {start ramp from to} {
    return [list [format %.6gn $start] $from [format %.6gn [expr {$start + $ramp}]] $to]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Delay and transition of every measured cycle, in ps, from the values
# read; the first cycle warms the cell up.  An output that does not reach
# full level, or another rail that leaves quiet, fails.
proc jidra::precharge_fall::measured {cycles values vdd} {
    variable slew
    variable full
    variable quiet
    set ramp [expr {$slew / 0.6}]
    set result {}
    set k 0
    foreach cycle $cycles {
        lassign $cycle output other fall
        set top  [dict get $values top$k]
        set rest [dict get $values rest$k]
        if {$top < $full * $vdd} {
            error "$output peaks at [format %.4g $top] V in cycle $k, under [expr {$full * 100}]% of VPWR"
        }
        if {$rest > $quiet * $vdd} {
            error "$other reaches [format %.4g $rest] V in cycle $k, over [expr {$quiet * 100}]% of VPWR"
        }
        if {$k > 0} {
            set delay [expr {([dict get $values f50_$k] * 1e9 - ($fall + $ramp / 2.0)) * 1e3}]
            set transition [expr {([dict get $values f20_$k] - [dict get $values f80_$k]) * 1e12}]
            lappend result [list $output $delay $transition]
        }
        incr k
    }
    return $result
}

# per output, the slowest cycle's delay and its own transition
proc jidra::precharge_fall::slowest {measured} {
    set result [dict create]
    foreach entry $measured {
        lassign $entry output delay transition
        if {![dict exists $result $output] || $delay > [dict get $result $output delay]} {
            dict set result $output [dict create delay $delay transition $transition]
        }
    }
    return $result
}

# the distance of a table value from the simulation, over the agreement
# allowed: at most 1 is within the larger of 5% and 2 ps
proc jidra::precharge_fall::off {table simulated} {
    variable share
    variable floor
    set allowed [expr {max($share * abs($simulated), $floor * 1e3)}]
    return [expr {abs($table - $simulated) / $allowed}]
}

# figure lines: both outputs against the Liberty (table values in ns)
proc jidra::precharge_fall::figures {slowest tables} {
    set lines {}
    set delay_off 0.0
    set transition_off 0.0
    foreach output {Y Y_N} {
        if {![dict exists $slowest $output]} {
            error "no cycle raised $output"
        }
        set name [string tolower $output]
        set delay [dict get $slowest $output delay]
        set transition [dict get $slowest $output transition]
        set table_delay [expr {[dict get $tables $output cell_fall] * 1e3}]
        set table_transition [expr {[dict get $tables $output fall_transition] * 1e3}]
        lappend lines [format "fall_ps_%s = %.4g" $name $delay]
        lappend lines [format "table_fall_ps_%s = %.4g" $name $table_delay]
        lappend lines [format "transition_ps_%s = %.4g" $name $transition]
        lappend lines [format "table_transition_ps_%s = %.4g" $name $table_transition]
        set delay_off [expr {max($delay_off, [off $table_delay $delay])}]
        set transition_off [expr {max($transition_off, [off $table_transition $transition])}]
    }
    lappend lines [format "delay_off = %.4f" $delay_off]
    lappend lines [format "transition_off = %.4f" $transition_off]
    return $lines
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::precharge_fall::main {} {
    variable root
    set corner [jidra::sim::signoff_setting SIGNOFF_CORNER]
    set vdd    [jidra::sim::signoff_setting SIGNOFF_VDD]
    set dir    [jidra::sim::signoff_setting SIGNOFF_DIR]
    set tables [tables [jidra::libread::corner_file [file join $root lib] $corner]]
    lassign [deck $vdd] text probes cycles end

    set names {}
    set k 0
    foreach cycle $cycles {
        lappend names top$k rest$k f50_$k f80_$k f20_$k
        incr k
    }
    set session [jidra::sim::open_session [file join $dir precharge_fall] $text]
    if {[catch {
        jidra::sim::send session "tran 1p [format %.6gn $end] 0 10p"
        set values [jidra::sim::measure session [join $probes \n] $names]
    } message options]} {
        jidra::sim::abandon session
        return -options $options $message
    }
    jidra::sim::close_session session

    foreach line [figures [slowest [measured $cycles $values $vdd]] $tables] {
        puts $line
    }
}

if {[info exists argv0] && [file tail $argv0] eq "precharge_fall.tcl"} {
    if {[catch {jidra::precharge_fall::main} message]} {
        puts stderr "precharge_fall.tcl: $message"
        exit 1
    }
}
