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

# runs the generator on a table; returns {exit-code output deck-text}
proc generate {table} {
    set dir [scratch_project bench/energy.tcl char/verilog.tcl sim/ngspice.tcl \
        cells/dr_and2_1/dr_and2_1.cdl cells/dr_enc_1/dr_enc_1.cdl]
    if {$table ne ""} {
        file copy $table [file join $dir table.tcl]
    }
    lassign [run_in $dir tclsh bench/energy.tcl table.tcl out/energy.sp] code output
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
    set dir [scratch_project bench/ned.tcl]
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

test energy-1.4 {the library's deck has an instance per cell, scenario and load, and says it is generated} -body {
    lassign [generate [file join $::root cells table.tcl]] code output deck
    set instances [regexp -all -inline -line {^echo instance \d+ (\S+ \S+ \S+)} $deck]
    set names [lmap {- name} $instances {set name}]
    list $code [string match "* energy.sp: generated by bench/energy.tcl*" [lindex [split $deck \n] 0]] \
        [llength $names] [lrange $names 0 3] [lrange $names 6 9] \
        [regexp -all -line {^echo check } $deck]
} -result {0 1 16 {{dr_and2_1 together 0.5} {dr_and2_1 together 15} {dr_and2_1 a_last 0.5} {dr_and2_1 a_last 15}} {{dr_enc_1 before 0.5} {dr_enc_1 before 15} {dr_enc_1 inside 0.5} {dr_enc_1 inside 15}} 3}

test energy-1.5 {a pair that arrives last rises 0.5 ns after the other, which rises 0.3 ns after CLK} -body {
    lassign [generate [file join $::root cells table.tcl]] code output deck
    list [first_edge $deck vs3_a] [first_edge $deck vs3_b] [first_edge $deck vs2_a] [first_edge $deck vs2_b]
} -result {2.3 2.8 2.8 2.3}

test energy-1.6 {dr_enc_1 has A 0.5 ns before the rising edge, or 1.0 ns after the one before} -body {
    lassign [generate [file join $::root cells table.tcl]] code output deck
    list [first_edge $deck vs4_a] [first_edge $deck vs5_a]
} -result {9.5 7.0}

test energy-1.7 {the transient runs past the last window of the longest sequence} -body {
    lassign [generate [file join $::root cells table.tcl]] code output deck
    regexp -line {^tran \S+ (\S+)n } $deck -> stop
    set last [tcl::mathfunc::max {*}[lmap {- c} [regexp -all -line -inline {^echo cycles \d+ \d+ (\d+)$} $deck] {set c}]]
    list $last [expr {$stop >= 2.0 + ($last + 1) * 4.0}]
} -result {65 1}

test energy-1.8 {a table without a cell of the bench fails and writes no deck} -body {
    lassign [generate [file join $::cases energy table_no_enc.tcl]] code output deck
    list $code [string match "*dr_enc_1: not in the cell table*" $output] $deck
} -result {1 1 {}}

test energy-1.9 {a missing table fails} -body {
    lassign [generate ""] code output deck
    list $code [string match "*no cell table*" $output] $deck
} -result {1 1 {}}

test energy-1.10 {a sampler with two data inputs fails} -body {
    lassign [generate [file join $::cases energy table_two_data.tcl]] code output deck
    list $code [string match "*one data input*" $output] $deck
} -result {1 1 {}}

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
    regexp -line -inline {^extremes .*$} $output
} -result {{extremes t_buf1_1 together c0p5 (A): max 50.5000 fJ at 0>1 (cycle 4), min 49.0000 fJ at 0>0 (cycle 3)}}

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
    set dir [scratch_project bench/ned.tcl]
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
    set dir [scratch_project bench/ned.tcl]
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
# The planted fault
# ----------------------------------------------------------------------------

test energy-5.1 {the fault of the energy bench puts dr_and2_1's row just past 0.02} -body {
    set dir [scratch_project bench/ned.tcl tests/faults/ned_bump.patch]
    lassign [run_in $dir patch -p1 -i tests/faults/ned_bump.patch] patched
    set text [string map {t_and2_1 dr_and2_1} [tcltest::viewFile [file join $::cases energy loads.out]]]
    tcltest::makeFile $text run.log $dir
    write_supply $dir $text
    lassign [run_in $dir tclsh bench/ned.tcl run.log] code output
    list $patched $code [figure $output ned_dr_and2_1_together] [figure $output ned_dr_and2_1_a_last]
} -result {0 0 0.0205 0.04}

forget_scratch
cleanupTests
