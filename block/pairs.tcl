#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# pairs.tcl    rail capacitance of every routed pair
# ----------------------------------------------------------------------------
#
# usage: tclsh block/pairs.tcl TABLE SPEF LIB ...
#
# Reads the SPEF that OpenROAD's extraction writes for a routed block.  A
# rail's wire capacitance is its D_NET total (ground and coupling, checked
# against the sum of its CAP lines); its pin capacitance is the Liberty
# capacitance of every input pin it reaches.  A block port adds nothing.

namespace eval jidra::pairs {
    variable here [file dirname [file normalize [info script]]]
    # D_NET total against the sum of its CAP lines
    variable agree 1e-3
}
source [file join [file dirname $jidra::pairs::here] char verilog.tcl]
source [file join [file dirname $jidra::pairs::here] char libread.tcl]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc jidra::pairs::table {path} {
    set outputs [dict create]
    dict for {cell spec} [jidra::verilog::load $path] {
        if {![dict exists $spec pairs] || ![dict exists $spec outputs]} {
            error "cell table $path: $cell gives no pairs or no outputs"
        }
        foreach pair [dict get $spec pairs] {
            if {[lindex $pair 0] in [dict get $spec outputs]} {
                dict lappend outputs $cell $pair
            }
        }
    }
    return $outputs
}

# input pin capacitance of every cell of the Liberty files, in pF
proc jidra::pairs::pin_caps {paths} {
    set caps [dict create]
    foreach path $paths {
        set library [jidra::libread::read $path]
        set unit [jidra::libread::complex $library capacitive_load_unit]
        if {[llength $unit] != 2 || ![string is double -strict [lindex $unit 0]]} {
            error "$path: capacitive_load_unit '$unit' is not a number and a unit"
        }
        switch -- [string tolower [lindex $unit 1]] {
            pf      {set scale [lindex $unit 0]}
            ff      {set scale [expr {[lindex $unit 0] * 1e-3}]}
            default {error "$path: capacitive_load_unit in '[lindex $unit 1]', neither pf nor ff"}
        }
        foreach name [jidra::libread::cells $library] {
            set cell [jidra::libread::cell $library $name]
            foreach pin_name [jidra::libread::pins $cell] {
                set pin [jidra::libread::pin $cell $pin_name]
                if {[jidra::libread::attribute $pin direction] ne "input"} {
                    continue
                }
                set value [jidra::libread::attribute $pin capacitance ""]
                if {![string is double -strict $value]} {
                    error "$path: $name/$pin_name has no capacitance"
                }
                dict set caps $name $pin_name [expr {$value * $scale}]
            }
        }
    }
    return $caps
}

# nets of a SPEF as name -> {total ground coupling conn}, conn a list of
# {instance pin direction cell}; a port is {"" port direction ""}
proc jidra::pairs::spef {path} {
    variable agree
    if {![file readable $path]} {
        error "no SPEF $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set names  [dict create]
    set scale  ""
    set nets   [dict create]
    set net    ""
    set part   ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head  [lindex $words 0]

        # header and name map
        if {$net eq ""} {
            switch -glob -- $head {
                *C_UNIT {
                    lassign $words - value unit
                    if {![string is double -strict $value]} {
                        error "$path:$number: C_UNIT '$value' is not a number"
                    }
                    switch -- [string toupper $unit] {
                        PF      {set scale $value}
                        FF      {set scale [expr {$value * 1e-3}]}
                        default {error "$path:$number: C_UNIT in '$unit', neither PF nor FF"}
                    }
                }
                *NAME_MAP {
                    set part names
                }
                *DESIGN_FLOW {
                    # a total that holds the pin loads would count them twice
                    if {[regexp {"PIN_CAP ([A-Z_]+)"} $line -> mode] && $mode ne "NONE"} {
                        error "$path:$number: PIN_CAP $mode; only PIN_CAP NONE keeps pin loads out of the totals"
                    }
                }
                *D_NET {
                    if {$scale eq ""} {
                        error "$path:$number: a D_NET before any C_UNIT"
                    }
                    lassign $words - net total
                    if {[llength $words] != 3 || ![string is double -strict $total]} {
                        error "$path:$number: D_NET line '$line' is not a name and a total"
                    }
                    set net [expand $path $number $names $net]
                    dict set nets $net [dict create total [expr {$total * $scale}] \
                        ground 0.0 coupling 0.0 conn {}]
                    set part ""
                }
                default {
                    if {$part eq "names" && [regexp {^\*[0-9]+$} $head]} {
                        if {[llength $words] != 2} {
                            error "$path:$number: name map line '$line' is not two words"
                        }
                        dict set names $head [lindex $words 1]
                    } elseif {[string match {\**} $head] || $part ne "names"} {
                        set part ""
                    }
                }
            }
            continue
        }

        # inside a D_NET
        switch -- $head {
            *CONN - *CAP - *RES {
                set part $head
            }
            *D_NET {
                error "$path:$number: net $net has no *END before the next D_NET"
            }
            *END {
                set ground   [dict get $nets $net ground]
                set coupling [dict get $nets $net coupling]
                set total    [dict get $nets $net total]
                set sum [expr {$ground + $coupling}]
                if {abs($sum - $total) > $agree * max($total, 1e-18)} {
                    error [format "%s: net %s has a D_NET total of %.6g pF and CAP lines summing to %.6g pF" \
                        $path $net $total $sum]
                }
                set net ""
                set part ""
            }
            default {
                switch -- $part {
                    *CONN {
                        dict with nets $net {
                            lappend conn [connection $path $number $names $words]
                        }
                    }
                    *CAP {
                        set value [lindex $words end]
                        if {[llength $words] ni {3 4} || ![string is double -strict $value]} {
                            error "$path:$number: CAP line '$line' is not an index, one or two nodes and a value"
                        }
                        set key [expr {[llength $words] == 3 ? "ground" : "coupling"}]
                        dict with nets $net {
                            set $key [expr {[set $key] + $value * $scale}]
                        }
                    }
                    *RES {}
                    default {
                        error "$path:$number: line '$line' in net $net outside CONN, CAP and RES"
                    }
                }
            }
        }
    }
    if {$net ne ""} {
        error "$path: net $net has no *END"
    }
    if {[dict size $nets] == 0} {
        error "$path holds no D_NET"
    }
    return $nets
}

# *12 or *12:A through the name map
proc jidra::pairs::expand {path number names text} {
    if {[regexp {^(\*[0-9]+)(:.*)?$} $text -> key rest]} {
        if {![dict exists $names $key]} {
            error "$path:$number: name $key is not in the name map"
        }
        return [dict get $names $key]$rest
    }
    return $text
}

proc jidra::pairs::connection {path number names words} {
    set kind [lindex $words 0]
    set node [expand $path $number $names [lindex $words 1]]
    set direction [lindex $words 2]
    if {$direction ni {I O B}} {
        error "$path:$number: connection '[join $words]' has no direction I, O or B"
    }
    if {$kind eq "*P"} {
        return [list "" $node $direction ""]
    }
    if {$kind ne "*I" || ![regexp {^(.+):([^:]+)$} $node -> instance pin]} {
        error "$path:$number: connection '[join $words]' is neither *P PORT nor *I INSTANCE:PIN"
    }
    set at [lsearch -exact $words *D]
    if {$at < 0 || $at + 1 >= [llength $words]} {
        error "$path:$number: connection '[join $words]' names no cell (*D)"
    }
    return [list $instance $pin $direction [lindex $words [expr {$at + 1}]]]
}

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

# one row per output pair of every instance of a table cell
proc jidra::pairs::rows {outputs nets caps} {
    # the net that each instance's output pin drives
    set driven [dict create]
    dict for {net data} $nets {
        foreach item [dict get $data conn] {
            lassign $item instance pin direction cell
            if {$direction eq "O" && [dict exists $outputs $cell]} {
                dict set driven $instance cell $cell
                dict set driven $instance $pin $net
            }
        }
    }

    set rows {}
    foreach instance [lsort -dictionary [dict keys $driven]] {
        set cell [dict get $driven $instance cell]
        foreach pair [dict get $outputs $cell] {
            set row [list $instance/[lindex $pair 0]]
            foreach pin $pair {
                if {![dict exists $driven $instance $pin]} {
                    error "$instance ($cell) drives no net from $pin"
                }
                set net  [dict get $driven $instance $pin]
                set pins 0.0
                foreach item [dict get $nets $net conn] {
                    lassign $item load_instance load_pin direction load_cell
                    if {$direction ne "I" || $load_instance eq ""} {
                        continue
                    }
                    if {![dict exists $caps $load_cell $load_pin]} {
                        error "net $net: no Liberty capacitance for $load_cell/$load_pin"
                    }
                    set pins [expr {$pins + [dict get $caps $load_cell $load_pin]}]
                }
                lappend row $net [dict get $nets $net total] $pins
            }
            if {[lindex $row 1] eq [lindex $row 4]} {
                error "$instance ($cell) drives both rails of [join $pair /] onto net [lindex $row 1]"
            }
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "no instance of a table cell drives a net of the SPEF"
    }
    return $rows
}

# the greater over the lesser of two capacitances
proc jidra::pairs::ratio {a b} {
    if {$a <= 0 || $b <= 0} {
        error "a rail of zero capacitance has no ratio"
    }
    return [expr {max($a, $b) / min($a, $b)}]
}

proc jidra::pairs::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n == 0} {
        error "no value for a median"
    }
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# the report; figures in fF
proc jidra::pairs::report {rows} {
    set lines {}
    lappend lines [format "%-22s %-10s %-10s %8s %8s %8s %8s %8s %8s %7s %7s" \
        pair true complement wire_t wire_c pins_t pins_c total_t total_c wire total]
    set worst_wire  {0 ""}
    set worst_total {0 ""}
    set wires  {}
    set totals {}
    foreach row $rows {
        lassign $row name net_t wire_t pins_t net_c wire_c pins_c
        set total_t [expr {$wire_t + $pins_t}]
        set total_c [expr {$wire_c + $pins_c}]
        set wire  [ratio $wire_t $wire_c]
        set total [ratio $total_t $total_c]
        lappend wires $wire
        lappend totals $total
        if {$wire > [lindex $worst_wire 0]} {
            set worst_wire [list $wire $name]
        }
        if {$total > [lindex $worst_total 0]} {
            set worst_total [list $total $name]
        }
        lappend lines [format "%-22s %-10s %-10s %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f %7.3f %7.3f" \
            $name $net_t $net_c [expr {$wire_t * 1e3}] [expr {$wire_c * 1e3}] \
            [expr {$pins_t * 1e3}] [expr {$pins_c * 1e3}] \
            [expr {$total_t * 1e3}] [expr {$total_c * 1e3}] $wire $total]
    }
    lappend lines ""
    lappend lines [format "pairs %d" [llength $rows]]
    lappend lines [format "total ratio worst %.3f (%s) median %.3f" \
        {*}$worst_total [median $totals]]
    lappend lines [format "wire ratio worst %.3f (%s) median %.3f" \
        {*}$worst_wire [median $wires]]
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::pairs::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: tclsh block/pairs.tcl TABLE SPEF LIB ..."
    }
    set outputs [table [lindex $argv 0]]
    set nets    [spef [lindex $argv 1]]
    set caps    [pin_caps [lrange $argv 2 end]]
    puts [report [rows $outputs $nets $caps]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jidra::pairs::main $argv} message]} {
        puts stderr "pairs: $message"
        exit 1
    }
}
