#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# symmetry.tcl    equal total capacitance on both halves of a cell
# ----------------------------------------------------------------------------
#
# usage: tclsh char/symmetry.tcl [-pending FILE] TABLE CELL ...

namespace eval jidra::symmetry {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The two halves of a cell must carry the same total capacitance,
    # wiring, junctions and gates together, or the data shows in the energy
    # (architecture section 2.2, design review, finding D3).
    variable limit 1.02

    # analysis frequency (Hz) and the capacitor that holds every other node
    variable frequency 1e9
    variable hold      1e-6

    variable compared 0
    variable over     0
    variable errors   0

    # ratio and name of each compared pair, by cell and first node in lower
    # case, as pending rows are matched
    variable ratios [dict create]
    variable labels [dict create]
}

source [file join $jidra::symmetry::root char char.tcl]
source [file join $jidra::symmetry::root char pending.tcl]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc jidra::symmetry::line {status cell pair text} {
    puts [format "%-5s  %-10s  %-8s  %s" $status $cell $pair $text]
}

proc jidra::symmetry::error_line {cell pair message} {
    variable errors
    incr errors
    line error $cell $pair $message
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# statements of a SPICE file, continuation lines joined, each with the
# number of its first line
proc jidra::symmetry::statements {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
        } else {
            lappend result [list $number $line]
        }
    }
    return $result
}

# nodes of one element line of a subcircuit
proc jidra::symmetry::element_nodes {where words} {
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        x {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend nodes $word
            }
            if {[llength $nodes] < 2} {
                error "$where: instance $name names no subcircuit"
            }
            return [lrange $nodes 0 end-1]
        }
        c - r - l - d {set count 2}
        m             {set count 4}
        default {
            error "$where: '$name' is no element this check reads"
        }
    }
    if {[llength $words] < $count + 2} {
        error "$where: $name has too few fields"
    }
    return [lrange $words 1 $count]
}

# ports and inner nodes of CELL in PATH, known as WHERE, and the netlist's
# text with the inner nodes added to the ports, so that the deck reaches
# every node
proc jidra::symmetry::netlist {path where cell} {
    if {![file readable $path]} {
        error "no netlist $where"
    }
    set statements [statements $path]
    set start -1
    set index 0
    foreach statement $statements {
        set words [regexp -all -inline {\S+} [lindex $statement 1]]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "$where has no .subckt $cell"
    }

    # ports up to the first parameter
    set header [regexp -all -inline {\S+} [lindex $statements $start 1]]
    set ports {}
    set parameters {}
    foreach word [lrange $header 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:] || [llength $parameters] > 0} {
            lappend parameters $word
        } else {
            lappend ports $word
        }
    }

    # nodes of the body, in the order met
    set known [string tolower $ports]
    set inner {}
    set end -1
    for {set index [expr {$start + 1}]} {$index < [llength $statements]} {incr index} {
        lassign [lindex $statements $index] number text
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[string equal -nocase [lindex $words 0] .ends]} {
            set end $index
            break
        }
        if {[string index [lindex $words 0] 0] eq "."} {
            error "$where:$number: [lindex $words 0] inside .subckt $cell is not read by this check"
        }
        foreach node [element_nodes $where:$number $words] {
            set key [string tolower $node]
            if {$key in {0 gnd} || $key in $known} continue
            lappend known $key
            lappend inner $node
        }
    }
    if {$end < 0} {
        error "$where: .subckt $cell has no .ends"
    }

    set lines {}
    foreach statement $statements {
        lappend lines [lindex $statement 1]
    }
    lset lines $start [join [concat [lrange $header 0 1] $ports $inner $parameters]]
    return [dict create ports $ports inner $inner text "[join $lines \n]\n"]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Each node of the cell but its supplies and inputs is held through a large
# capacitor by a source with no AC, and the node measured is driven by its
# own source with 1 V AC, so that the imaginary part of that source's current
# is the sum of every capacitance on the node (wiring, junctions, gates and
# overlaps), each counted once whatever holds its other end.  A current
# driven into a node with the others left free would take in part of F with
# T through the equaliser below about 100 kHz, and would count what couples
# N1 to the floating Z in series with Z's own load, by amounts that leakage
# sets.  The capacitors are open at DC, so the operating point is the cell's
# own with CLK low.

# At 1 GHz the holding capacitors are 0.16 ohm against the kilohm or so of
# a device that is on, and the figures are still short of the fall that
# sets in at tens of GHz: on dr_and2_1 and dr_enc_1 at tt every figure stays
# within 0.01% from 316 MHz to 3.16 GHz and within 0.07% from 100 MHz to
# 10 GHz.  At 10 MHz the capacitors no longer short the output nfet, and Y
# reads 6% high.

# a cell's part of the deck: its instance and a held node for each node but
# the supplies and inputs, whose index HELD keeps by cell and node
proc jidra::symmetry::instance {cell spec netlist where heldVar} {
    upvar 1 $heldVar held
    variable hold
    set inputs  [jidra::verilog::field $cell $spec inputs]
    set outputs [jidra::verilog::field $cell $spec outputs]
    set ports   [dict get $netlist ports]
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "pin $pin of the cell table is no port of $where"
        }
    }

    set lines {}
    set connections {}
    foreach port [concat $ports [dict get $netlist inner]] {
        if {$port in {VPWR VPB}} {
            lappend connections vpwr
        } elseif {$port in {VGND VNB} || $port in $inputs} {
            lappend connections 0
        } elseif {$port in $ports && $port ni $outputs} {
            error "port $port of $where is no pin of the cell table"
        } else {
            set index [expr {[dict size $held] + 1}]
            dict set held [list $cell $port] $index
            lappend connections node$index
            lappend lines "* node$index is $port of $cell"
            lappend lines "vhold$index hold$index 0 dc 0 ac 0"
            lappend lines "chold$index node$index hold$index $hold"
        }
    }
    return [concat [list "x$cell [join $connections] $cell"] $lines]
}

proc jidra::symmetry::deck {corner cells lines} {
    set c [jidra::char::corner $corner]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "no models $models"
    }
    set deck {}
    lappend deck "* jidra symmetry of [join $cells {, }] at $corner"
    lappend deck ".lib $models [dict get $c process]"
    foreach cell $cells {
        lappend deck ".include $cell.spice"
    }
    lappend deck ".temp [dict get $c temp]"
    lappend deck "vpwr vpwr 0 [dict get $c vdd]"
    lappend deck {*}$lines
    lappend deck ".end"
    return "[join $deck \n]\n"
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# A device whose drain and source are a few millivolts apart in weak
# inversion, as the equaliser between T and F is, loads the higher of the
# two more, so that the plain figures follow the operating point rather than
# the layout: on the mirrored stand-in of dr_and2_1 in tests/cases/symmetry,
# without its extra capacitor on T, T read 1.30 fF and F 1.79 fF, and the
# current each sent into the other when driven was 0.47 against -0.02 fF.
# Each member is therefore given its own figure plus half of what it sends
# into the other less what it takes from it, which splits the device's
# share evenly (1.545 fF each there).  Where the coupling of the two members
# is reciprocal, as wiring and junctions are, both currents are equal and
# the figure is the plain total.

# both figures of each pair {a b} of node indices in PAIRS, in F, from one
# ngspice session
proc jidra::symmetry::measure {folder deck pairs} {
    variable frequency
    set session [jidra::sim::open_session $folder $deck]
    set code [catch {
        jidra::sim::send session op
        set commands {}
        set names {}
        set k 0
        foreach pair $pairs {
            incr k
            foreach driven $pair other [lreverse $pair] side {a b} {
                lappend commands "alter @vhold$driven\[acmag\]=1"
                lappend commands "ac lin 1 $frequency $frequency"
                lappend commands "let self$k$side = -imag(i(vhold$driven))/(2*pi*$frequency)"
                lappend commands "let cross$k$side = imag(i(vhold$other))/(2*pi*$frequency)"
                lappend commands "print self$k$side"
                lappend commands "print cross$k$side"
                lappend commands "alter @vhold$driven\[acmag\]=0"
                lappend names self$k$side cross$k$side
            }
        }
        jidra::sim::measure session [join $commands \n] $names
    } values]
    if {$code} {
        jidra::sim::abandon session
        error $values
    }
    jidra::sim::close_session session

    set result [dict create]
    set k 0
    foreach pair $pairs {
        incr k
        set skew [expr {([dict get $values cross${k}a] - [dict get $values cross${k}b]) / 2}]
        dict set result $pair [list \
            [expr {[dict get $values self${k}a] + $skew}] \
            [expr {[dict get $values self${k}b] - $skew}]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

# the node of a netlist that a table names, matched without case
proc jidra::symmetry::find {name names} {
    foreach node $names {
        if {[string equal -nocase $node $name]} {
            return $node
        }
    }
    return ""
}

# node indices of a cell's pair of nodes
proc jidra::symmetry::indices {held cell nodes} {
    set result {}
    foreach node $nodes {
        lappend result [dict get $held [list $cell $node]]
    }
    return $result
}

# pairs of a cell, each as {first second nodes message}: the netlist's two
# nodes, or the message of why they cannot be measured
proc jidra::symmetry::pairs {cell spec netlist where} {
    set declared [jidra::verilog::field $cell $spec nodes]
    if {[llength $declared] == 0} {
        error "the table gives no node pairs"
    }
    set names [concat [dict get $netlist ports] [dict get $netlist inner]]
    set held  [concat [jidra::verilog::field $cell $spec inputs] VPWR VPB VGND VNB]
    set result {}
    foreach pair $declared {
        if {[llength $pair] != 2 || [string equal -nocase {*}$pair]} {
            error "node pair '$pair' is not two nodes"
        }
        set found {}
        foreach name $pair {
            set node [find $name $names]
            if {$node eq ""} {
                lappend result [list {*}$pair {} "no node $name in $where"]
                break
            }
            if {$node in $held} {
                lappend result [list {*}$pair {} "node $name is a supply or an input, held by its source"]
                break
            }
            lappend found $node
        }
        if {[llength $found] == 2} {
            lappend result [list {*}$pair $found {}]
        }
    }
    return $result
}

proc jidra::symmetry::check {table cells names} {
    variable root
    variable limit
    variable compared
    variable over
    variable ratios
    variable labels

    set corner tt
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        set corner $::env(SIGNOFF_CORNER)
    }
    set folder [file join $root build symmetry]
    file delete -force $folder
    file mkdir $folder

    # netlists and pairs
    set simulated {}
    set plans [dict create]
    set lines {}
    set held [dict create]
    foreach cell $names {
        set where [file join build extracted $cell.spice]
        set path  [file join $root $where]
        if {![dict exists $cells $cell]} {
            error_line $cell - "cell $cell is not in $table"
            continue
        }
        set spec [dict get $cells $cell]
        if {[catch {
            set netlist [netlist $path $where $cell]
            set plan [pairs $cell $spec $netlist $where]
            set part [instance $cell $spec $netlist $where held]
        } message]} {
            error_line $cell - $message
            continue
        }
        set handle [open [file join $folder $cell.spice] w]
        puts -nonewline $handle [dict get $netlist text]
        close $handle
        lappend simulated $cell
        lappend lines {*}$part
        dict set plans $cell $plan
    }

    # one ngspice session for every cell
    set values [dict create]
    set failure ""
    if {[llength $simulated] > 0} {
        set measured {}
        foreach cell $simulated {
            foreach plan [dict get $plans $cell] {
                set found [lindex $plan 2]
                if {[llength $found] == 2} {
                    lappend measured [indices $held $cell $found]
                }
            }
        }
        if {[catch {
            set values [measure $folder [deck $corner $simulated $lines] [lsort -unique $measured]]
        } message]} {
            set failure $message
        }
    }

    # one line for each pair
    foreach cell $simulated {
        foreach plan [dict get $plans $cell] {
            lassign $plan first second found message
            set label $first/$second
            if {$message ne ""} {
                error_line $cell $label $message
                continue
            }
            if {$failure ne ""} {
                error_line $cell $label $failure
                continue
            }
            lassign [dict get $values [indices $held $cell $found]] a b
            if {!($a > 0 && $b > 0) || [catch {expr {max($a, $b) / min($a, $b)}} ratio]} {
                error_line $cell $label "capacitances $a and $b F, not both positive"
                continue
            }
            incr compared
            dict set ratios [string tolower $cell:$first] $ratio
            dict set labels [string tolower $cell:$first] [list $cell $label $first]
            set status ok
            if {$ratio > $limit} {
                set status over
                incr over
            }
            set heavier [expr {$a >= $b ? $first : $second}]
            line $status $cell $label [format "%.6f  %.6f  %.5f  %s" \
                [expr {$a * 1e15}] [expr {$b * 1e15}] $ratio $heavier]
        }
    }
    return $corner
}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

# Rows keyed symmetry:CELL:NODE, NODE the first of the pair, keep that
# pair's miss open, as railcap's rows do; 1 when a pair is over without a
# row, or a row stands over no miss
proc jidra::symmetry::settle {path rows} {
    variable ratios
    variable labels
    variable limit
    set figures [dict create]
    dict for {key ratio} $ratios {
        lassign [dict get $labels $key] cell label first
        dict set figures $key [list $ratio "$cell $label" "no row symmetry:$cell:$first"]
    }
    return [jidra::pending::settle $path $rows $figures $limit ratio]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::symmetry::main {argv} {
    variable limit
    variable compared
    variable over
    variable errors

    lassign [jidra::pending::option $argv] pending argv
    if {[llength $argv] < 2} {
        error "usage: tclsh char/symmetry.tcl \[-pending FILE\] TABLE CELL ..."
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set names [lsort -unique [lassign $argv table]]
    set cells [jidra::verilog::load $table]

    # a garbled list fails before the simulation
    set rows {}
    if {$pending ne ""} {
        set rows [jidra::pending::rows $pending symmetry symmetry:CELL:NODE]
    }

    set corner [check $table $cells $names]

    set count   [llength $names]
    set percent [format %g [expr {($limit - 1) * 100}]]
    puts "symmetry: $count [expr {$count == 1 ? "cell" : "cells"}] at $corner, capacitances in fF,\
        $compared pairs compared, [expr {$compared - $over}] within $percent%,\
        $over over, $errors not measured"

    if {$pending ne ""} {
        return [expr {[settle $pending $rows] || $errors > 0}]
    }
    return [expr {$over > 0 || $errors > 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "symmetry.tcl"} {
    if {[catch {jidra::symmetry::main $argv} result]} {
        puts stderr "symmetry.tcl: $result"
        exit 1
    }
    exit $result
}
