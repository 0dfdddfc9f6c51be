# ----------------------------------------------------------------------------
# energy.test    the energy deck generator and the NED arithmetic
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root bench energy.tcl]
source [file join $::root bench ned.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# runs the generator on a table for TARGET (a cell or kit); returns
# {exit-code output deck-text}
proc generate {table target} {
    set dir [scratch_project bench/energy.tcl char/verilog.tcl sim/ngspice.tcl \
        cells/dr_and2_1/dr_and2_1.cdl cells/dr_enc_1/dr_enc_1.cdl]
    if {$table ne ""} {
        file copy $table [file join $dir table.tcl]
    }
    lassign [run_in $dir tclsh bench/energy.tcl table.tcl $target out/energy.sp] code output
    set deck ""
    if {[file exists [file join $dir out energy.sp]]} {
        set deck [tcltest::viewFile [file join $dir out energy.sp]]
    }
    return [list $code $output $deck]
}

# the 50% time, in ns, of the first edge of a PWL source in a deck
proc first_edge {deck source} {
    set text [regsub -all {\n\+} $deck " "]
    regexp -line "^$source \\S+ 0 pwl\\((.*)\\)\$" $text -> points
    set previous ""
    foreach {t v} [string map {n {}} $points] {
        if {$previous ne "" && $v ne [lindex $previous 1]} {
            return [expr {([lindex $previous 0] + $t) / 2.0}]
        }
        set previous [list $t $v]
    }
}

# A waveform for a case log, as wrdata writes it: CLK rising through half
# the supply at 2 + 4k ns, and each supply drawing a constant current over
# each window that gives the energy of the log's integ line.  OPTIONS:
# shift (s) moves every step of the currents, stop (s) ends the waveform,
# drop names a supply left out, garble puts a bad value in one line.
proc write_supply {dir text args} {
    set options [dict merge {shift 0 stop "" drop "" garble 0} $args]
    regexp -line {^supply (\S+)} $text -> v
    set stop ""
    regexp -line {^end (\S+)} $text -> stop
    if {[dict get $options stop] ne ""} {
        set stop [dict get $options stop]
    }
    set energies [dict create]
    foreach {- k c e} [regexp -all -line -inline {^integ (\d+) (\d+) (\S+)$} $text] {
        if {[string is double -strict $e]} {
            dict set energies $k $c $e
        }
    }
    set supplies [lsearch -all -inline -not [lsort -integer [dict keys $energies]] [dict get $options drop]]

    set period 4e-9
    set shift [dict get $options shift]
    set events {}
    for {set c 0} {2e-9 + $c * $period < $stop} {incr c} {
        set rise [expr {2e-9 + $c * $period}]
        lappend events [expr {$rise - 25e-12}] clk 0 \
                       $rise clk 0.5 \
                       [expr {$rise + 25e-12}] clk 1 \
                       [expr {$rise + 1.975e-9}] clk 1 \
                       [expr {$rise + 2.025e-9}] clk 0 \
                       [expr {$rise + $shift}] step $c
    }
    set rows {}
    set clock 0.0
    set cycle -1
    lappend rows [current_row 0.0 0.0 $supplies $energies -1 $v $period]
    foreach {t kind value} [lsort -real -stride 3 -index 0 $events] {
        if {$t >= $stop} {
            break
        }
        if {$kind eq "clk"} {
            set clock [expr {$value * $v}]
            lappend rows [current_row $t $clock $supplies $energies $cycle $v $period]
        } else {
            lappend rows [current_row $t $clock $supplies $energies $cycle $v $period]
            set cycle $value
            lappend rows [current_row $t $clock $supplies $energies $cycle $v $period]
        }
    }
    lappend rows [current_row $stop $clock $supplies $energies $cycle $v $period]
    if {[dict get $options garble]} {
        lset rows 5 [string map {e-0 x-0} [lindex $rows 5]]
    }
    set header [concat time v(clk) [lmap k $supplies {format "i(vp%d)" $k}]]
    tcltest::makeFile [join [concat [list $header] $rows] \n] supply.txt $dir
}

proc current_row {t clock supplies energies cycle v period} {
    set row [list [format %.10e $t] [format %.10e $clock]]
    foreach k $supplies {
        set e 0.0
        if {[dict exists $energies $k $cycle]} {
            set e [dict get $energies $k $cycle]
        }
        lappend row [format %.10e [expr {-$e * 1e-15 / ($v * $period)}]]
    }
    return $row
}

# runs bench/ned.tcl on a case log, after string map EDITS on it;
# returns {exit-code output}
proc ned_case {name {edits {}} args} {
    set dir [scratch_project bench/ned.tcl char/libread.tcl]
    set text [string map $edits [tcltest::viewFile [file join $::cases energy $name.out]]]
    tcltest::makeFile $text run.log $dir
    write_supply $dir $text {*}$args
    run_in $dir tclsh bench/ned.tcl run.log
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

# ----------------------------------------------------------------------------
# Sequences and the deck
# ----------------------------------------------------------------------------

test energy-1.1 {de Bruijn orders hold every ordered pair once, read cyclically} -body {
    lmap size {2 4 8} {
        set sequence [jidra::energy::debruijn $size]
        set pairs {}
        foreach a $sequence b [concat [lrange $sequence 1 end] [lindex $sequence 0]] {
            lappend pairs "$a $b"
        }
        list [llength $sequence] [llength [lsort -unique $pairs]]
    }
} -result {{4 4} {16 16} {64 64}}

test energy-1.2 {a de Bruijn order of no symbols fails} -body {
    list [catch {jidra::energy::debruijn 0}] [catch {jidra::energy::debruijn x}]
} -result {1 1}

test energy-1.3 {the cycles start with the last two symbols, so the first measured window has a pair} -body {
    jidra::energy::cycles 2
} -result {1 1 0 0 1 1}

test energy-1.4 {dr_and2_1's deck has an instance per scenario and load, three pin checks and the inverter, and says it is generated} -body {
    lassign [generate [file join $::root cells table.tcl] dr_and2_1] code output deck
    set instances [regexp -all -inline -line {^echo instance \d+ (\S+ \S+ \S+)} $deck]
    set names [lmap {- name} $instances {set name}]
    list $code [string match "* energy_dr_and2_1.sp: generated by bench/energy.tcl*" [lindex [split $deck \n] 0]] \
        $names [regexp -all -inline -line {^echo pincheck .*$} $deck] \
        [regexp -all -line {^echo check } $deck]
} -result {0 1 {{dr_and2_1 together 0.5} {dr_and2_1 together 15} {dr_and2_1 a_last 0.5} {dr_and2_1 a_last 15} {dr_and2_1 b_last 0.5} {dr_and2_1 b_last 15}} {{echo pincheck 7 dr_and2_1 CLK clk} {echo pincheck 8 dr_and2_1 A pin_a} {echo pincheck 9 dr_and2_1 A pin_a}} 3}

test energy-1.5 {a pair that arrives last rises 0.5 ns after the other, which rises 0.3 ns after CLK} -body {
    lassign [generate [file join $::root cells table.tcl] dr_and2_1] code output deck
    list [first_edge $deck vs3_a] [first_edge $deck vs3_b] [first_edge $deck vs2_a] [first_edge $deck vs2_b]
} -result {2.3 2.8 2.8 2.3}

test energy-1.6 {dr_enc_1 has A 0.5 ns before the rising edge, or 1.0 ns after the one before, its single-rail windows from the start of those edges, and a pin check of A alone} -body {
    lassign [generate [file join $::root cells table.tcl] dr_enc_1] code output deck
    list [first_edge $deck vs1_a] [first_edge $deck vs2_a] \
        [regexp -all -inline -line {^echo pincheck .*$} $deck] \
        [regexp -line -inline {^x5 .*$} $deck] \
        [regexp -all -inline -line {^echo sense \d+ .*$} $deck]
} -result {9.5 7.0 {{echo pincheck 5 dr_enc_1 A pin_a}} {{x5 q5_a zero 0 0 p5 p5 o5_y o5_y_n dr_enc_1}} {{echo sense 1 clock CLK clk} {echo sense 1 single A s1_a -0.55e-9} {echo sense 2 clock CLK clk} {echo sense 2 single A s1_a -0.55e-9} {echo sense 3 clock CLK clk} {echo sense 3 single A s2_a -3.05e-9} {echo sense 4 clock CLK clk} {echo sense 4 single A s2_a -3.05e-9}}}

test energy-1.7 {the kit's deck runs past the last window of its longest sequence, with every input sensed and no inverter} -body {
    lassign [generate [file join $::root cells table.tcl] kit] code output deck
    regexp -line {^tran \S+ (\S+)n } $deck -> stop
    set last [tcl::mathfunc::max {*}[lmap {- c} [regexp -all -line -inline {^echo cycles \d+ \d+ (\d+)$} $deck] {set c}]]
    list $code $last [expr {$stop >= 2.0 + ($last + 1) * 4.0}] [regexp -all -line {^echo check } $deck] \
        [regexp -all -line {^echo sense \d+ single \S+ \S+ 0.25e-9$} $deck] \
        [regexp -all -line {^echo sense \d+ (clock|rail) } $deck]
} -result {0 65 1 0 16 0}

test energy-1.8 {a cell not in the table fails and writes no deck} -body {
    lassign [generate [file join $::cases energy table_no_enc.tcl] dr_enc_1] code output deck
    list $code [string match "*dr_enc_1: not in the cell table*" $output] $deck
} -result {1 1 {}}

test energy-1.9 {a missing table fails} -body {
    lassign [generate "" dr_and2_1] code output deck
    list $code [string match "*no cell table*" $output] $deck
} -result {1 1 {}}

test energy-1.10 {a sampler with two data inputs fails} -body {
    lassign [generate [file join $::cases energy table_two_data.tcl] dr_enc_1] code output deck
    list $code [string match "*one data input*" $output] $deck
} -result {1 1 {}}

test energy-1.11 {every input pin of every instance has a 0 V source of its own, between its driver and the pin} -body {
    lassign [generate [file join $::root cells table.tcl] dr_and2_1] code output deck
    set bad {}
    set sources {}
    foreach {- k nodes} [regexp -all -inline -line {^x(\d+) (.*) dr_and2_1$} $deck] {
        foreach node [lrange $nodes 0 4] pin {a a_n b b_n clk} {
            if {$node eq "zero"} continue
            if {$node ne "q${k}_$pin"} {
                lappend bad "$k $pin $node"
            } elseif {![regexp -line "^vq${k}_$pin (\\S+) q${k}_$pin 0\$" $deck -> driver]} {
                lappend bad "$k $pin no source"
            } else {
                lappend sources $driver
            }
        }
    }
    list $code $bad [llength $sources] [llength [lsort -unique [regexp -all -inline -line {^vq\S+} $deck]]]
} -result {0 {} 34 34}

test energy-1.13 {dr_and2_1's A is checked with CLK held low and again with CLK running} -body {
    lassign [generate [file join $::root cells table.tcl] dr_and2_1] code output deck
    list $code [regexp -all -inline -line {^x[89] .*$} $deck]
} -result {0 {{x8 q8_a zero zero zero zero 0 0 p8 p8 o8_y o8_y_n dr_and2_1} {x9 q9_a zero zero zero q9_clk 0 0 p9 p9 o9_y o9_y_n dr_and2_1}}}

test energy-1.12 {a cell without a deck of its own, and a call without a target, fail} -body {
    set missing [generate [file join $::root cells table.tcl] dr_nocell_1]
    set dir [scratch_project bench/energy.tcl char/verilog.tcl sim/ngspice.tcl cells/table.tcl]
    set usage [run_in $dir tclsh bench/energy.tcl cells/table.tcl out/energy.sp]
    list [lindex $missing 0] [string match "*dr_nocell_1: not in the cell table*" [lindex $missing 1]] \
        [lindex $usage 0] [string match "*usage*" [lindex $usage 1]]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

test energy-2.1 {mean, NED and NSD of four energies, against a hand calculation} -body {
    set s [jidra::ned::statistics {50 49 50.5 49.5}]
    list [near [dict get $s mean] 49.75 1e-12] [near [dict get $s ned] [expr {1.5 / 50.5}] 1e-12] \
        [near [dict get $s nsd] [expr {sqrt(1.25 / 4) / 49.75}] 1e-12]
} -result {1 1 1}

test energy-2.2 {the largest before the smallest and after it give the same NED} -body {
    set a [jidra::ned::statistics {51 50 50 49}]
    set b [jidra::ned::statistics {49 50 50 51}]
    list [dict get $a ned] [dict get $a hi] [dict get $a lo] [dict get $b ned] [dict get $b hi] [dict get $b lo]
} -result {0.0392156862745098 0 3 0.0392156862745098 3 0}

test energy-2.3 {a NED just past 0.02 is printed past it} -body {
    format %.6g [dict get [jidra::ned::statistics {100 97.99}] ned]
} -result 0.0201

test energy-2.4 {one energy or none gives no NED} -body {
    list [catch {jidra::ned::statistics {50}} message] $message [catch {jidra::ned::statistics {}}]
} -result {1 {1 energies: NED needs two at least} 1}

test energy-2.5 {a supply that returns charge on average gives no NED} -body {
    catch {jidra::ned::statistics {-1 -2}}
} -result 1

# ----------------------------------------------------------------------------
# The log
# ----------------------------------------------------------------------------

test energy-3.1 {the case log gives the NED of its four pairs and the inverter's ratios} -body {
    lassign [ned_case good] code output
    list $code [figure $output ned_t_buf1_1_together] [figure $output nsd_t_buf1_1_together_c0p5] \
        [figure $output cv2_ratio] [figure $output cv2_step_ratio] \
        [expr {[figure $output second_dev] < 1e-9}]
} -result {0 0.029703 0.0112365 1.02 1.01 1}

test energy-3.2 {the extremes name their vector pair and cycle} -body {
    lassign [ned_case good] code output
    regexp -all -line -inline {^extremes .*$} $output
} -result {{extremes of total t_buf1_1 together c0p5 (A): max 50.5000 fJ at 0>1 (cycle 4; vpwr 50.5000), min 49.0000 fJ at 0>0 (cycle 3; vpwr 49.0000)} {extremes of vpwr t_buf1_1 together c0p5 (A): max 50.5000 fJ at 0>1 (cycle 4; vpwr 50.5000), min 49.0000 fJ at 0>0 (cycle 3; vpwr 49.0000)}}

test energy-3.3 {each row takes the worse load, the low one or the high one} -body {
    lassign [ned_case loads] code output
    list $code [figure $output ned_t_and2_1_together] [figure $output ned_t_and2_1_a_last] \
        [figure $output ned_t_and2_1_worst]
} -result {0 0.015 0.04 0.04}

test energy-3.4 {a failed measurement fails and prints no figure} -body {
    lassign [ned_case good {{Note: Simulation} "Error: measure  q  integ(TRIG) : out of interval\nNote: Simulation"}] code output
    list $code [figure $output ned_t_buf1_1_together] [string match "*ngspice reports*" $output]
} -result {1 none 1}

test energy-3.5 {a garbled line fails} -body {
    lassign [ned_case good {{integ 1 3 49} {integ 1 3}}] code output
    list $code [figure $output ned_t_buf1_1_together] [string match "*garbled*" $output]
} -result {1 none 1}

test energy-3.6 {a value that is no number fails} -body {
    lassign [ned_case good {{integ 1 3 49} {integ 1 3 4.9E+0l}}] code output
    list $code [string match "*not a finite number*" $output]
} -result {1 1}

test energy-3.7 {a log cut off before the transient's end is named fails} -body {
    lassign [ned_case good {{end 2.9e-08} {}} stop 2.9e-8] code output
    list $code [string match "*no 'end'*" $output]
} -result {1 1}

test energy-3.8 {a second window line fails} -body {
    lassign [ned_case good {{window 2e-9 4e-9 2} "window 2e-9 4e-9 2\nwindow 2e-9 8e-9 2"}] code output
    list $code [string match "*a second 'window' line*" $output]
} -result {1 1}

test energy-3.9 {an empty log fails} -body {
    set dir [scratch_project bench/ned.tcl char/libread.tcl]
    tcltest::makeFile "" run.log $dir
    tcltest::makeFile "time v(clk)\n0 0\n1 1" supply.txt $dir
    lassign [run_in $dir tclsh bench/ned.tcl run.log] code output
    list $code [string match "*ned.tcl:*" $output]
} -result {1 1}

test energy-3.10 {a sequence measured over one cycle fails} -body {
    lassign [ned_case good {{cycles 1 2 5} {cycles 1 2 2}}] code output
    list $code [string match "*1 of the 2 x 2 ordered pairs*" $output]
} -result {1 1}

test energy-3.11 {an empty sequence fails} -body {
    lassign [ned_case good {{sequence 1 1 1 0 0 1 1} {sequence 1}}] code output
    list $code [figure $output ned_t_buf1_1_together] [string match "*garbled 'sequence 1'*" $output]
} -result {1 none 1}

test energy-3.12 {an instance with no cycles fails} -body {
    lassign [ned_case good {{cycles 1 2 5} {}}] code output
    list $code [string match "*instance 1: the log gives no cycles*" $output]
} -result {1 1}

test energy-3.13 {a cycle of the warm-up fails} -body {
    lassign [ned_case good {{cycles 1 2 5} {cycles 1 1 4} {integ 1 5 49.5} {integ 1 1 49.5}}] code output
    list $code [string match "*cycle 1 is outside its measured sequence*" $output]
} -result {1 1}

test energy-3.14 {a window that ends just after the transient fails, one that ends with it passes} -body {
    set late [ned_case good {{end 2.9e-08} {end 2.5999e-08}} stop 2.9e-8]
    set exact [ned_case good {{end 2.9e-08} {end 2.6e-08}} stop 2.9e-8]
    list [lindex $late 0] [string match "*after the transient*" [lindex $late 1]] [lindex $exact 0]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# The waveform and the second integration
# ----------------------------------------------------------------------------

test energy-4.1 {the trapezoid integrates a ramp with its ends interpolated} -body {
    # 0 to 2 over 0 to 2 s: from 0.5 to 1.5 the area is 1, before 0 and
    # past 2 there is no sample, and a window of one segment is its part
    list [jidra::ned::integral {0 1 2} {0 1 2} 0.5 1.5] \
        [jidra::ned::integral {0 1 2} {0 1 2} -1 3] \
        [jidra::ned::integral {0 1 2} {0 1 2} 1.25 1.75]
} -result {1.0 2.0 0.75}

test energy-4.2 {CLK's rising crossings, by interpolation, and none on its falls} -body {
    jidra::ned::crossings {0 1 2 3 4 5} {0 1 1 0 0 2} 0.5
} -result {0.5 4.25}

test energy-4.3 {a waveform that ends before the transient fails} -body {
    lassign [ned_case good {} stop 2.5e-8] code output
    list $code [string match "*before the transient*" $output]
} -result {1 1}

test energy-4.4 {a waveform without a supply's current fails} -body {
    lassign [ned_case good {} drop 3] code output
    list $code [string match "*no column i(vp3)*" $output]
} -result {1 1}

test energy-4.5 {a garbled waveform fails and prints no figure} -body {
    lassign [ned_case good {} garble 1] code output
    list $code [figure $output cv2_ratio]
} -result {1 none}

test energy-4.6 {ngspice's integral of twice the energy in one window is a deviation of about 1} -body {
    set text [string map {{integ 1 3 49} {integ 1 3 98}} [tcltest::viewFile [file join $::cases energy good.out]]]
    set dir [scratch_project bench/ned.tcl char/libread.tcl]
    tcltest::makeFile $text run.log $dir
    write_supply $dir [tcltest::viewFile [file join $::cases energy good.out]]
    lassign [run_in $dir tclsh bench/ned.tcl run.log] code output
    list $code [figure $output second_dev]
} -result {0 0.970297}

test energy-4.7 {windows that start on CLK's falling edge give a large deviation} -body {
    lassign [ned_case good {} shift 2e-9] code output
    list $code [expr {[figure $output second_dev] > 0.1}]
} -result {0 1}

test energy-4.8 {the inverter's ratios do not depend on the order of its instances} -body {
    lassign [ned_case good {{check 2 sky130_fd_sc_hd__inv_1 0} {check 2 sky130_fd_sc_hd__inv_1 30} {check 4 sky130_fd_sc_hd__inv_1 30} {check 4 sky130_fd_sc_hd__inv_1 0} {integ 2 2 2} {integ 2 2 32.45} {integ 4 2 32.45} {integ 4 2 2}}] code output
    list $code [figure $output cv2_ratio] [figure $output cv2_step_ratio]
} -result {0 1.02 1.01}

test energy-4.9 {an inverter check without its unloaded instance fails} -body {
    lassign [ned_case good {{check 2 sky130_fd_sc_hd__inv_1 0} {} {cycles 2 2 2} {} {integ 2 2 2} {}}] code output
    list $code [string match "*needs three loads*" $output]
} -result {1 1}

test energy-4.10 {an inverter check with no unloaded instance among three fails} -body {
    lassign [ned_case good {{check 2 sky130_fd_sc_hd__inv_1 0} {check 2 sky130_fd_sc_hd__inv_1 5}}] code output
    list $code [string match "*loads of 0, C1 and C2*" $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Every driver's charge, on a synthetic waveform
# ----------------------------------------------------------------------------

# A case of the measure as a dict: supply v, and instances and pin checks,
# each a dict.  An instance has k cell scenario load inputs sequence from to,
# vpwr {cycle energy ...} and senses, each {part pin level offset highs
# charges}: highs are the cycles in which the level is high and charges
# {cycle energy-fJ ...} the energy that the pin takes in that cycle.  A pin
# check has k cell pin level highs and charges in fC.
#
# synth writes run.log and supply.txt for it: CLK rises through half of v at
# 2 + 4c ns with 50 ps edges; a rail or pin check level is high from 0.25 to
# 2.15 ns after that, a single-rail level over the window moved by its
# offset; each pin's current flows for 1 ns inside its high span, CLK's
# 0.1 ns after its rise, and VPWR's evenly over the window.  OPTIONS: edits
# (a string map on the log), stop (s, ends the waveform and the log's end),
# drop (a column left out), swap (two column names exchanged).
proc synth {dir case args} {
    set options [dict merge {edits {} stop "" drop "" swap {}} $args]
    set v [dict get $case v]
    set period 4e-9
    set last 0
    foreach entry [concat [dict get $case instances] [dict get $case pinchecks]] {
        set last [expr {max($last, [dict get $entry to])}]
    }
    set stop [expr {2e-9 + ($last + 2) * $period + 1e-9}]
    if {[dict get $options stop] ne ""} {
        set stop [dict get $options stop]
    }

    # steps: column -> list of {from to value}
    set steps [dict create]
    set levels [dict create]
    set log [list "supply $v" "end $stop" "window 2e-9 4e-9 2"]
    set rise [list apply {{c} {expr {2e-9 + $c * 4e-9}}}]
    foreach entry [dict get $case instances] {
        dict with entry {}
        lappend log "instance $k $cell $scenario $load [join $inputs { }]" \
            "sequence $k [join $sequence { }]" "cycles $k $from $to"
        dict set steps i(vp$k) {}
        foreach {c e} $vpwr {
            dict lappend steps i(vp$k) [list [{*}$rise $c] [{*}$rise [expr {$c + 1}]] \
                [expr {-$e * 1e-15 / ($v * $period)}]]
            lappend log "integ $k $c $e"
        }
        foreach sense $senses {
            set sense [dict merge {offset 0 highs {}} $sense]
            dict with sense {}
            set column i(vq${k}_[string tolower $pin])
            dict set steps $column {}
            if {$part eq "single"} {
                lappend log "sense $k $part $pin $level ${offset}e-9"
            } else {
                lappend log "sense $k $part $pin $level"
            }
            dict set levels $level [list $part $offset $highs]
            foreach {c e} $charges {
                set at [expr {$part eq "clock" ? [{*}$rise $c] + 0.1e-9
                    : ($part eq "single" ? [{*}$rise $c] + ($offset + 0.5) * 1e-9
                    : [{*}$rise $c] + 0.5e-9)}]
                dict lappend steps $column [list $at [expr {$at + 1e-9}] [expr {$e * 1e-15 / $v / 1e-9}]]
            }
        }
    }
    foreach entry [dict get $case pinchecks] {
        dict with entry {}
        lappend log "pincheck $k $cell $pin $level" "cycles $k $from $to"
        set column i(vq${k}_[string tolower $pin])
        dict set steps $column {}
        if {$level ne "clk"} {
            dict set levels $level [list rail 0 $highs]
        }
        foreach {c q} $charges {
            set at [expr {[{*}$rise $c] + 0.5e-9}]
            dict lappend steps $column [list $at [expr {$at + 1e-9}] [expr {$q * 1e-15 / 1e-9}]]
        }
    }
    dict for {level spec} $levels {
        lassign $spec part offset highs
        if {$level eq "clk"} continue
        dict set steps v($level) {}
        foreach c $highs {
            if {$part eq "single"} {
                set a [expr {[{*}$rise $c] + $offset * 1e-9}]
                set b [expr {[{*}$rise [expr {$c + 1}]] + $offset * 1e-9}]
            } else {
                set a [expr {[{*}$rise $c] + 0.25e-9}]
                set b [expr {[{*}$rise $c] + 2.15e-9}]
            }
            dict lappend steps v($level) [list $a $b $v]
        }
    }
    lappend log "Note: Simulation executed from .control section"
    tcltest::makeFile [string map [dict get $options edits] [join $log \n]] run.log $dir

    # rows at every step and CLK corner, the value before and after each
    set times [list 0.0 $stop]
    dict for {column list} $steps {
        foreach step $list {
            lappend times [lindex $step 0] [lindex $step 1]
        }
    }
    for {set c 0} {[{*}$rise $c] < $stop} {incr c} {
        set t [{*}$rise $c]
        lappend times [expr {$t - 25e-12}] [expr {$t + 25e-12}] \
                      [expr {$t + 1.975e-9}] [expr {$t + 2.025e-9}]
    }
    set times [lsort -real -unique [lmap t $times {expr {$t <= $stop ? $t : $stop}}]]
    set columns [concat v(clk) [dict keys $steps]]
    set header time
    foreach column $columns {
        if {$column eq [dict get $options drop]} continue
        set name $column
        if {[llength [dict get $options swap]] == 2} {
            lassign [dict get $options swap] x y
            if {$column eq $x} {set name $y}
            if {$column eq $y} {set name $x}
        }
        lappend header $name
    }
    set rows [list [join $header { }]]
    foreach t $times {
        foreach side {before after} {
            set row [list [format %.12e $t]]
            foreach column $columns {
                if {$column eq [dict get $options drop]} continue
                if {$column eq "v(clk)"} {
                    lappend row [format %.10e [synth_clock $t $v]]
                    continue
                }
                set value 0.0
                foreach step [dict get $steps $column] {
                    lassign $step a b x
                    if {$side eq "before" ? ($t > $a && $t <= $b) : ($t >= $a && $t < $b)} {
                        set value $x
                    }
                }
                lappend row [format %.10e $value]
            }
            lappend rows [join $row { }]
        }
    }
    tcltest::makeFile [join $rows \n] supply.txt $dir
}

# CLK of the synthetic waveform at time T
proc synth_clock {t v} {
    set c [expr {int(floor(($t - 2e-9 + 1e-9) / 4e-9))}]
    set r [expr {2e-9 + $c * 4e-9}]
    set x [expr {$t - $r}]
    if {$x < -25e-12} {return 0.0}
    if {$x < 25e-12} {return [expr {$v * ($x + 25e-12) / 50e-12}]}
    if {$x < 1.975e-9} {return $v}
    if {$x < 2.025e-9} {return [expr {$v * (2.025e-9 - $x) / 50e-12}]}
    return 0.0
}

# one pair over its four ordered pairs (sequence 1 1 0 0 1 1): VPWR 50, 49,
# 50.5 and 49.5 fJ, CLK 15, 15, 15.2 and 15 fJ, A_N 4.2 fJ in cycles 2 and
# 3 and A 4 fJ in cycles 4 and 5, so the totals are 69.2, 68.2, 69.7 and
# 68.5 fJ; a sampler beside it with a single-rail A that rises in cycle 4
# (2 fJ) and gives 0.5 fJ back in cycle 5; and the two pin checks
proc parts_case {} {
    set pair [dict create k 1 cell t_and1 scenario together load 0.5 inputs A \
        sequence {1 1 0 0 1 1} from 2 to 5 vpwr {2 50 3 49 4 50.5 5 49.5} \
        senses [list \
            [dict create part clock pin CLK level clk charges {2 15 3 15 4 15.2 5 15}] \
            [dict create part rail pin A level s1_a highs {0 1 4 5} charges {4 4 5 4}] \
            [dict create part rail pin A_N level s1_a_n highs {2 3} charges {2 4.2 3 4.2}]]]
    set sampler [dict create k 2 cell t_enc scenario before load 0.5 inputs A \
        sequence {1 1 0 0 1 1} from 2 to 5 vpwr {2 55 3 55 4 56 5 55.5} \
        senses [list \
            [dict create part clock pin CLK level clk charges {2 21 3 21 4 21 5 21}] \
            [dict create part single pin A level s2_a offset -0.55 highs {0 1 4 5} charges {4 2 5 -0.5}]]]
    set clock [dict create k 3 cell t_and1 pin CLK level clk from 2 to 5 \
        charges {2 4.5 3 4.5 4 4.5 5 4.5}]
    set rail [dict create k 4 cell t_and1 pin A level pin_a highs {0 1 2 3 4 5 6} from 2 to 5 \
        charges {2 1.8 3 1.8 4 1.8 5 1.8}]
    return [dict create v 1.8 instances [list $pair $sampler] pinchecks [list $clock $rail]]
}

# runs bench/ned.tcl on a synthetic case with the pin checks' Liberty case;
# returns {exit-code output}.  PATCH, if given, is applied to the copy first.
proc synth_run {case {patch ""} args} {
    set dir [scratch_project bench/ned.tcl char/libread.tcl]
    file copy [file join $::cases energy pins.lib] [file join $dir pins.lib]
    if {$patch ne ""} {
        file copy [file join $::cases energy $patch] [file join $dir test.patch]
        lassign [run_in $dir patch -p1 -i test.patch] code output
        if {$code} {
            return [list patch $output]
        }
    }
    synth $dir $case {*}$args
    run_in $dir tclsh bench/ned.tcl -liberty pins.lib run.log
}

test energy-6.1 {the parts of a pair's energy and their total, against a hand calculation} -body {
    lassign [synth_run [parts_case]] code output
    list $code [figure $output vpwr_mean_fj_t_and1_together_c0p5] \
        [figure $output clock_mean_fj_t_and1_together_c0p5] [figure $output clock_max_fj_t_and1_together_c0p5] \
        [figure $output inputs_min_fj_t_and1_together_c0p5] [figure $output inputs_max_fj_t_and1_together_c0p5] \
        [figure $output total_min_fj_t_and1_together_c0p5] [figure $output total_max_fj_t_and1_together_c0p5] \
        [figure $output total_mean_fj_t_and1_together_c0p5]
} -result {0 49.75 15.05 15.2 4 4.2 68.2 69.7 68.9}

test energy-6.2 {NED of the total and of the VPWR part, each printed, the row taking the total} -body {
    lassign [synth_run [parts_case]] code output
    list $code [figure $output ned_t_and1_together_c0p5] [format %.6g [expr {1.5 / 69.7}]] \
        [figure $output ned_vpwr_t_and1_together_c0p5] [format %.6g [expr {1.5 / 50.5}]] \
        [figure $output ned_t_and1_together] [figure $output ned_vpwr_t_and1_together]
} -result {0 0.0215208 0.0215208 0.029703 0.029703 0.0215208 0.029703}

test energy-6.3 {a total just past 0.02 is printed past it, and one just short of it short} -body {
    # the highest total 69.7 fJ: a lowest of 68.3 gives 1.4 / 69.7 = 0.020086,
    # one of 68.35 gives 0.019369
    set past [parts_case]
    set short [parts_case]
    dict set past instances [list [dict replace [lindex [dict get $past instances] 0] vpwr {2 50 3 49.1 4 50.5 5 49.5}]]
    dict set short instances [list [dict replace [lindex [dict get $short instances] 0] vpwr {2 50 3 49.15 4 50.5 5 49.5}]]
    dict set past pinchecks {}
    dict set short pinchecks {}
    list [figure [lindex [synth_run $past] 1] ned_t_and1_together] \
         [figure [lindex [synth_run $short] 1] ned_t_and1_together]
} -result {0.0200861 0.0193687}

test energy-6.4 {the largest and the smallest total in either order give one NED, with their pairs named} -body {
    # the same four totals, the largest first and then the smallest first
    set first [parts_case]
    set last [parts_case]
    dict set first pinchecks {}
    dict set last pinchecks {}
    set one [dict replace [lindex [dict get $first instances] 0] \
        vpwr {2 50.5 3 49 4 50 5 49.5} \
        senses [list [dict create part clock pin CLK level clk charges {2 15.2 3 15 4 15 5 15}]]]
    set two [dict replace $one vpwr {2 49 3 50 4 49.5 5 50.5} \
        senses [list [dict create part clock pin CLK level clk charges {2 15 3 15 4 15 5 15.2}]]]
    dict set first instances [list $one]
    dict set last instances [list $two]
    lassign [synth_run $first] code1 out1
    lassign [synth_run $last] code2 out2
    list $code1 $code2 [figure $out1 ned_t_and1_together] [figure $out2 ned_t_and1_together] \
        [regexp -inline {max \S+ fJ at \S+} [lindex [regexp -line -inline {^extremes of total .*$} $out1] 0]] \
        [regexp -inline {max \S+ fJ at \S+} [lindex [regexp -line -inline {^extremes of total .*$} $out2] 0]]
} -result {0 0 0.0258752 0.0258752 {{max 65.7000 fJ at 1>0}} {{max 65.7000 fJ at 1>1}}}

test energy-6.5 {a single-rail pin is counted while high in its own cycle, printed apart from the total} -body {
    lassign [synth_run [parts_case]] code output
    list $code [figure $output single_min_fj_t_enc_before_c0p5] [figure $output single_max_fj_t_enc_before_c0p5] \
        [figure $output single_mean_fj_t_enc_before_c0p5] \
        [figure $output total_max_fj_t_enc_before_c0p5] [figure $output ned_t_enc_before_c0p5] \
        [figure $output inputs_mean_fj_t_enc_before_c0p5]
} -result {0 -0.5 2 0.375 77 0.012987 none}

test energy-6.6 {the pin checks: charge over the Liberty rise capacitance times VPWR} -body {
    lassign [synth_run [parts_case]] code output
    list $code [figure $output pin_fc_t_and1_clk] [figure $output pin_liberty_fc_t_and1_clk] \
        [figure $output pin_ratio_t_and1_clk] [figure $output pin_ratio_t_and1_a]
} -result {0 4.5 4.5 1 1}

test energy-6.7 {a sense source on the wrong pin puts both pin checks far outside 15%} -body {
    lassign [synth_run [parts_case] "" swap {i(vq3_clk) i(vq4_a)}] code output
    list $code [figure $output pin_ratio_t_and1_clk] [figure $output pin_ratio_t_and1_a]
} -result {0 0.4 2.5}

test energy-6.8 {an integral over the wrong edge puts both pin checks far outside 15%} -body {
    # the pair keeps only its CLK, whose spans stay closed when inverted
    set case [parts_case]
    set pair [lindex [dict get $case instances] 0]
    dict set case instances [list [dict replace $pair senses [lrange [dict get $pair senses] 0 0]]]
    lassign [synth_run $case wrong_edge.patch] code output
    list $code [expr {abs([figure $output pin_ratio_t_and1_clk] - 1) > 0.5}] \
        [expr {abs([figure $output pin_ratio_t_and1_a] - 1) > 0.5}]
} -result {0 1 1}

test energy-6.9 {a missing sense-source column fails and prints no figure} -body {
    lassign [synth_run [parts_case] "" drop i(vq1_a_n)] code output
    list $code [string match "*no column i(vq1_a_n)*" $output] [regexp -line {^\S+ = } $output]
} -result {1 1 0}

test energy-6.10 {a garbled sense line fails and prints no figure} -body {
    lassign [synth_run [parts_case] "" edits {{sense 1 rail A_N s1_a_n} {sense 1 rail A_N}}] code output
    list $code [string match "*garbled 'sense 1 rail A_N'*" $output] [regexp -line {^\S+ = } $output]
} -result {1 1 0}

test energy-6.11 {a single-rail window past the end of the transient fails and prints no figure} -body {
    # with its edges 0.25 ns after CLK, as the kit's cells have them, the
    # sampler's window of cycle 5 ends at 26.25 ns, after the VPWR window
    # (26 ns) and after the transient's end at 26.1 ns
    set case [parts_case]
    set sampler [lindex [dict get $case instances] 1]
    set senses [dict get $sampler senses]
    lset senses 1 [dict replace [lindex $senses 1] offset 0.25]
    dict set case instances [list [lindex [dict get $case instances] 0] [dict replace $sampler senses $senses]]
    lassign [synth_run $case "" stop 26.1e-9] code output
    list $code [string match "*pin A: window of cycle 5 ends at*after the transient*" $output] \
        [regexp -line {^\S+ = } $output]
} -result {1 1 0}

test energy-6.12 {charge that a rail takes while it is low is not counted} -body {
    set case [parts_case]
    dict set case pinchecks {}
    set pair [lindex [dict get $case instances] 0]
    set senses [dict get $pair senses]
    lset senses 1 [dict replace [lindex $senses 1] highs {0 1 4}]
    dict set case instances [list [dict replace $pair senses $senses]]
    # A high in cycle 4 only: cycle 5's charge flows while A is low
    lassign [synth_run $case] code output
    list $code [figure $output inputs_min_fj_t_and1_together_c0p5] [figure $output inputs_max_fj_t_and1_together_c0p5]
} -result {0 0 4.2}

test energy-6.12a {a span still open at the end whose middle may lie in the window fails, one past it is left} -body {
    list [catch {jidra::ned::span_in {{22.25e-9 ""}} 22e-9 26e-9 26e-9 "rail A"} message] $message \
        [jidra::ned::span_in {{25.975e-9 ""}} 22e-9 26e-9 26.1e-9 "CLK"]
} -result {1 {rail A rises at 22.25e-9 s and does not fall before the transient ends} {}}

test energy-6.12b {two high spans in one window fail, and the span is taken by its middle} -body {
    list [catch {jidra::ned::span_in {{22.2e-9 23e-9} {24e-9 25e-9}} 22e-9 26e-9 30e-9 "rail A"} message] \
        [string match "*high twice*" $message] \
        [jidra::ned::span_in {{21.9e-9 23e-9} {25.9e-9 28e-9}} 22e-9 26e-9 30e-9 "CLK"]
} -result {1 1 {21.9e-9 23e-9}}

test energy-6.13 {a sense of an unknown instance, and a pin sensed twice, fail} -body {
    set unknown [synth_run [parts_case] "" edits {{sense 2 single A} {sense 9 single A}}]
    set twice [synth_run [parts_case] "" edits {{sense 1 rail A_N} {sense 1 rail A}}]
    list [lindex $unknown 0] [string match "*sense of an unknown instance 9*" [lindex $unknown 1]] \
        [lindex $twice 0] [string match "*pin A sensed twice*" [lindex $twice 1]]
} -result {1 1 1 1}

test energy-6.14 {pin checks without a Liberty file fail} -body {
    set dir [scratch_project bench/ned.tcl char/libread.tcl]
    synth $dir [parts_case]
    lassign [run_in $dir env -u SIGNOFF_CORNER tclsh bench/ned.tcl run.log] code output
    list $code [string match "*no Liberty file is given*" $output] [regexp -line {^\S+ = } $output]
} -result {1 1 0}

test energy-6.15 {a Liberty file without the pin's rise capacitance fails} -body {
    set dir [scratch_project bench/ned.tcl char/libread.tcl]
    file copy [file join $::cases energy pins.lib] [file join $dir pins.lib]
    set text [tcltest::viewFile [file join $dir pins.lib]]
    tcltest::makeFile [string map {{rise_capacitance : 0.001;} {}} $text] pins.lib $dir
    synth $dir [parts_case]
    lassign [run_in $dir tclsh bench/ned.tcl -liberty pins.lib run.log] code output
    list $code [string match "*has no rise_capacitance*" $output] [regexp -line {^\S+ = } $output]
} -result {1 1 0}

test energy-6.16 {a pin with two checks takes the mean of their means, the second lower or higher than the first} -body {
    set result {}
    foreach charges {{2 1.2 3 1.2 4 1.2 5 1.2} {2 2.4 3 2.4 4 2.4 5 2.4}} {
        set case [parts_case]
        set second [dict create k 5 cell t_and1 pin A level pin_a highs {0 1 2 3 4 5 6} \
            from 2 to 5 charges $charges]
        dict lappend case pinchecks $second
        lassign [synth_run $case] code output
        lappend result $code [figure $output pin_fc_t_and1_a] [figure $output pin_ratio_t_and1_a]
    }
    set result
} -result {0 1.5 0.833333 0 2.1 1.16667}

# ----------------------------------------------------------------------------
# The planted fault
# ----------------------------------------------------------------------------

test energy-5.1 {the fault of the energy bench puts dr_and2_1's row just past 0.02} -body {
    set dir [scratch_project bench/ned.tcl char/libread.tcl tests/faults/ned_bump.patch]
    lassign [run_in $dir patch -p1 -i tests/faults/ned_bump.patch] patched
    set text [string map {t_and2_1 dr_and2_1} [tcltest::viewFile [file join $::cases energy loads.out]]]
    tcltest::makeFile $text run.log $dir
    write_supply $dir $text
    lassign [run_in $dir tclsh bench/ned.tcl run.log] code output
    list $patched $code [figure $output ned_dr_and2_1_together] [figure $output ned_dr_and2_1_a_last]
} -result {0 0 0.0205 0.04}

forget_scratch
cleanupTests
