#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# railcap.tcl    equal Liberty capacitance on both rails of an input
# ----------------------------------------------------------------------------
#
# usage: tclsh char/railcap.tcl [-pending FILE] TABLE LIB ...

namespace eval jidra::railcap {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Unequal loads on the two rails of an input leak the data in the
    # energy of the cell that drives them (design review, finding R5).
    variable limit      1.02
    variable attributes {capacitance rise_capacitance fall_capacitance}

    variable compared 0
    variable over     0
    variable errors   0

    # greatest ratio of each pair over every file and attribute, and the
    # name a report line gives it, by cell:pin in lower case
    variable worst  [dict create]
    variable labels [dict create]
}

source [file join $jidra::railcap::root char verilog.tcl]
source [file join $jidra::railcap::root char libread.tcl]
source [file join $jidra::railcap::root char pending.tcl]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc jidra::railcap::line {status path cell pair attribute text} {
    puts [format "%-5s  %s  %-10s  %-8s  %-16s  %s" \
        $status $path $cell $pair $attribute $text]
}

proc jidra::railcap::error_line {path cell pair attribute message} {
    variable errors
    incr errors
    line error $path $cell $pair $attribute $message
}

# a capacitance as a positive number
proc jidra::railcap::value {cell pin attribute} {
    set text [jidra::libread::attribute [jidra::libread::pin $cell $pin] $attribute]
    if {![regexp $jidra::libread::number $text]} {
        error "$attribute of $pin is '$text', not a number"
    }
    ::scan $text %g number
    if {$number <= 0} {
        error "$attribute of $pin is $text, not positive"
    }
    return $number
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

proc jidra::railcap::check {path cells} {
    variable limit
    variable attributes
    variable compared
    variable over
    variable worst
    variable labels

    if {[catch {jidra::libread::read $path} library]} {
        error_line $path - - - $library
        return
    }
    dict for {name spec} $cells {
        if {[catch {jidra::libread::cell $library $name} cell]} {
            error_line $path $name - - "no cell $name in the Liberty file"
            continue
        }
        set inputs [jidra::verilog::field $name $spec inputs]
        foreach pair [jidra::verilog::field $name $spec pairs] {
            lassign $pair true false
            if {$true ni $inputs || $false ni $inputs} {
                continue
            }
            set label $true/$false
            foreach attribute $attributes {
                if {[catch {
                    list [value $cell $true $attribute] [value $cell $false $attribute]
                } values]} {
                    error_line $path $name $label $attribute $values
                    continue
                }
                lassign $values a b
                set ratio [expr {max($a, $b) / min($a, $b)}]
                incr compared
                set key [string tolower $name:$true]
                dict set labels $key ${name}_$true
                if {![dict exists $worst $key] || $ratio > [dict get $worst $key]} {
                    dict set worst $key $ratio
                }
                set status ok
                if {$ratio > $limit} {
                    set status over
                    incr over
                }
                line $status $path $name $label $attribute \
                    [format "%.10f  %.10f  %.5f" $a $b $ratio]
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

# Rows keyed railcap:CELL:PIN keep that pair's miss open, as signoff's own
# rows do; 1 when a pair is over without a row, or a row stands over no miss
proc jidra::railcap::settle {path} {
    variable worst
    variable labels
    variable limit
    set rows [jidra::pending::rows $path railcap railcap:CELL:PIN]
    set figures [dict create]
    dict for {key ratio} $worst {
        dict set figures $key [list $ratio [dict get $labels $key] "no row"]
    }
    return [jidra::pending::settle $path $rows $figures $limit "worst ratio"]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::railcap::main {argv} {
    variable limit
    variable compared
    variable over
    variable errors
    variable worst

    lassign [jidra::pending::option $argv] pending argv
    if {[llength $argv] < 2} {
        error "usage: tclsh char/railcap.tcl \[-pending FILE\] TABLE LIB ..."
    }
    set libraries [lassign $argv table]
    set cells [jidra::verilog::load $table]
    if {[dict size $cells] == 0} {
        error "cell table $table holds no cell"
    }

    foreach path $libraries {
        check $path $cells
    }

    set files   [llength $libraries]
    set percent [format %g [expr {($limit - 1) * 100}]]
    puts "railcap: $files Liberty [expr {$files == 1 ? "file" : "files"}],\
        $compared comparisons, [expr {$compared - $over}] within $percent%,\
        $over over, $errors not read"
    if {$compared == 0 && $errors == 0} {
        error "no cell of $table has a pair of rail inputs"
    }

    if {$pending ne ""} {
        return [expr {[settle $pending] || $errors > 0}]
    }
    return [expr {$over > 0 || $errors > 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "railcap.tcl"} {
    if {[catch {jidra::railcap::main $argv} result]} {
        puts stderr "railcap.tcl: $result"
        exit 1
    }
    exit $result
}
