#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# verilog.tcl    Verilog models from the cell table
# ----------------------------------------------------------------------------
#
# usage: tclsh char/verilog.tcl TABLE OUTDIR [-liberty LIB] [CELL ...]

namespace eval jidra::verilog {
    variable here [file dirname [file normalize [info script]]]
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc jidra::verilog::load {path} {
    if {![file readable $path]} {
        error "no cell table $path"
    }
    namespace eval ::jidra::table {variable cells [dict create]}
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "cell table $path: $message"
    }
    return $::jidra::table::cells
}

# a rail function in rail pins, checked against the names it may use
proc jidra::verilog::expression {cell pin text names} {
    if {[string trim $text] eq ""} {
        error "$cell/$pin: empty function"
    }
    if {![regexp {^[A-Za-z0-9_&|!^() ]+$} $text]} {
        error "$cell/$pin: function '$text' uses a character other than names, & | ! ^ and brackets"
    }
    foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $text] {
        if {$word ni $names} {
            error "$cell/$pin: function '$text' names '$word', which is no input or state of the cell"
        }
    }
    set depth 0
    foreach char [split $text ""] {
        if {$char eq "("} {incr depth}
        if {$char eq ")"} {incr depth -1}
        if {$depth < 0} {
            error "$cell/$pin: function '$text' closes a bracket it never opened"
        }
    }
    if {$depth != 0} {
        error "$cell/$pin: function '$text' leaves a bracket open"
    }
    return [string map {! ~} $text]
}

proc jidra::verilog::field {cell spec key} {
    if {![dict exists $spec $key]} {
        error "$cell: the table gives no '$key'"
    }
    return [dict get $spec $key]
}

# ----------------------------------------------------------------------------
# Specify block
# ----------------------------------------------------------------------------

# value of an arc's table at the middle of its indices
proc jidra::verilog::point {where timing name} {
    if {![dict exists $timing tables $name]} {
        error "$where: no $name table"
    }
    if {[catch {jidra::libread::middle [dict get $timing tables $name]} value]} {
        error "$where: $name: $value"
    }
    return $value
}

proc jidra::verilog::ns {value} {
    return [format %.3f $value]
}

# related pins of an arc, every one an input of the cell
proc jidra::verilog::related {where timing inputs} {
    set pins [regexp -all -inline {\S+} [dict get $timing related_pin]]
    foreach pin $pins {
        if {$pin ni $inputs} {
            error "$where: related pin $pin is no input of the cell"
        }
    }
    return $pins
}

# the limit of a timing check and the edge of data it applies to
proc jidra::verilog::constraint {where timing} {
    set limits {}
    foreach name {rise_constraint fall_constraint} edge {posedge negedge} {
        if {[dict exists $timing tables $name]} {
            dict set limits $edge [point $where $timing $name]
        }
    }
    switch [dict size $limits] {
        0 {
            error "$where: no rise_constraint or fall_constraint table"
        }
        1 {
            lassign $limits edge limit
        }
        2 {
            set edge ""
            set limit [tcl::mathfunc::max {*}[dict values $limits]]
        }
    }

    # $setup and $hold take no negative limit, so a negative constraint
    # (common for hold) is written as 0
    return [list $edge [ns [expr {max($limit, 0.0)}]]]
}

# specify lines of a cell from the Liberty file LIBERTY, read as LIBRARY
proc jidra::verilog::specify {cell spec library liberty} {
    set inputs  [field $cell $spec inputs]
    set outputs [field $cell $spec outputs]
    if {[catch {jidra::libread::cell $library $cell} group]} {
        error "cell $cell is not in $liberty"
    }

    # delay paths
    set paths {}
    foreach port $outputs {
        if {[catch {jidra::libread::pin $group $port} pin]} {
            error "$cell/$port: no pin $port in $liberty"
        }
        set timings [jidra::libread::timings $pin]
        if {[llength $timings] == 0} {
            error "$cell/$port: no timing group in $liberty"
        }
        set edges [dict create]
        foreach timing $timings {
            set type [dict get $timing timing_type]
            foreach from [related "$cell/$port" $timing $inputs] {
                set where "$cell/$port from $from ($type)"
                switch $type {
                    combinational {
                        set rise [ns [point $where $timing cell_rise]]
                        set fall [ns [point $where $timing cell_fall]]
                        lappend paths "($from => $port) = ($rise, $fall);"
                    }
                    combinational_rise {
                        set rise [ns [point $where $timing cell_rise]]
                        lappend paths "(posedge $from => ($port +: $from)) = ($rise);"
                    }
                    rising_edge - falling_edge {
                        set table [expr {$type eq "rising_edge" ? "cell_rise" : "cell_fall"}]
                        if {[dict exists $edges $from $type]} {
                            error "$where: a second $type arc"
                        }
                        dict set edges $from $type [ns [point $where $timing $table]]
                    }
                    default {
                        error "$where: no Verilog path is written for timing_type $type"
                    }
                }
            }
        }

        # a sampler's output rises at one edge of the clock and falls at
        # the other, one full path with the delay of each
        dict for {from pair} $edges {
            foreach type {rising_edge falling_edge} {
                if {![dict exists $pair $type]} {
                    error "$cell/$port from $from: no $type arc to go with the other edge"
                }
            }
            lappend paths "($from => $port) = ([dict get $pair rising_edge], [dict get $pair falling_edge]);"
        }
    }

    # timing checks
    set checks {}
    foreach port $inputs {
        if {[catch {jidra::libread::pin $group $port} pin]} {
            error "$cell/$port: no pin $port in $liberty"
        }
        foreach timing [jidra::libread::timings $pin] {
            set type [dict get $timing timing_type]
            foreach clock [related "$cell/$port" $timing $inputs] {
                set where "$cell/$port to $clock ($type)"
                switch -regexp -matchvar match $type {
                    {^(setup|hold)_(rising|falling)$} {
                        lassign $match - check edge
                        set edge [expr {$edge eq "rising" ? "posedge" : "negedge"}]
                        lassign [constraint $where $timing] data limit
                        set data [string trim "$data $port"]
                        if {$check eq "setup"} {
                            lappend checks "\$setup($data, $edge $clock, $limit);"
                        } else {
                            lappend checks "\$hold($edge $clock, $data, $limit);"
                        }
                    }
                    {^min_pulse_width$} {
                        foreach name {rise_constraint fall_constraint} edge {posedge negedge} {
                            if {[dict exists $timing tables $name]} {
                                lappend checks "\$width($edge $port, [ns [point $where $timing $name]]);"
                            }
                        }
                    }
                    default {
                        error "$where: no Verilog check is written for timing_type $type"
                    }
                }
            }
        }
    }

    set lines {}
    lappend lines "    specify"
    foreach line [concat $paths $checks] {
        lappend lines "        $line"
    }
    lappend lines "    endspecify"
    return $lines
}

# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

# LIBRARY is the Liberty file LIBERTY as read; without it no specify block
# is written
proc jidra::verilog::module {cell spec {liberty ""} {library ""}} {
    set kind    [field $cell $spec kind]
    set inputs  [field $cell $spec inputs]
    set outputs [field $cell $spec outputs]
    set function [field $cell $spec function]
    set names $inputs
    if {$kind eq "sampler"} {
        set state [field $cell $spec state]
        if {[llength $state] != 2} {
            error "$cell: a sampler has a state pair, got '$state'"
        }
        lappend names {*}$state
    } elseif {$kind ne "precharged"} {
        error "$cell: unknown kind '$kind'"
    }

    set ports [concat $inputs $outputs]
    set lines {}
    if {$liberty eq ""} {
        lappend lines "// Generated by char/verilog.tcl from cells/table.tcl; do not edit."
    } else {
        lappend lines "// Generated by char/verilog.tcl from cells/table.tcl and $liberty; do not edit."
    }
    lappend lines "`timescale 1ns / 1ps"
    lappend lines ""
    lappend lines "module $cell ("
    set entries {}
    foreach port $ports {
        lappend entries "    $port"
    }
    lappend lines [join $entries ",\n"]
    lappend lines "`ifdef USE_POWER_PINS"
    lappend lines "    , VPWR, VGND, VPB, VNB"
    lappend lines "`endif"
    lappend lines ");"
    foreach port $inputs {
        lappend lines "    input  $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    lappend lines "    inout  VPWR, VGND, VPB, VNB;"
    lappend lines "`endif"
    lappend lines ""

    if {$kind eq "sampler"} {
        lassign $state iq iqn
        set next  [expression $cell next [field $cell $spec next] $inputs]
        set clock [field $cell $spec clock]
        if {$clock ni $inputs} {
            error "$cell: clock '$clock' is no input"
        }
        lappend lines "    // state sampled at the rising edge of $clock"
        lappend lines "    reg $iq;"
        lappend lines "    wire $iqn = ~$iq;"
        lappend lines "    always @(posedge $clock)"
        lappend lines "        $iq <= $next;"
        lappend lines ""
    }

    foreach port $outputs {
        if {![dict exists $function $port]} {
            error "$cell: the table gives no function for output $port"
        }
        set text [expression $cell $port [dict get $function $port] $names]
        lappend lines "    assign $port = $text;"
    }
    dict for {port text} $function {
        if {$port ni $outputs} {
            error "$cell: function for '$port', which is no output"
        }
    }
    if {$liberty ne ""} {
        lappend lines ""
        lappend lines {*}[specify $cell $spec $library $liberty]
    }
    lappend lines ""
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::verilog::main {argv} {
    variable here
    set usage "usage: tclsh char/verilog.tcl TABLE OUTDIR \[-liberty LIB\] \[CELL ...\]"
    if {[llength $argv] < 2} {
        error $usage
    }
    set argv [lassign $argv table outdir]
    set liberty ""
    set names {}
    while {[llength $argv] > 0} {
        set argv [lassign $argv word]
        if {$word ne "-liberty"} {
            lappend names $word
        } elseif {$liberty ne "" || [llength $argv] == 0} {
            error $usage
        } else {
            set argv [lassign $argv liberty]
        }
    }

    set cells [load $table]
    if {[llength $names] == 0} {
        set names [dict keys $cells]
    }

    # The reader is sourced only here, so that tools which source this file
    # for its table loader need not carry libread.tcl.
    set library ""
    if {$liberty ne ""} {
        source [file join $here libread.tcl]
        set library [jidra::libread::read $liberty]
    }

    # every module is made before any file is written
    set texts [dict create]
    foreach cell $names {
        if {![dict exists $cells $cell]} {
            error "cell $cell is not in $table"
        }
        dict set texts $cell [module $cell [dict get $cells $cell] $liberty $library]
    }
    file mkdir $outdir
    dict for {cell text} $texts {
        set path [file join $outdir $cell.v]
        set out [open $path.tmp w]
        puts -nonewline $out $text
        close $out
        file rename -force $path.tmp $path
    }
}

if {[info exists argv0] && [file tail $argv0] eq "verilog.tcl"} {
    if {[catch {jidra::verilog::main $argv} message]} {
        puts stderr "verilog.tcl: $message"
        exit 1
    }
}
