# ----------------------------------------------------------------------------
# railcap.test    equal capacitance on both rails of an input
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# runs the check on the library's table and case Liberty files, with a
# case pending list when -pending NAME leads; returns {exit-code output}
proc railcap {args} {
    set options {}
    set dir [scratch_project char/railcap.tcl char/pending.tcl char/verilog.tcl char/libread.tcl cells/table.tcl]
    if {[lindex $args 0] eq "-pending"} {
        set name [lindex $args 1]
        set args [lrange $args 2 end]
        set path [file join $::cases railcap $name]
        if {[file exists $path]} {
            file copy $path [file join $dir $name]
        }
        set options [list -pending $name]
    }
    set paths {}
    foreach name $args {
        set path [file join $::cases railcap $name.lib]
        if {[file exists $path]} {
            file copy $path [file join $dir $name.lib]
        }
        lappend paths $name.lib
    }
    run_in $dir tclsh char/railcap.tcl {*}$options cells/table.tcl {*}$paths
}

# status, cell, pair and attribute of each line of the output, then the
# ratio or the error
proc verdicts {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(ok|over|error)\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> status cell pair attribute rest]} {
            if {$status ne "error"} {
                set rest [lindex $rest end]
            }
            lappend result "$status $cell $pair $attribute $rest"
        }
    }
    return $result
}

proc totals {output} {
    regexp -line {^railcap: (.*)$} $output -> line
    return $line
}

# the lines that settle pending rows
proc settled {output} {
    regexp -all -inline -line {^(?:open|fail)\s.*$} $output
}

# ----------------------------------------------------------------------------
# Pairs within 2%
# ----------------------------------------------------------------------------

test railcap-1.1 {both rails equal passes, one line per pair and attribute} -body {
    lassign [railcap equal] code output
    list $code [verdicts $output] [totals $output]
} -result {0 {{ok dr_and2_1 A/A_N capacitance 1.00000} {ok dr_and2_1 A/A_N rise_capacitance 1.00000} {ok dr_and2_1 A/A_N fall_capacitance 1.00000} {ok dr_and2_1 B/B_N capacitance 1.00000} {ok dr_and2_1 B/B_N rise_capacitance 1.00000} {ok dr_and2_1 B/B_N fall_capacitance 1.00000}} {1 Liberty file, 6 comparisons, 6 within 2%, 0 over, 0 not read}}

test railcap-1.2 {a line gives both values and their ratio} -body {
    lassign [railcap under] code output
    regexp -line {^ok\s+under.lib\s+dr_and2_1\s+A/A_N\s+capacitance\s+(.*)$} $output -> values
    set values
} -result {0.0017100000  0.0017433450  1.01950}

test railcap-1.3 {a pair just under 2% apart passes} -body {
    lassign [railcap under] code output
    list $code [totals $output]
} -result {0 {1 Liberty file, 6 comparisons, 6 within 2%, 0 over, 0 not read}}

test railcap-1.4 {a single-rail input is not compared} -body {
    lassign [railcap equal] code output
    list [regexp {dr_enc_1} $output] [llength [verdicts $output]]
} -result {0 6}

# ----------------------------------------------------------------------------
# Pairs past 2%
# ----------------------------------------------------------------------------

test railcap-2.1 {a pair just past 2% apart fails} -body {
    lassign [railcap over] code output
    list $code [lrange [verdicts $output] 0 2]
} -result {1 {{over dr_and2_1 A/A_N capacitance 1.02050} {over dr_and2_1 A/A_N rise_capacitance 1.02050} {over dr_and2_1 A/A_N fall_capacitance 1.02050}}}

test railcap-2.2 {the true rail larger fails} -body {
    lassign [railcap true_larger] code output
    list $code [lrange [verdicts $output] 3 3] [totals $output]
} -result {1 {{over dr_and2_1 B/B_N capacitance 1.05000}} {1 Liberty file, 6 comparisons, 3 within 2%, 3 over, 0 not read}}

test railcap-2.3 {the false rail larger fails} -body {
    lassign [railcap false_larger] code output
    list $code [lrange [verdicts $output] 3 3] [totals $output]
} -result {1 {{over dr_and2_1 B/B_N capacitance 1.05000}} {1 Liberty file, 6 comparisons, 3 within 2%, 3 over, 0 not read}}

test railcap-2.4 {every file is checked, and one past 2% fails them all} -body {
    lassign [railcap equal over under] code output
    list $code [totals $output] [regexp -all -line {^\S+\s+over.lib} $output]
} -result {1 {3 Liberty files, 18 comparisons, 15 within 2%, 3 over, 0 not read} 6}

# ----------------------------------------------------------------------------
# Files and values that cannot be read
# ----------------------------------------------------------------------------

test railcap-3.1 {a missing Liberty file fails} -body {
    lassign [railcap equal none] code output
    list $code [verdicts $output] [totals $output]
} -match glob -result {1 {* {error - - - no Liberty file none.lib}} {2 Liberty files, 6 comparisons, 6 within 2%, 0 over, 1 not read}}

test railcap-3.2 {a garbled Liberty file fails} -body {
    lassign [railcap garbled] code output
    list $code [verdicts $output]
} -result {1 {{error - - - garbled.lib:19: unexpected 'direction' where ';' should end capacitance}}}

test railcap-3.3 {a cell of the table missing from the Liberty file fails} -body {
    lassign [railcap nocell] code output
    list $code [lindex [verdicts $output] end]
} -result {1 {error dr_enc_1 - - no cell dr_enc_1 in the Liberty file}}

test railcap-3.4 {a pin without capacitance fails} -body {
    lassign [railcap nocap] code output
    list $code [lindex [verdicts $output] 3] [totals $output]
} -result {1 {error dr_and2_1 B/B_N capacitance pin B_N has no capacitance} {1 Liberty file, 5 comparisons, 5 within 2%, 0 over, 1 not read}}

test railcap-3.5 {a capacitance of zero fails} -body {
    lassign [railcap zero] code output
    list $code [lindex [verdicts $output] 2]
} -result {1 {error dr_and2_1 A/A_N fall_capacitance fall_capacitance of A_N is 0.0000000000, not positive}}

test railcap-3.6 {a table with no pair of rail inputs fails} -body {
    set dir [scratch_project char/railcap.tcl char/pending.tcl char/verilog.tcl char/libread.tcl]
    file copy [file join $::cases railcap sampler.tcl] [file join $dir table.tcl]
    file copy [file join $::cases railcap equal.lib] [file join $dir equal.lib]
    lassign [run_in $dir tclsh char/railcap.tcl table.tcl equal.lib] code output
    list $code [regexp {no cell of table.tcl has a pair of rail inputs} $output]
} -result {1 1}

test railcap-3.7 {no Liberty file at all fails} -body {
    set dir [scratch_project char/railcap.tcl char/pending.tcl char/verilog.tcl char/libread.tcl cells/table.tcl]
    lassign [run_in $dir tclsh char/railcap.tcl cells/table.tcl] code output
    list $code [regexp {usage} $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

test railcap-4.1 {a pair past 2% with its pending row passes and says it is open} -body {
    lassign [railcap -pending row_a.txt over] code output
    list $code [settled $output]
} -result {0 {{open   railcap:dr_and2_1:A: worst ratio 1.02050, kept open by row_a.txt}}}

test railcap-4.2 {a pair past 2% without a row fails} -body {
    lassign [railcap -pending no_rows.txt over] code output
    list $code [settled $output]
} -result {1 {{fail   dr_and2_1_A: worst ratio 1.02050 and no row in no_rows.txt}}}

test railcap-4.3 {a row whose pair is within 2% fails, so that it is removed} -body {
    lassign [railcap -pending row_a.txt equal] code output
    list $code [settled $output]
} -result {1 {{fail   railcap:dr_and2_1:A: the pair is within 2%; remove the row}}}

test railcap-4.4 {the worst of two files settles the row, the worse file last} -body {
    lassign [railcap -pending row_a.txt under over] code output
    list $code [settled $output]
} -result {0 {{open   railcap:dr_and2_1:A: worst ratio 1.02050, kept open by row_a.txt}}}

test railcap-4.5 {the worst of two files settles the row, the worse file first} -body {
    lassign [railcap -pending row_a.txt over under] code output
    list $code [settled $output]
} -result {0 {{open   railcap:dr_and2_1:A: worst ratio 1.02050, kept open by row_a.txt}}}

test railcap-4.6 {a row for a pair that no file has fails} -body {
    lassign [railcap -pending row_c.txt equal] code output
    list $code [settled $output]
} -result {1 {{fail   railcap:dr_and2_1:C: no such pair was compared; remove the row}}}

test railcap-4.7 {a missing Liberty file fails even with a row} -body {
    lassign [railcap -pending row_a.txt over none] code output
    list $code [lindex [verdicts $output] end]
} -result {1 {error - - - no Liberty file none.lib}}

test railcap-4.8 {a missing pending list fails} -body {
    lassign [railcap -pending none.txt over] code output
    list $code [string match "*no pending list none.txt*" $output]
} -result {1 1}

test railcap-4.9 {a railcap row without a pin or a reason fails} -body {
    lassign [railcap -pending row_garbled.txt over] code output
    list $code [string match "*is not railcap:CELL:PIN with a reason*" $output]
} -result {1 1}

forget_scratch
cleanupTests
