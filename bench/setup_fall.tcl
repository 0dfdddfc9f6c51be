#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# setup_fall.tcl    dr_and2_1 at and short of its Liberty setup to CLK fall
# ----------------------------------------------------------------------------
#
# usage: tclsh bench/setup_fall.tcl   (under signoff, from the project root)

namespace eval jidra::setup_fall {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable cell  dr_and2_1
    variable pairs {{A A_N} {B B_N}}

    # middle point of the constraint table, and the load it was taken at
    variable slew  0.12
    variable load  2.1f

    # the cell must work at the setup and be disturbed 30% short of it
    variable short 0.7
}

source [file join $jidra::setup_fall::root char libread.tcl]
source [file join $jidra::setup_fall::root sim ngspice.tcl]

# the setup of every data pin from the corner's Liberty, at the middle point
proc jidra::setup_fall::setups {corner} {
    variable root
    variable cell
    variable slew
    set library [jidra::libread::read [jidra::libread::corner_file [file join $root lib] $corner]]
    set group [jidra::libread::cell $library $cell]
    set result [dict create]
    foreach pin [jidra::libread::pins $group] {
        foreach timing [jidra::libread::timings [jidra::libread::pin $group $pin]] {
            if {[dict get $timing timing_type] ne "setup_falling"} continue
            set table [dict get $timing tables rise_constraint]
            if {[lindex [dict get $table index_1] 1] != $slew || [lindex [dict get $table index_2] 1] != $slew} {
                error "$pin: the middle point of its setup table is not at $slew ns"
            }
            dict set result $pin [jidra::libread::middle $table]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# every data pin with each rail of the other pair, at the setup and short
# of it, and the base of the names of its two probes
proc jidra::setup_fall::cases {} {
    variable pairs
    set cases {}
    foreach pair $pairs {
        set others [lindex $pairs [expr {1 - [lsearch -exact $pairs $pair]}]]
        foreach pin $pair {
            foreach side $others {
                foreach when {at short} {
                    lappend cases [list $pin $side $when [string tolower peak_${pin}_${side}_$when]]
                }
            }
        }
    }
    return $cases
}

# One cycle per case: CLK rises, the other pair's rail rises 0.5 ns later,
# the pin 1 ns after that, and CLK falls so that its 50% point comes the
# offset after the pin's; with equal ramps that is start to start.  Both
# outputs are probed and the higher one counts, so the bench needs no rail
# function.
proc jidra::setup_fall::deck {setups vdd} {
    variable cell
    variable slew
    variable load
    variable short
    set ramp [expr {$slew / 0.6}]
    set period 8.0
    set waves [dict create]
    foreach pin {A A_N B B_N CLK} {
        dict set waves $pin [list 0 0]
    }
    set probes {}
    set t 1.0
    foreach entry [cases] {
        lassign $entry pin side when base
        if {![dict exists $setups $pin]} {
            error "$pin has no setup_falling table"
        }
        set factor [expr {$when eq "at" ? 1.0 : $short}]
        set offset [expr {$factor * [dict get $setups $pin]}]
        set t0 $t
        set ts [expr {$t0 + 0.5}]
        set tp [expr {$t0 + 1.5}]
        set tf [expr {$tp + $offset}]
        set tdown [expr {$tf + $ramp + 2.0}]
        dict lappend waves CLK {*}[edge $t0 $ramp 0 $vdd] {*}[edge $tf $ramp $vdd 0]
        dict lappend waves $side {*}[edge $ts $ramp 0 $vdd] {*}[edge $tdown $ramp $vdd 0]
        dict lappend waves $pin {*}[edge $tp $ramp 0 $vdd] {*}[edge [expr {$tdown + 0.5}] $ramp $vdd 0]
        lappend probes "meas tran ${base}_y max v(y) from=${tp}n to=${tdown}n"
        lappend probes "meas tran ${base}_yn max v(y_n) from=${tp}n to=${tdown}n"
        set t [expr {$t + $period}]
    }
    set lines [jidra::sim::bench_head \
        "setup of $cell to the falling edge of CLK" $cell $vdd $waves $load]
    lappend lines ".control"
    lappend lines "tran 5p ${t}n 0 10p"
    lappend lines {*}$probes
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc jidra::setup_fall::edge {start ramp from to} {
    return [list ${start}n $from [expr {$start + $ramp}]n $to]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::setup_fall::main {} {
    set corner [jidra::sim::signoff_setting SIGNOFF_CORNER]
    set vdd    [jidra::sim::signoff_setting SIGNOFF_VDD]
    set dir    [jidra::sim::signoff_setting SIGNOFF_DIR]
    set setups [setups $corner]
    set text [deck $setups $vdd]
    set handle [open [file join $dir setup_fall.sp] w]
    puts -nonewline $handle $text
    close $handle

    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b setup_fall.sp 2>@1} output]
    cd $here
    set handle [open [file join $dir setup_fall.out] w]
    puts $handle $output
    close $handle
    if {$code} {
        error "ngspice failed (see setup_fall.out)"
    }
    foreach line [split $output \n] {
        if {[jidra::sim::fault $line]} {
            error "ngspice: [string trim $line]"
        }
    }

    # least level reached at the setup, greatest reached short of it
    set names {}
    foreach entry [cases] {
        set base [lindex $entry 3]
        lappend names ${base}_y ${base}_yn
    }
    set values [jidra::sim::values [split $output \n] $names]
    set works 1e9
    set disturbed -1e9
    foreach entry [cases] {
        lassign $entry pin side when base
        set level [expr {max([dict get $values ${base}_y], [dict get $values ${base}_yn]) / $vdd}]
        if {$when eq "at"} {
            set works [expr {min($works, $level)}]
        } else {
            set disturbed [expr {max($disturbed, $level)}]
        }
    }
    puts [format "works_level = %.4f" $works]
    puts [format "disturbed_level = %.4f" $disturbed]
}

if {[info exists argv0] && [file tail $argv0] eq "setup_fall.tcl"} {
    if {[catch {jidra::setup_fall::main} message]} {
        puts stderr "setup_fall.tcl: $message"
        exit 1
    }
}
