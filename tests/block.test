# ----------------------------------------------------------------------------
# block.test    the first block's netlist and its rail pairs
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set clock_buffer sky130_fd_sc_hd__clkbuf_4

# ----------------------------------------------------------------------------
# Netlist helpers
# ----------------------------------------------------------------------------

# copies a case into DIR as NAME, changed by EDITS, pairs of old and new
# text; every old text must be found exactly once
proc place {dir case name {edits {}}} {
    set text [tcltest::viewFile [file join $::cases block $case]]
    foreach {old new} $edits {
        set count [regexp -all ***=$old $text]
        if {$count != 1} {
            error "$case holds '$old' $count times"
        }
    }
    tcltest::makeFile [string map $edits $text] $name $dir
}

# writes the netlist of a case table, changed by the edits that follow
# -edits as in place, of the library's table when CASE is "library" or of no
# table when CASE is ""; returns {exit-code output dir}
proc netlist {case args} {
    set edits {}
    if {[lindex $args 0] eq "-edits"} {
        set edits [lindex $args 1]
        set args  [lrange $args 2 end]
    }
    set dir [scratch_project block/first/netlist.tcl char/verilog.tcl char/libread.tcl cells/table.tcl]
    switch -- $case {
        ""      {}
        library {file copy [file join $dir cells table.tcl] [file join $dir table.tcl]}
        default {place $dir $case.tcl table.tcl $edits}
    }
    lassign [run_in $dir tclsh block/first/netlist.tcl table.tcl out/first.v out/dont_touch.tcl \
        {*}$args] code output
    return [list $code $output $dir]
}

# files the netlist writer left in out/, partial ones included
proc written {dir} {
    lsort [glob -nocomplain -tails -directory [file join $dir out] *]
}

# exit code and first line of a run that fails; exec adds a line of its own
proc failure {code output} {
    list $code [lindex [split $output \n] 0]
}

# a written netlist: instances as {name cell {pin net ...}}, the width of y,
# the cell table and the three lists of the dont_touch file
proc written_block {dir} {
    set text [tcltest::viewFile [file join $dir out first.v]]
    set instances {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+(\S+)\s+\((\..*)\);$} $line -> cell name ports]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $ports] {
                lappend pins $pin $net
            }
            lappend instances [list $name $cell $pins]
        }
    }
    if {![regexp -line {^\s*output \[([0-9]+):0\] y;$} $text -> last]} {
        error "first.v declares no output y"
    }

    set child [interp create]
    $child eval {namespace eval jidra::table {variable cells [dict create]}}
    $child eval [list source [file join $dir table.tcl]]
    $child eval [list source [file join $dir out dont_touch.tcl]]
    set block [dict create \
        instances     $instances \
        width         [expr {$last + 1}] \
        cells         [$child eval {set jidra::table::cells}] \
        rails         [$child eval {set jidra_rail_nets}] \
        clock_nets    [$child eval {set jidra_clock_nets}] \
        clock_buffers [$child eval {set jidra_clock_buffers}]]
    interp delete $child
    return $block
}

# instances of every cell, as a sorted dict
proc cell_counts {block} {
    set counts {}
    foreach instance [dict get $block instances] {
        dict incr counts [lindex $instance 1]
    }
    return [lsort -stride 2 $counts]
}

proc clock_pin {block cell} {
    set spec [dict get $block cells $cell]
    expr {[dict exists $spec clock] ? [dict get $spec clock] : "CLK"}
}

# every pair of every table instance as {instance direction pins nets}
proc pair_nets {block} {
    set result {}
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        if {![dict exists $block cells $cell]} {
            continue
        }
        set spec [dict get $block cells $cell]
        foreach pair [dict get $spec pairs] {
            lassign $pair true complement
            set direction [expr {$true in [dict get $spec inputs] ? "in" : "out"}]
            lappend result [list $name $direction $pair \
                [list [dict get $pins $true] [dict get $pins $complement]]]
        }
    }
    return $result
}

# pairs whose complement is not the net of the true rail with _n, or y_n[k]
# for y[k]
proc split_rails {block} {
    set split {}
    foreach item [pair_nets $block] {
        lassign $item name direction pins nets
        lassign $nets true complement
        if {$complement eq "${true}_n"} {
            continue
        }
        if {[regexp {^y\[([0-9]+)\]$} $true -> k] && $complement eq "y_n\[$k\]"} {
            continue
        }
        lappend split "$name [join $pins /] [join $nets /]"
    }
    return $split
}

# outputs y[k] and y_n[k] not driven exactly once, or read by a cell
proc output_faults {block} {
    set drivers {}
    set faults  {}
    foreach item [pair_nets $block] {
        lassign $item name direction pins nets
        foreach net $nets {
            if {$direction eq "out"} {
                dict lappend drivers $net $name
            } elseif {[string match y* $net]} {
                lappend faults "$net read by $name"
            }
        }
    }
    for {set k 0} {$k < [dict get $block width]} {incr k} {
        foreach net [list "y\[$k\]" "y_n\[$k\]"] {
            set count [expr {[dict exists $drivers $net] ? [llength [dict get $drivers $net]] : 0}]
            if {$count != 1} {
                lappend faults "$net driven $count times"
            }
        }
    }
    foreach net [dict keys $drivers] {
        if {[regexp {^y(_n)?\[([0-9]+)\]$} $net -> - k] && $k >= [dict get $block width]} {
            lappend faults "$net past the port"
        }
    }
    return $faults
}

# input pairs that take another pair while an older one is still unread
proc skipped_pairs {block} {
    set unread  {}
    set skipped {}
    foreach item [pair_nets $block] {
        lassign $item name direction pins nets
        set net [lindex $nets 0]
        if {$direction eq "out"} {
            lappend unread $net
            continue
        }
        if {[llength $unread] > 0 && $net ne [lindex $unread 0]} {
            lappend skipped "$name/[lindex $pins 0] reads $net, not [lindex $unread 0]"
        }
        set unread [lsearch -all -inline -not -exact $unread $net]
    }
    return $skipped
}

# every clock buffer as {name input loads}; loads are the pins on its output
proc buffers {block} {
    set loads {}
    foreach instance [dict get $block instances] {
        foreach {pin net} [lindex $instance 2] {
            if {$pin ne "X"} {
                dict incr loads $net
            }
        }
    }
    set result {}
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        if {$cell eq $::clock_buffer} {
            set output [dict get $pins X]
            lappend result [list $name [dict get $pins A] \
                [expr {[dict exists $loads $output] ? [dict get $loads $output] : 0}]]
        }
    }
    lsort -index 0 $result
}

# the most loads on one buffer, the fewest, and whether every cell's clock
# pin reaches CLK through buffers alone
proc clock_tree {block} {
    set most   0
    set fewest ""
    set driver {}
    set input  {}
    foreach buffer [buffers $block] {
        set loads  [lindex $buffer 2]
        set most   [expr {max($most, $loads)}]
        set fewest [expr {$fewest eq "" ? $loads : min($fewest, $loads)}]
    }
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        if {$cell eq $::clock_buffer} {
            dict set driver [dict get $pins X] $name
            dict set input $name [dict get $pins A]
        }
    }
    set reached 1
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        if {![dict exists $block cells $cell]} {
            continue
        }
        set net [dict get $pins [clock_pin $block $cell]]
        set steps 0
        while {$net ne "CLK" && [dict exists $driver $net] && [incr steps] <= [dict size $driver]} {
            set net [dict get $input [dict get $driver $net]]
        }
        if {$net ne "CLK"} {
            set reached 0
        }
    }
    list $most $fewest $reached
}

# ----------------------------------------------------------------------------
# Netlist of the library's table
# ----------------------------------------------------------------------------

test block-1.1 {the library's table gives 8 samplers, 12 gates and the clock buffers} -body {
    lassign [netlist library] code output dir
    list $code [cell_counts [written_block $dir]]
} -result {0 {dr_and2_1 12 dr_enc_1 8 sky130_fd_sc_hd__clkbuf_4 4}}

test block-1.2 {every cell's clock pin is on a net a clock buffer drives} -body {
    lassign [netlist library] code output dir
    set block [written_block $dir]
    set tree {}
    foreach buffer [dict get $block instances] {
        lassign $buffer name cell pins
        if {$cell eq $clock_buffer} {
            lappend tree [dict get $pins X]
        }
    }
    set cells 0
    set off   {}
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        if {[dict exists $block cells $cell]} {
            incr cells
            set net [dict get $pins [clock_pin $block $cell]]
            if {$net ni $tree} {
                lappend off "$name $net"
            }
        }
    }
    list $cells $off
} -result {20 {}}

test block-1.3 {the dont_touch list names every rail net and no other} -body {
    lassign [netlist library] code output dir
    set block [written_block $dir]
    set rails {}
    foreach item [pair_nets $block] {
        lappend rails {*}[lindex $item 3]
    }
    set rails [lsort -unique $rails]
    set listed [dict get $block rails]
    set missing {}
    foreach net $rails {
        if {$net ni $listed} {
            lappend missing $net
        }
    }
    set extra {}
    foreach net $listed {
        if {$net ni $rails} {
            lappend extra $net
        }
    }
    list [llength $listed] [llength $rails] $missing $extra
} -result {40 40 {} {}}

test block-1.4 {the dont_touch list names CLK, every buffer and every net a buffer drives} -body {
    lassign [netlist library] code output dir
    set block [written_block $dir]
    set names {}
    set nets  {CLK}
    foreach buffer [dict get $block instances] {
        lassign $buffer name cell pins
        if {$cell eq $clock_buffer} {
            lappend names $name
            lappend nets [dict get $pins X]
        }
    }
    list [expr {[lsort [dict get $block clock_buffers]] eq [lsort $names]}] \
         [expr {[lsort [dict get $block clock_nets]] eq [lsort $nets]}] [llength $names]
} -result {1 1 4}

test block-1.5 {both rails of every pair are one stem's X and X_n} -body {
    lassign [netlist library] code output dir
    split_rails [written_block $dir]
} -result {}

test block-1.6 {every y[k] and y_n[k] is driven once and read by no cell} -body {
    lassign [netlist library] code output dir
    set block [written_block $dir]
    list [expr {[dict get $block width] > 0}] [output_faults $block]
} -result {1 {}}

test block-1.7 {a gate reads the oldest pair nothing has read, while one is left} -body {
    lassign [netlist library] code output dir
    skipped_pairs [written_block $dir]
} -result {}

test block-1.8 {-bits sets the samplers and the width of a} -body {
    lassign [netlist library -bits 3 -count 2] code output dir
    set block [written_block $dir]
    set inputs {}
    foreach instance [dict get $block instances] {
        lassign $instance name cell pins
        if {$cell eq "dr_enc_1"} {
            lappend inputs [dict get $pins A]
        }
    }
    list $code $inputs [regexp -line {^\s*input \[2:0\] a;$} [tcltest::viewFile [file join $dir out first.v]]]
} -result {0 {{a[0]} {a[1]} {a[2]}} 1}

test block-1.9 {the netlist elaborates with the cell models and the kit's} -body {
    lassign [netlist library] code output dir
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    lassign [run_in $dir iverilog -DFUNCTIONAL -DUNIT_DELAY=#1 -s first \
        -o [file join $dir first.vvp] [file join $dir out first.v] \
        {*}[lsort [glob [file join $::root cells * *.v]]] \
        [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]] code output
    list $code $output
} -result {0 {}}

# ----------------------------------------------------------------------------
# A cell added to the table
# ----------------------------------------------------------------------------

test block-2.1 {one more gate in the table adds COUNT instances of it} -body {
    lassign [netlist xor] code output dir
    set default [cell_counts [written_block $dir]]
    lassign [netlist xor -count 3] code output dir
    list $code $default [cell_counts [written_block $dir]]
} -result {0 {dr_and2_1 12 dr_enc_1 8 dr_xor2_1 12 sky130_fd_sc_hd__clkbuf_4 5} {dr_and2_1 3 dr_enc_1 8 dr_xor2_1 3 sky130_fd_sc_hd__clkbuf_4 3}}

test block-2.2 {the added gate reads both rails of a pair together and drives y once} -body {
    lassign [netlist xor -count 3] code output dir
    set block [written_block $dir]
    list [split_rails $block] [output_faults $block] [lindex [clock_tree $block] 2]
} -result {{} {} 1}

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

test block-3.1 {8 sinks at -fanout 8 take one buffer} -body {
    lassign [netlist library -bits 4 -count 4 -fanout 8] code output dir
    buffers [written_block $dir]
} -result {{clk_0_0 CLK 8}}

test block-3.2 {9 sinks at -fanout 8 take two leaves and a root} -body {
    lassign [netlist library -bits 5 -count 4 -fanout 8] code output dir
    buffers [written_block $dir]
} -result {{clk_0_0 clk_1_0_x 8} {clk_0_1 clk_1_0_x 1} {clk_1_0 CLK 2}}

test block-3.3 {64 sinks take nine buffers in two levels, 65 twelve in three} -body {
    set result {}
    foreach bits {8 9} {
        lassign [netlist library -bits $bits -count 56 -fanout 8] code output dir
        set block [written_block $dir]
        lappend result [llength [buffers $block]] [clock_tree $block]
    }
    set result
} -result {9 {8 8 1} 12 {8 1 1}}

test block-3.4 {no buffer drives more than FANOUT loads, and every clock pin reaches CLK} -body {
    set result {}
    foreach fanout {2 3 8 25} {
        lassign [netlist library -fanout $fanout] code output dir
        lappend result $fanout [clock_tree [written_block $dir]]
    }
    set result
} -result {2 {2 1 1} 3 {3 1 1} 8 {8 3 1} 25 {20 20 1}}

# ----------------------------------------------------------------------------
# Tables and options that must fail, writing nothing
# ----------------------------------------------------------------------------

test block-4.1 {a missing table fails} -body {
    lassign [netlist ""] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: no cell table table.tcl} {}}

test block-4.2 {a garbled table fails} -body {
    lassign [netlist syntax] code output dir
    list $code [regexp {^netlist: cell table table.tcl: missing close-brace} $output] [written $dir]
} -result {1 1 {}}

test block-4.3 {a table with no sampler fails} -body {
    lassign [netlist no_sampler] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: the table holds no sampler to take the single-rail inputs} {}}

test block-4.4 {a sampler whose clock is none of its inputs fails} -body {
    lassign [netlist clock] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: dr_enc_1: clock CK is not one of its inputs} {}}

test block-4.5 {a pair of an input and an output fails} -body {
    lassign [netlist mixed] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: dr_and2_1: pair 'B Y' is neither two inputs nor two outputs} {}}

test block-4.6 {-count 0 fails} -body {
    lassign [netlist library -count 0] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: -count wants a whole number of at least 1, not '0'} {}}

test block-4.7 {-count that is not a number fails} -body {
    lassign [netlist library -count two] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: -count wants a whole number of at least 1, not 'two'} {}}

test block-4.8 {-fanout 1 fails} -body {
    lassign [netlist library -fanout 1] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: -fanout must be at least 2} {}}

test block-4.9 {a sampler with an input pair fails} -body {
    lassign [netlist paired_sampler] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: dr_enc_1: a sampler with input pairs has no place in this block} {}}

test block-4.10 {a gate reading two pairs fails on one sampler and passes on two} -body {
    lassign [netlist library -bits 1] code_one output dir_one
    lassign [netlist library -bits 2] code_two - dir_two
    list {*}[failure $code_one $output] [written $dir_one] $code_two [written $dir_two]
} -result {1 {netlist: dr_and2_1 reads 2 pairs, more than the 1 of the samplers} {} 0 {dont_touch.tcl first.v}}

# two_cells.tcl whole, then with one key of one cell taken out: kind and
# pairs from the gate, inputs and outputs from the sampler
test block-4.11 {a table whose cells give every key writes the netlist} -body {
    lassign [netlist two_cells] code output dir
    list $code [written $dir]
} -result {0 {dont_touch.tcl first.v}}

test block-4.12 {a gate with no kind fails and names the cell and key} -body {
    lassign [netlist two_cells -edits {"    kind     precharged\n" ""}] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: t_and2_1: the table gives no 'kind'} {}}

test block-4.13 {a sampler with no inputs fails and names the cell and key} -body {
    lassign [netlist two_cells -edits {"    inputs   {A CLK}\n" ""}] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: t_enc_1: the table gives no 'inputs'} {}}

test block-4.14 {a sampler with no outputs fails and names the cell and key} -body {
    lassign [netlist two_cells -edits {"    outputs  {Y Y_N}\n    pairs    {{Y Y_N}}" "    pairs    {{Y Y_N}}"}] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: t_enc_1: the table gives no 'outputs'} {}}

test block-4.15 {a gate with no pairs fails and names the cell and key} -body {
    lassign [netlist two_cells -edits {"    pairs    {{A A_N} {B B_N} {Y Y_N}}\n" ""}] code output dir
    list {*}[failure $code $output] [written $dir]
} -result {1 {netlist: t_and2_1: the table gives no 'pairs'} {}}

# ----------------------------------------------------------------------------
# Pair report helpers
# ----------------------------------------------------------------------------

# a scratch folder with the report, the case table and the case Liberty file
proc pairs_project {} {
    set dir [scratch_project block/pairs.tcl char/verilog.tcl char/libread.tcl]
    foreach name {two_cells.tcl two_cells.lib} {
        file copy [file join $::cases block $name] [file join $dir $name]
    }
    return $dir
}

# the report on the case table and Liberty file and a case SPEF changed by
# EDITS; returns {exit-code output}
proc pairs_report {spef {edits {}}} {
    set dir [pairs_project]
    place $dir $spef case.spef $edits
    run_in $dir tclsh block/pairs.tcl two_cells.tcl case.spef two_cells.lib
}

# the rows of a report as lists of their eleven fields
proc report_rows {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\S+/\S+\s} $line]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

proc report_summary {output} {
    regexp -all -inline -line {^(?:total|wire) ratio worst .*$} $output
}

# figures in fF as the report should give them: the row, then the wire
# and total ratios unrounded
proc hand {pair true complement wire_t wire_c pins_t pins_c} {
    set total_t [expr {$wire_t + $pins_t}]
    set total_c [expr {$wire_c + $pins_c}]
    set wire    [expr {max($wire_t, $wire_c) / min($wire_t, $wire_c)}]
    set total   [expr {max($total_t, $total_c) / min($total_t, $total_c)}]
    set row [list $pair $true $complement]
    foreach value [list $wire_t $wire_c $pins_t $pins_c $total_t $total_c $wire $total] {
        lappend row [format %.3f $value]
    }
    list $row $wire $total
}

# ----------------------------------------------------------------------------
# Figures of a small block, worked out from its case files
# ----------------------------------------------------------------------------

# two.spef: s0 drives r0 to g0/A and g1/B, r0_n to g0/A_N and g1/B_N, and the
# two couple 0.2 fF; s1 drives r1 to g0/B and r1_n to g0/B_N.  Pins in fF:
# A 2.0, A_N 2.2, B 3.0, B_N 3.1.  three.spef adds g0 driving y and y_n to
# the ports, which add no pin.
lassign [hand s0/Y r0 r0_n \
    [expr {0.4 + 0.4 + 0.2 + 0.5 + 0.2}] [expr {0.3 + 0.4 + 0.3 + 0.2}] \
    [expr {2.0 + 3.0}]                   [expr {2.2 + 3.1}]] row_s0 wire_s0 total_s0
lassign [hand s1/Y r1 r1_n [expr {0.5 + 0.7}] [expr {0.9 + 0.7}] 3.0 3.1] row_s1 wire_s1 total_s1
lassign [hand g0/Y y y_n   [expr {0.4 + 0.5}] [expr {0.5 + 0.5}] 0.0 0.0] row_g0 wire_g0 total_g0

test block-5.1 {wire, pins, totals and ratios of two pairs} -body {
    lassign [pairs_report two.spef] code output
    list $code [report_rows $output]
} -result [list 0 [list $row_s0 $row_s1]]

test block-5.2 {the median of two pairs is the mean of their ratios} -body {
    lassign [pairs_report two.spef] code output
    report_summary $output
} -result [list \
    [format "total ratio worst %.3f (s1/Y) median %.3f" $total_s1 [expr {($total_s0 + $total_s1) / 2}]] \
    [format "wire ratio worst %.3f (s0/Y) median %.3f"  $wire_s0  [expr {($wire_s0 + $wire_s1) / 2}]]]

test block-5.3 {the median of three pairs is the middle ratio; a port adds no pin} -body {
    lassign [pairs_report three.spef] code output
    list $code [lindex [report_rows $output] 0] [report_summary $output]
} -result [list 0 $row_g0 [list \
    [format "total ratio worst %.3f (s1/Y) median %.3f" $total_s1 $total_g0] \
    [format "wire ratio worst %.3f (s0/Y) median %.3f"  $wire_s0  $wire_s1]]]

# ----------------------------------------------------------------------------
# The worst pair
# ----------------------------------------------------------------------------

# In two.spef the worst wire ratio is the first row, with the true rail the
# heavier; the worst total ratio is the last, with the complement heavier.
# Swapping the samplers' names turns the rows round.
test block-6.1 {the worst wire ratio first and the worst total ratio last} -body {
    lassign [pairs_report two.spef] code output
    report_summary $output
} -match glob -result {{total ratio worst 1.119 (s1/Y) *} {wire ratio worst 1.417 (s0/Y) *}}

test block-6.2 {the worst wire ratio last and the worst total ratio first} -body {
    lassign [pairs_report two.spef {{*7 s0} {*7 s1} {*8 s1} {*8 s0}}] code output
    list [lsearch -all -inline -index 0 -glob [report_rows $output] s?/Y] [report_summary $output]
} -match glob -result {{{s0/Y r1 r1_n *} {s1/Y r0 r0_n *}} {{total ratio worst 1.119 (s0/Y) *} {wire ratio worst 1.417 (s1/Y) *}}}

test block-6.3 {a pair's ratio is the heavier rail over the lighter, whichever it is} -body {
    lassign [pairs_report two.spef] code output
    set result {}
    foreach row [report_rows $output] {
        lassign $row pair - - wire_t wire_c - - total_t total_c wire total
        lappend result $pair [expr {$wire_t > $wire_c ? "true" : "complement"}] $wire $total
    }
    set result
} -result {s0/Y true 1.417 1.031 s1/Y complement 1.333 1.119}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

test block-7.1 {a SPEF in FF gives the same report as one in PF} -body {
    lassign [pairs_report two.spef] code_pf pf
    lassign [pairs_report two_ff.spef] code_ff ff
    list $code_pf $code_ff [expr {$pf eq $ff}] [llength [report_rows $ff]]
} -result {0 0 1 2}

test block-7.2 {a C_UNIT neither PF nor FF fails} -body {
    failure {*}[pairs_report two.spef {{*C_UNIT 1 PF} {*C_UNIT 1 NF}}]
} -result {1 {pairs: case.spef:11: C_UNIT in 'NF', neither PF nor FF}}

# ----------------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------------

test block-8.1 {a missing SPEF fails} -body {
    set dir [pairs_project]
    failure {*}[run_in $dir tclsh block/pairs.tcl two_cells.tcl none.spef two_cells.lib]
} -result {1 {pairs: no SPEF none.spef}}

test block-8.2 {a missing table fails} -body {
    set dir [pairs_project]
    place $dir two.spef case.spef
    failure {*}[run_in $dir tclsh block/pairs.tcl none.tcl case.spef two_cells.lib]
} -result {1 {pairs: no cell table none.tcl}}

test block-8.3 {a garbled table fails} -body {
    set dir [pairs_project]
    place $dir two.spef case.spef
    place $dir syntax.tcl table.tcl
    lassign [run_in $dir tclsh block/pairs.tcl table.tcl case.spef two_cells.lib] code output
    list $code [regexp {^pairs: cell table table.tcl: missing close-brace} $output]
} -result {1 1}

test block-8.4 {a missing Liberty file fails} -body {
    set dir [pairs_project]
    place $dir two.spef case.spef
    failure {*}[run_in $dir tclsh block/pairs.tcl two_cells.tcl case.spef two_cells.lib none.lib]
} -result {1 {pairs: no Liberty file none.lib}}

test block-8.5 {a garbled Liberty file fails} -body {
    set dir [pairs_project]
    place $dir two.spef case.spef
    place $dir two_cells.lib case.lib {{capacitance : 0.0015000000;} {capacitance : 0.0015000000}}
    lassign [run_in $dir tclsh block/pairs.tcl two_cells.tcl case.spef case.lib] code output
    list $code [regexp {^pairs: case.lib:[0-9]+: } $output]
} -result {1 1}

# r0's CAP lines sum to 0.0017 pF and 1e-3 of its total is about 1.7e-9 pF:
# a total 1.75e-9 pF away fails, one 1.65e-9 pF away passes
test block-8.6 {a D_NET total just past 1e-3 from its CAP lines fails, above or below} -body {
    set result {}
    foreach total {0.00170175 0.00169825} {
        lassign [pairs_report two.spef [list {*D_NET *1 0.0017} "*D_NET *1 $total"]] code output
        lappend result $code [regexp {net r0 has a D_NET total of} $output]
    }
    set result
} -result {1 1 1 1}

test block-8.7 {a D_NET total just within 1e-3 of its CAP lines passes, above or below} -body {
    set result {}
    foreach total {0.00170165 0.00169835} {
        lassign [pairs_report two.spef [list {*D_NET *1 0.0017} "*D_NET *1 $total"]] code output
        lappend result $code [lindex [report_rows $output] 0 3]
    }
    set result
} -result {0 1.702 0 1.698}

test block-8.8 {a CAP value that is not a number fails} -body {
    failure {*}[pairs_report two.spef {{4 *10:B 0.0005} {4 *10:B 0.0OO5}}]
} -result {1 {pairs: case.spef:55: CAP line '4 *10:B 0.0OO5' is not an index, one or two nodes and a value}}

test block-8.9 {a line in a net before its CONN fails} -body {
    failure {*}[pairs_report two.spef {"*D_NET *3 0.0012\n*CONN" "*D_NET *3 0.0012\n1 *8:Y 0.0005\n*CONN"}]
} -result {1 {pairs: case.spef:79: line '1 *8:Y 0.0005' in net r1 outside CONN, CAP and RES}}

test block-8.10 {the last D_NET with no *END fails} -body {
    failure {*}[pairs_report two.spef {"1 *8:Y_N *9:B_N 19.0\n*END" "1 *8:Y_N *9:B_N 19.0"}]
} -result {1 {pairs: case.spef: net r1_n has no *END}}

# The second net is read into the first when its *END is missing: with CAP
# lines of its own the sums disagree, without them nothing shows it.
test block-8.11 {a D_NET with no *END before the next D_NET fails and says so} -body {
    set open {"1 *8:Y *9:B 14.0\n*END" "1 *8:Y *9:B 14.0"}
    set empty {{*D_NET *4 0.0016} {*D_NET *4 0} {1 *8:Y_N 0.0009} {1 *8:Y_N 0} {2 *9:B_N 0.0007} {2 *9:B_N 0}}
    set result {}
    foreach edits [list $open [concat $open $empty]] {
        lassign [pairs_report two.spef $edits] code output
        lappend result $code [regexp {net r1 has no \*END} $output]
    }
    set result
} -result {1 1 1 1}

test block-8.12 {a name-map index that is not in the map fails} -body {
    failure {*}[pairs_report two.spef {{*I *10:B I} {*I *12:B I}}]
} -result {1 {pairs: case.spef:50: name *12 is not in the name map}}

test block-8.13 {PIN_CAP other than NONE fails} -body {
    lassign [pairs_report two.spef {{"PIN_CAP NONE"} {"PIN_CAP INPUT_OUTPUT"}}] code output
    list $code [regexp {case.spef:6: PIN_CAP INPUT_OUTPUT} $output]
} -result {1 1}

test block-8.14 {a load pin whose cell has no Liberty capacitance fails} -body {
    failure {*}[pairs_report two.spef {{*I *10:B I *D t_and2_1} {*I *10:A I *D sky130_fd_sc_hd__buf_1}}]
} -result {1 {pairs: net r0: no Liberty capacitance for sky130_fd_sc_hd__buf_1/A}}

test block-8.15 {a rail of zero capacitance fails} -body {
    failure {*}[pairs_report two.spef {{*D_NET *4 0.0016} {*D_NET *4 0} {1 *8:Y_N 0.0009} {1 *8:Y_N 0} {2 *9:B_N 0.0007} {2 *9:B_N 0}}]
} -result {1 {pairs: a rail of zero capacitance has no ratio}}

test block-8.16 {an instance that drives only one rail of its pair fails} -body {
    failure {*}[pairs_report two.spef {"*I *8:Y_N O *D t_enc_1\n" ""}]
} -result {1 {pairs: s1 (t_enc_1) drives no net from Y_N}}

test block-8.17 {an instance that drives both rails of its pair on one net fails} -body {
    lassign [pairs_report two.spef {"*I *8:Y O *D t_enc_1\n" "*I *8:Y O *D t_enc_1\n*I *8:Y_N O *D t_enc_1\n" "*I *8:Y_N O *D t_enc_1\n" ""}] code output
    list $code [regexp {s1.*Y_N} [lindex [split $output \n] 0]]
} -result {1 1}

# ----------------------------------------------------------------------------
# The real block against its routed lengths
# ----------------------------------------------------------------------------

set routed    [file join $::root build block first results sky130hd first base]
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]

# routed length of a DEF net per layer, in um; vias add nothing
proc routed_lengths {path name} {
    set text [tcltest::viewFile $path]
    if {![regexp -line {^UNITS DISTANCE MICRONS ([0-9]+) ;} $text -> units]} {
        error "$path gives no UNITS DISTANCE MICRONS"
    }
    if {![regexp {\nNETS [0-9]+ ;(.*?)\nEND NETS} $text -> nets]} {
        error "$path has no NETS section"
    }
    foreach statement [split $nets ";"] {
        if {![regexp {^\s*-\s+(\S+)} $statement -> net] || [string map {\\ ""} $net] ne $name} {
            continue
        }
        if {![regexp {\+ ROUTED (.*)$} $statement -> route]} {
            error "net $name is not routed"
        }
        regsub {\s\+ .*$} $route "" route
        set lengths {}
        foreach segment [split [regsub -all {\mNEW\M} $route \x01] \x01] {
            set layer [lindex $segment 0]
            regsub -all {RECT\s*\([^)]*\)} $segment "" segment
            set x ""
            set y ""
            foreach {- px py} [regexp -all -inline {\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)} $segment] {
                if {$px eq "*"} {set px $x}
                if {$py eq "*"} {set py $y}
                if {$x ne ""} {
                    dict incr lengths $layer [expr {abs($px - $x) + abs($py - $y)}]
                }
                set x $px
                set y $py
            }
        }
        dict for {layer length} $lengths {
            dict set lengths $layer [expr {double($length) / $units}]
        }
        return $lengths
    }
    error "$path has no net $name"
}

# capacitance of each routing layer in pF per um
proc layer_caps {path} {
    set caps {}
    foreach line [split [tcltest::viewFile $path] \n] {
        if {[regexp {^\s*set_layer_rc\s.*-layer\s+(\S+)} $line -> layer]
                && [regexp {\s-capacitance\s+(\S+)} $line -> cap]} {
            dict set caps $layer $cap
        }
    }
    return $caps
}

# reads the block that make block builds, and fails when it is not there
test block-9.1 {the rail of most wire capacitance is within 35% of its routed length} -body {
    set spef  [file join $routed 6_final.spef]
    set def   [file join $routed 6_final.def]
    set setrc [file join $flow_home platforms sky130hd setRC.tcl]
    foreach path [list $spef $def] {
        if {![file exists $path]} {
            error "$path is missing; run make block"
        }
    }
    if {![file exists $setrc]} {
        error "$setrc is missing; set FLOW_HOME to OpenROAD-flow-scripts' flow"
    }
    set dir [scratch_project block/pairs.tcl char/verilog.tcl char/libread.tcl cells/table.tcl lib/jidra__tt_025C_1v80.lib]
    lassign [run_in $dir tclsh block/pairs.tcl cells/table.tcl $spef lib/jidra__tt_025C_1v80.lib] code output
    if {$code} {
        error "pairs.tcl on the block: $output"
    }

    set most 0.0
    set rail ""
    foreach row [report_rows $output] {
        lassign $row - net_t net_c wire_t wire_c
        foreach net [list $net_t $net_c] wire [list $wire_t $wire_c] {
            if {$wire > $most} {
                set most $wire
                set rail $net
            }
        }
    }

    set caps [layer_caps $setrc]
    set hand 0.0
    dict for {layer length} [routed_lengths $def $rail] {
        if {![dict exists $caps $layer]} {
            error "$setrc gives no capacitance for $layer"
        }
        set hand [expr {$hand + $length * [dict get $caps $layer] * 1e3}]
    }
    set figures [format "%s: %.3f fF reported, %.3f fF from the routed lengths" $rail $most $hand]
    expr {abs($most - $hand) <= 0.35 * $hand ? "within 35%" : $figures}
} -result {within 35%}

forget_scratch
cleanupTests
