#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# liberty.tcl    writes one corner's Liberty from characterised cells
# ----------------------------------------------------------------------------
#
# usage: tclsh char/liberty.tcl CORNER OUT RESULT ...

namespace eval jidra::liberty {}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# a result file of char/char.tcl: a comment line, then key-value lines
proc jidra::liberty::load {path} {
    if {![file readable $path]} {
        error "no characterisation result $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set body {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#"} {
            lappend body $line
        }
    }
    set result [join $body \n]
    if {[catch {dict size $result}]} {
        error "$path: garbled, not a list of keys and values"
    }
    foreach key {cell corner vdd temp kind area description slews loads
                 constraint_slews arcs power pins constraints leakage} {
        if {![dict exists $result $key]} {
            error "$path: no '$key'"
        }
    }
    foreach key {vdd temp area} {
        if {![string is double -strict [dict get $result $key]]} {
            error "$path: '$key' is not a number"
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------

proc jidra::liberty::number {value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "'$value' is not a finite number"
    }
    return [format %.7f $value]
}

proc jidra::liberty::row {values} {
    set list {}
    foreach value $values {
        lappend list [number $value]
    }
    return "\"[join $list {, }]\""
}

# a table group at the given indent: index lines, then rows of values
proc jidra::liberty::table {indent name template index1 index2 rows {scale 1.0}} {
    set pad [string repeat " " $indent]
    set lines {}
    lappend lines "$pad$name (\"$template\") \{"
    lappend lines "$pad    index_1([row $index1]);"
    if {$index2 ne ""} {
        lappend lines "$pad    index_2([row $index2]);"
    }
    set texts {}
    foreach values $rows {
        if {$index2 ne "" && [llength $values] != [llength $index2]} {
            error "$name: a row of [llength $values] values for [llength $index2] indices"
        }
        set scaled {}
        foreach value $values {
            lappend scaled [expr {$value * $scale}]
        }
        lappend texts [row $scaled]
    }
    if {$index2 eq ""} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index1]} {
            error "$name: a one-index table needs one row of [llength $index1] values"
        }
    } elseif {[llength $rows] != [llength $index1]} {
        error "$name: [llength $rows] rows for [llength $index1] indices"
    }
    lappend lines "$pad    values([join $texts ", \\\n$pad           "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc jidra::liberty::function {text} {
    return "([string map {" " ""} $text])"
}

# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

proc jidra::liberty::corner_name {corner temp vdd} {
    # formatted apart: expr would read 025 back as an octal number
    if {$temp < 0} {
        set t [format n%02d [expr {-int($temp)}]]
    } else {
        set t [format %03d [expr {int($temp)}]]
    }
    set v [string map {. v} [format %.2f $vdd]]
    return "${corner}_${t}C_$v"
}

proc jidra::liberty::header {name corner temp vdd slews loads constraint_slews} {
    set lines {}
    lappend lines "library (\"$name\") \{"
    lappend lines "    technology(\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    lappend lines "    bus_naming_style : \"%s\[%d\]\";"
    lappend lines "    time_unit : \"1ns\";"
    lappend lines "    voltage_unit : \"1V\";"
    lappend lines "    leakage_power_unit : \"1nW\";"
    lappend lines "    current_unit : \"1mA\";"
    lappend lines "    pulling_resistance_unit : \"1kohm\";"
    lappend lines "    capacitive_load_unit(1.0000000000, \"pf\");"
    lappend lines "    default_cell_leakage_power : 0.0000000000;"
    lappend lines "    default_fanout_load : 1.0000000000;"
    lappend lines "    default_inout_pin_cap : 0.0000000000;"
    lappend lines "    default_input_pin_cap : 0.0000000000;"
    lappend lines "    default_max_transition : [number [lindex $slews end]];"
    lappend lines "    default_output_pin_cap : 0.0000000000;"
    lappend lines "    default_operating_conditions : \"$corner\";"
    lappend lines "    operating_conditions (\"$corner\") \{"
    lappend lines "        voltage : [number $vdd];"
    lappend lines "        process : 1.0000000;"
    lappend lines "        temperature : [number $temp];"
    lappend lines "        tree_type : \"balanced_tree\";"
    lappend lines "    \}"
    set n [llength $slews]
    set m [llength $loads]
    set k [llength $constraint_slews]
    lappend lines "    lu_table_template (\"del_1_${n}_$m\") \{"
    lappend lines "        variable_1 : \"input_net_transition\";"
    lappend lines "        variable_2 : \"total_output_net_capacitance\";"
    lappend lines "        index_1([row $slews]);"
    lappend lines "        index_2([row $loads]);"
    lappend lines "    \}"
    lappend lines "    lu_table_template (\"vio_${k}_$k\") \{"
    lappend lines "        variable_1 : \"related_pin_transition\";"
    lappend lines "        variable_2 : \"constrained_pin_transition\";"
    lappend lines "        index_1([row $constraint_slews]);"
    lappend lines "        index_2([row $constraint_slews]);"
    lappend lines "    \}"
    lappend lines "    power_lut_template (\"power_inputs_$n\") \{"
    lappend lines "        variable_1 : \"input_transition_time\";"
    lappend lines "        index_1([row $slews]);"
    lappend lines "    \}"
    lappend lines "    power_lut_template (\"power_outputs_${n}_$m\") \{"
    lappend lines "        variable_1 : \"input_transition_time\";"
    lappend lines "        variable_2 : \"total_output_net_capacitance\";"
    lappend lines "        index_1([row $slews]);"
    lappend lines "        index_2([row $loads]);"
    lappend lines "    \}"
    foreach {supply level} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        lappend lines "    voltage_map(\"$supply\", [number $level]);"
    }
    foreach {key value} {
        input_threshold_pct_fall      50.0
        input_threshold_pct_rise      50.0
        output_threshold_pct_fall     50.0
        output_threshold_pct_rise     50.0
        slew_derate_from_library      1.0
        slew_lower_threshold_pct_fall 20.0
        slew_lower_threshold_pct_rise 20.0
        slew_upper_threshold_pct_fall 80.0
        slew_upper_threshold_pct_rise 80.0
    } {
        lappend lines "    $key : [number $value];"
    }
    lappend lines "    nom_process : 1.0000000;"
    lappend lines "    nom_temperature : [number $temp];"
    lappend lines "    nom_voltage : [number $vdd];"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc jidra::liberty::supplies {} {
    return {        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }}
}

proc jidra::liberty::cell {result} {
    set cell        [dict get $result cell]
    set description [dict get $result description]
    set kind        [dict get $result kind]
    set vdd         [dict get $result vdd]
    set slews       [dict get $result slews]
    set loads       [dict get $result loads]
    set cslews      [dict get $result constraint_slews]
    set n [llength $slews]
    set m [llength $loads]
    set k [llength $cslews]
    set delay_template  del_1_${n}_$m
    set power_template  power_outputs_${n}_$m
    set input_template  power_inputs_$n
    set vio_template    vio_${k}_$k

    set lines {}
    lappend lines "    cell (\"$cell\") \{"
    set total 0.0
    foreach entry [dict get $result leakage] {
        lassign $entry when value
        lappend lines "        leakage_power () \{"
        lappend lines "            value : [number $value];"
        lappend lines "            when : \"$when\";"
        lappend lines "        \}"
        set total [expr {$total + $value}]
    }
    if {![llength [dict get $result leakage]]} {
        error "$cell: no leakage state"
    }
    lappend lines "        area : [number [dict get $result area]];"
    lappend lines "        cell_leakage_power : [number [expr {$total / [llength [dict get $result leakage]]}]];"
    if {$kind eq "sampler"} {
        lassign [dict get $description state] iq iqn
        lappend lines "        ff (\"$iq\",\"$iqn\") \{"
        lappend lines "            clocked_on : \"CLK\";"
        lappend lines "            next_state : \"[dict get $description single]\";"
        lappend lines "        \}"
    }
    lappend lines [supplies]

    # inputs
    foreach pin [dict get $description inputs] {
        if {![dict exists $result pins $pin]} {
            error "$cell: no figures for input $pin"
        }
        set figures [dict get $result pins $pin]
        set rise [expr {abs([dict get $figures rise_charge]) / $vdd * 1e12}]
        set fall [expr {abs([dict get $figures fall_charge]) / $vdd * 1e12}]
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            capacitance : [number [expr {($rise + $fall) / 2.0}]];"
        if {$pin eq "CLK"} {
            lappend lines "            clock : \"true\";"
        }
        lappend lines "            direction : \"input\";"
        lappend lines "            fall_capacitance : [number $fall];"
        if {[dict exists $figures rise_energy] && [dict exists $figures fall_energy]} {
            lappend lines "            internal_power () \{"
            lappend lines [table 16 fall_power $input_template $slews {} [list [dict get $figures fall_energy]]]
            lappend lines [table 16 rise_power $input_template $slews {} [list [dict get $figures rise_energy]]]
            lappend lines "            \}"
        }
        lappend lines "            max_transition : [number [lindex $slews end]];"
        lappend lines "            related_ground_pin : \"VGND\";"
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines "            rise_capacitance : [number $rise];"
        set kinds [dict create]
        foreach constraint [dict get $result constraints] {
            if {[dict get $constraint pin] ne $pin} continue
            dict set kinds [dict get $constraint kind] [dict get $constraint edge] [dict get $constraint values]
        }
        dict for {type edges} $kinds {
            lappend lines "            timing () \{"
            if {[dict exists $edges fall]} {
                lappend lines [table 16 fall_constraint $vio_template $cslews $cslews [dict get $edges fall]]
            }
            lappend lines "                related_pin : \"CLK\";"
            if {[dict exists $edges rise]} {
                lappend lines [table 16 rise_constraint $vio_template $cslews $cslews [dict get $edges rise]]
            }
            lappend lines "                timing_type : \"$type\";"
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # outputs
    foreach output [dict get $description outputs] {
        lappend lines "        pin (\"$output\") \{"
        lappend lines "            direction : \"output\";"
        lappend lines "            function : \"[function [dict get $description function $output]]\";"
        if {![dict exists $result power $output]} {
            error "$cell: no internal energy of $output"
        }
        lappend lines "            internal_power () \{"
        lappend lines [table 16 fall_power $power_template $slews $loads [dict get $result power $output fall]]
        lappend lines "                related_pin : \"CLK\";"
        lappend lines [table 16 rise_power $power_template $slews $loads [dict get $result power $output rise]]
        lappend lines "            \}"
        lappend lines "            max_capacitance : [number [lindex $loads end]];"
        lappend lines "            max_transition : [number [lindex $slews end]];"
        lappend lines "            power_down_function : \"(!VPWR + VGND)\";"
        lappend lines "            related_ground_pin : \"VGND\";"
        lappend lines "            related_power_pin : \"VPWR\";"
        set arcs [dict create]
        foreach arc [dict get $result arcs] {
            if {[dict get $arc output] ne $output} continue
            dict set arcs [dict get $arc related] [dict get $arc edge] $arc
        }
        if {![dict exists $arcs CLK rise] || ![dict exists $arcs CLK fall]} {
            error "$cell: $output lacks an evaluate or a precharge arc from CLK"
        }
        foreach related [concat CLK [lsort [lsearch -all -inline -exact -not [dict keys $arcs] CLK]]] {
            set edges [dict get $arcs $related]
            if {$kind eq "sampler"} {
                if {$related ne "CLK"} {
                    error "$cell: a sampler's output depends on CLK alone, not $related"
                }
                foreach edge {rise fall} type {rising_edge falling_edge} {
                    set arc [dict get $edges $edge]
                    lappend lines "            timing () \{"
                    lappend lines [table 16 cell_$edge $delay_template $slews $loads [dict get $arc delay]]
                    lappend lines "                related_pin : \"CLK\";"
                    lappend lines [table 16 ${edge}_transition $delay_template $slews $loads [dict get $arc transition]]
                    lappend lines "                timing_sense : \"non_unate\";"
                    lappend lines "                timing_type : \"$type\";"
                    lappend lines "            \}"
                }
                continue
            }
            set both [expr {[dict exists $edges rise] && [dict exists $edges fall]}]
            if {!$both && [dict exists $edges fall]} {
                error "$cell: $related has a precharge arc to $output without an evaluate arc"
            }
            lappend lines "            timing () \{"
            if {$both} {
                lappend lines [table 16 cell_fall $delay_template $slews $loads [dict get $edges fall delay]]
            }
            lappend lines [table 16 cell_rise $delay_template $slews $loads [dict get $edges rise delay]]
            if {$both} {
                lappend lines [table 16 fall_transition $delay_template $slews $loads [dict get $edges fall transition]]
            }
            lappend lines "                related_pin : \"$related\";"
            lappend lines [table 16 rise_transition $delay_template $slews $loads [dict get $edges rise transition]]
            lappend lines "                timing_sense : \"positive_unate\";"
            lappend lines "                timing_type : \"[expr {$both ? {combinational} : {combinational_rise}}]\";"
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc jidra::liberty::write {corner out paths} {
    if {![llength $paths]} {
        error "no characterisation result given"
    }
    set results {}
    foreach path $paths {
        lappend results [load $path]
    }
    set first [lindex $results 0]
    foreach result $results path $paths {
        if {[dict get $result corner] ne $corner} {
            error "$path is characterised at [dict get $result corner], not $corner"
        }
        foreach key {vdd temp slews loads constraint_slews} {
            if {[dict get $result $key] ne [dict get $first $key]} {
                error "$path has another '$key' than [lindex $paths 0]"
            }
        }
    }
    set temp [dict get $first temp]
    set vdd  [dict get $first vdd]
    set name [corner_name $corner $temp $vdd]
    set texts {}
    lappend texts "/* Generated by char/liberty.tcl from characterisation results of char/char.tcl; do not edit. */"
    lappend texts [header jidra__$name $name $temp $vdd [dict get $first slews] \
        [dict get $first loads] [dict get $first constraint_slews]]
    foreach result [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $results] {
        lappend texts [cell $result]
    }
    lappend texts "\}"
    file mkdir [file dirname $out]
    set handle [open $out.tmp w]
    puts $handle [join $texts \n]
    close $handle
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUT RESULT ..."
        exit 1
    }
    if {[catch {jidra::liberty::write [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "liberty.tcl: $message"
        exit 1
    }
}
