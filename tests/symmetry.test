# ----------------------------------------------------------------------------
# symmetry.test    equal total capacitance on both halves of a cell
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Runs the check on the library's table, or on TABLE with -table, with
# CELL CASE pairs: the case netlist CASE.spice goes to the scratch
# project's build/extracted/CELL.spice, and a CASE of none leaves it out.
# -pending NAME adds a case pending list and -path DIR puts a case folder
# first on PATH.  Every ngspice run loads the kit's models (about 7 s), so
# the result of each command is kept for the tests that read it again.
proc symmetry {args} {
    set key $args
    if {[dict exists $::symmetry_runs $key]} {
        return [dict get $::symmetry_runs $key]
    }
    set dir [scratch_project char/symmetry.tcl char/pending.tcl char/char.tcl char/verilog.tcl \
        sim/ngspice.tcl cells/table.tcl]
    set options {}
    set table cells/table.tcl
    set path $::env(PATH)
    while {[string match -* [lindex $args 0]]} {
        set args [lassign $args option name]
        switch -- $option {
            -pending {
                set source [file join $::cases symmetry $name]
                if {[file exists $source]} {
                    file copy $source [file join $dir $name]
                }
                lappend options -pending $name
            }
            -table {
                file copy [file join $::cases symmetry $name] [file join $dir $name]
                set table $name
            }
            -path {
                set path [file join $::cases symmetry $name]:/usr/bin:/bin
            }
        }
    }
    set cells {}
    file mkdir [file join $dir build extracted]
    foreach {cell case} $args {
        if {$case ne "none"} {
            file copy [file join $::cases symmetry $case.spice] \
                [file join $dir build extracted $cell.spice]
        }
        lappend cells $cell
    }
    set result [run_in $dir env SIGNOFF_CORNER=tt PATH=$path \
        tclsh char/symmetry.tcl {*}$options $table {*}$cells]
    dict set ::symmetry_runs $key $result
    return $result
}
set ::symmetry_runs [dict create]

# status, cell, pair, ratio and heavier node of each line, or the error
proc verdicts {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(ok|over|error)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> status cell pair rest]} {
            if {$status ne "error"} {
                set rest [lrange $rest end-1 end]
            }
            lappend result "$status $cell $pair $rest"
        }
    }
    return $result
}

# both capacitances of a pair, in fF
proc figures {output cell pair} {
    regexp -line "^\\S+\\s+$cell\\s+$pair\\s+(\\S+)\\s+(\\S+)\\s" $output -> a b
    return [list $a $b]
}

proc totals {output} {
    regexp -line {^symmetry: (.*)$} $output -> line
    return $line
}

# the lines that settle pending rows
proc settled {output} {
    regexp -all -inline -line {^(?:open|fail)\s.*$} $output
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

# Y of dr_and2_1 as extracted at commit 71d23cd (and2_extracted.spice), with
# CLK low: Y sits at 0 V, held there by X0 (nfet_01v8 0.65/0.15), whose gate
# P_N is at 1.8 V, so that X0 is on with drain and source at 0 V.  X4
# (pfet_01v8_hvt 1/0.15) is off, its drain 1.8 V below its body.  No gate
# inside the cell hangs on Y.
#
# Parameters are the kit's tt models under libs.tech/combined, the same in
# every bin these devices use (continuous/models_fet.spice, scaled by
# continuous/parameters_fet_tt.spice), taken to 25 C from their tnom of 30 C
# (cj times 1 + tcj dT, pb less tpb dT):
#
#   nfet_01v8      cj 1.35e-3 F/m2, tcj 7.92e-4/K; cjsw 3.67354e-11 F/m,
#                  tcjsw 1e-5/K; cjswg 2.38233e-10 F/m; cgdo 2.449068e-10
#                  F/m; cf 1.4067e-12 F/m; toxe 4.148 nm; dlc 9.87908 nm
#   pfet_01v8_hvt  cj 7.433e-4 F/m2 times 0.0007408/7.3802e-4, tcj
#                  1.2407e-3/K; mj 0.34629, pb 0.6587 V, tpb 1.9551e-3 V/K;
#                  cjsw 9.2435e-11 F/m times the same, mjsw 0.26859, pbsw
#                  0.7418 V, tpbsw 1.4242e-4 V/K; cjswg 2.4701e-10 F/m times
#                  the same, mjswg 0.70393, pbswg 1.3925 V; cgdo 5.93202e-11
#                  F/m; cf 1.2e-11 F/m
#
# With perimeters that include the gate edge (permod 1), a drain's junction
# is cj AD + cjsw (PD - W) + cjswg W, each term at (1 + V/pb)^-m for a
# reverse bias V.  X0's channel is on with no drain voltage, so Y takes a
# third of Cox W (L - 2 dlc) in the long-channel limit, Cox being
# 3.9 epsilon0 / toxe = 8.325e-3 F/m2.
#
#   wiring, the ten capacitors on Y                          0.7234 fF
#   X0 drain junction, 0 V      0.2272 + 0.0430 + 0.1549     0.4251 fF
#   X4 drain junction, 1.8 V    0.1226 + 0.1013 + 0.1383     0.3622 fF
#   X0 overlap and fringe       (cgdo + cf) W                0.1601 fF
#   X4 overlap and fringe       (cgdo + cf) W                0.0713 fF
#   X0 channel                  Cox W (L - 2 dlc) / 3        0.2349 fF
#   total                                                    1.9770 fF
#
# The check reads 2.0376 fF, 3.1% more.  Nearly all of the difference is
# X0's channel: ngspice's operating point of X0 gives cdd 0.4495 fF, of
# which 0.1601 fF is overlap, so that 0.2894 fF of channel hangs on Y
# against the long-channel third.  Its overlap of X4 is 0.0734 fF, the
# bias-dependent cgdl adding 0.0021 fF.  With ngspice's device figures in
# place of the hand ones the sum is 2.0336 fF.

namespace eval hand {
    variable epsilon0 8.8541878e-12
    variable dt       -5.0

    # Cw41 Cw51 Cw62 Cw72 Cw81 Cw89 Cw90 Cw91 Cw92 Cw93 of the case netlist
    variable wiring {
        3.704e-17 1.1299e-16 1.803e-17 1.771e-17 1.508e-16
        2.7481e-16 6.27e-18 7.563e-17 2.745e-17 2.62e-18
    }

    # drains on Y: width, AD, PD in um and um2, reverse bias in V
    variable nfet {w 0.65 l 0.15 ad 0.169 pd 1.82 bias 0.0}
    variable pfet {w 1.0  l 0.15 ad 0.26  pd 2.52 bias 1.8}
}

proc hand::graded {c v pb m} {
    expr {$c * pow(1.0 + $v / $pb, -$m)}
}

proc hand::terms {} {
    variable epsilon0
    variable dt
    variable wiring
    variable nfet
    variable pfet

    # nfet_01v8
    dict with nfet {}
    set w [expr {$w * 1e-6}]
    set cj    [expr {1.35e-3 * (1 + 7.92e-4 * $dt)}]
    set cjsw  [expr {3.67354204e-11 * (1 + 1e-5 * $dt)}]
    set cjswg 2.38232788e-10
    set nfet_junction [expr {$cj * $ad * 1e-12 + $cjsw * ($pd * 1e-6 - $w) + $cjswg * $w}]
    set nfet_overlap  [expr {(2.449068e-10 + 1.4067e-12) * $w}]
    set cox        [expr {3.9 * $epsilon0 / 4.148e-9}]
    set nfet_channel  [expr {$cox * $w * ($l * 1e-6 - 2 * 9.87908e-9) / 3}]

    # pfet_01v8_hvt, reverse-biased by VPWR
    dict with pfet {}
    set w [expr {$w * 1e-6}]
    set scale [expr {0.0007408 / 7.3802e-4}]
    set cj    [expr {7.433e-4 * $scale * (1 + 1.2407e-3 * $dt)}]
    set pb    [expr {0.6587 - 1.9551e-3 * $dt}]
    set pbsw  [expr {0.7418 - 1.4242e-4 * $dt}]
    set pfet_junction [expr {
        [graded [expr {$cj * $ad * 1e-12}] $bias $pb 0.34629]
        + [graded [expr {9.2435e-11 * $scale * ($pd * 1e-6 - $w)}] $bias $pbsw 0.26859]
        + [graded [expr {2.4701e-10 * $scale * $w}] $bias 1.3925 0.70393]}]
    set pfet_overlap [expr {(5.93202e-11 + 1.2e-11) * $w}]

    return [dict create \
        wiring     [tcl::mathop::+ {*}$wiring] \
        nfet_junction $nfet_junction \
        pfet_junction $pfet_junction \
        nfet_overlap  $nfet_overlap \
        pfet_overlap  $pfet_overlap \
        nfet_channel  $nfet_channel]
}

proc hand::fF {value} {
    format %.4f [expr {$value * 1e15}]
}

test symmetry-1.1 {the hand calculation's terms are those of the comment above} -body {
    set result {}
    dict for {name value} [hand::terms] {
        lappend result $name [hand::fF $value]
    }
    lappend result total [hand::fF [tcl::mathop::+ {*}[dict values [hand::terms]]]]
} -result {wiring 0.7234 nfet_junction 0.4251 pfet_junction 0.3622 nfet_overlap 0.1601 pfet_overlap 0.0713 nfet_channel 0.2349 total 1.9770}

test symmetry-1.2 {Y of the extracted dr_and2_1 is within 5% of the hand calculation} -body {
    lassign [symmetry dr_and2_1 and2_extracted] code output
    set hand [expr {[tcl::mathop::+ {*}[dict values [hand::terms]]] * 1e15}]
    set y [lindex [figures $output dr_and2_1 Y/Y_N] 0]
    set error [expr {($y - $hand) / $hand}]
    if {abs($error) <= 0.05} {
        set error ok
    }
    list $y $error
} -result {2.037629 ok}

test symmetry-1.3 {the extracted dr_and2_1: F is heavier than T, P and N1 than their mirrors} -body {
    lassign [symmetry dr_and2_1 and2_extracted] code output
    list $code [lmap verdict [verdicts $output] {
        lassign $verdict status cell pair ratio heavier
        list $status $pair [format %.3f $ratio] $heavier
    }]
} -result {1 {{over P/P_N 1.026 P} {over T/F 1.692 F} {ok Y/Y_N 1.008 Y} {over N1/N0 1.392 N1}}}

# ----------------------------------------------------------------------------
# Pairs within 2%
# ----------------------------------------------------------------------------

test symmetry-2.1 {a pair just under 2% apart passes} -body {
    lassign [symmetry dr_and2_1 and2_under] code output
    list $code [verdicts $output] [totals $output]
} -result {0 {{ok dr_and2_1 P/P_N 1.00000 P} {ok dr_and2_1 T/F 1.01900 T} {ok dr_and2_1 Y/Y_N 1.00000 Y} {ok dr_and2_1 N1/N0 1.00000 N1}} {1 cell at tt, capacitances in fF, 4 pairs compared, 4 within 2%, 0 over, 0 not measured}}

test symmetry-2.2 {a line gives both capacitances in fF, their ratio and the heavier node} -body {
    lassign [symmetry dr_and2_1 and2_under] code output
    regexp -line {^ok\s+dr_and2_1\s+T/F\s+(.*)$} $output -> values
    set values
} -result {1.574109  1.544759  1.01900  T}

test symmetry-2.3 {the equaliser between T and F loads both alike in a mirrored cell} -body {
    lassign [symmetry dr_and2_1 and2_under] code output
    lassign [figures $output dr_and2_1 T/F] t f
    expr {abs($t - $f - 2.9393e-17 * 1e15) < 1e-4}
} -result 1

# ----------------------------------------------------------------------------
# Pairs past 2%
# ----------------------------------------------------------------------------

test symmetry-3.1 {a pair just past 2% apart fails, T the heavier} -body {
    lassign [symmetry dr_and2_1 and2_over dr_enc_1 enc_over] code output
    list $code [lindex [verdicts $output] 1]
} -result {1 {over dr_and2_1 T/F 1.02100 T}}

test symmetry-3.2 {F the heavier fails too, and is named} -body {
    lassign [symmetry dr_and2_1 and2_over dr_enc_1 enc_over] code output
    list $code [lindex [verdicts $output] 5]
} -result {1 {over dr_enc_1 T/F 1.02100 F}}

test symmetry-3.3 {every cell is measured in one run and counted} -body {
    lassign [symmetry dr_and2_1 and2_over dr_enc_1 enc_over] code output
    list [llength [verdicts $output]] [totals $output]
} -result {7 {2 cells at tt, capacitances in fF, 7 pairs compared, 5 within 2%, 2 over, 0 not measured}}

# ----------------------------------------------------------------------------
# Netlists that cannot be measured
# ----------------------------------------------------------------------------

test symmetry-4.1 {a declared node missing from the netlist fails; the other pairs are measured} -body {
    lassign [symmetry dr_and2_1 and2_no_n0] code output
    list $code [verdicts $output] [totals $output]
} -result {1 {{ok dr_and2_1 P/P_N 1.00000 P} {ok dr_and2_1 T/F 1.00003 F} {ok dr_and2_1 Y/Y_N 1.00000 Y} {error dr_and2_1 N1/N0 no node N0 in build/extracted/dr_and2_1.spice}} {1 cell at tt, capacitances in fF, 3 pairs compared, 3 within 2%, 0 over, 1 not measured}}

test symmetry-4.2 {a netlist ngspice refuses fails every pair} -body {
    lassign [symmetry dr_and2_1 and2_nokit] code output
    set result $code
    foreach verdict [verdicts $output] {
        lappend result [string match "error dr_and2_1 * ngspice in *: Error: unknown subckt: *nokit__nfet_01v8*" $verdict]
    }
    lappend result [totals $output]
} -result {1 1 1 1 1 {1 cell at tt, capacitances in fF, 0 pairs compared, 0 within 2%, 0 over, 4 not measured}}

test symmetry-4.3 {a missing netlist fails} -body {
    lassign [symmetry dr_and2_1 none] code output
    list $code [verdicts $output]
} -result {1 {{error dr_and2_1 - no netlist build/extracted/dr_and2_1.spice}}}

test symmetry-4.4 {a netlist without the cell's subcircuit fails} -body {
    lassign [symmetry dr_and2_1 and2_other] code output
    list $code [verdicts $output]
} -result {1 {{error dr_and2_1 - build/extracted/dr_and2_1.spice has no .subckt dr_and2_1}}}

test symmetry-4.5 {a subcircuit without .ends fails} -body {
    lassign [symmetry dr_and2_1 and2_open] code output
    list $code [verdicts $output]
} -result {1 {{error dr_and2_1 - build/extracted/dr_and2_1.spice: .subckt dr_and2_1 has no .ends}}}

test symmetry-4.6 {an element the check does not read fails} -body {
    lassign [symmetry dr_and2_1 and2_element] code output
    list $code [verdicts $output]
} -result {1 {{error dr_and2_1 - build/extracted/dr_and2_1.spice:5: 'Q1' is no element this check reads}}}

test symmetry-4.7 {a cell that is not in the table fails} -body {
    lassign [symmetry dr_or2_1 and2_under] code output
    list $code [verdicts $output] [totals $output]
} -result {1 {{error dr_or2_1 - cell dr_or2_1 is not in cells/table.tcl}} {1 cell at tt, capacitances in fF, 0 pairs compared, 0 within 2%, 0 over, 1 not measured}}

test symmetry-4.8 {a table cell without node pairs fails} -body {
    lassign [symmetry -table table_no_nodes.tcl dr_and2_1 and2_under] code output
    list $code [verdicts $output]
} -result {1 {{error dr_and2_1 - dr_and2_1: the table gives no 'nodes'}}}

test symmetry-4.9 {no ngspice on the path fails every pair} -body {
    lassign [symmetry -path none dr_enc_1 enc_over] code output
    list $code [lsort -unique [lmap verdict [verdicts $output] {
        string match "error dr_enc_1 * ngspice does not start in *" $verdict
    }]] [llength [verdicts $output]]
} -result {1 1 3}

test symmetry-4.10 {an ngspice that stops part-way fails every pair} -body {
    lassign [symmetry -path stops dr_enc_1 enc_over] code output
    list $code [lsort -unique [lmap verdict [verdicts $output] {
        string match "error dr_enc_1 * ngspice in * stopped before *" $verdict
    }]] [llength [verdicts $output]]
} -result {1 1 3}

test symmetry-4.11 {an unknown corner fails every pair} -body {
    set dir [scratch_project char/symmetry.tcl char/pending.tcl char/char.tcl char/verilog.tcl \
        sim/ngspice.tcl cells/table.tcl]
    file mkdir [file join $dir build extracted]
    file copy [file join $::cases symmetry enc_over.spice] [file join $dir build extracted dr_enc_1.spice]
    lassign [run_in $dir env SIGNOFF_CORNER=nokit tclsh char/symmetry.tcl cells/table.tcl dr_enc_1] code output
    list $code [lindex [verdicts $output] 0] [totals $output]
} -result {1 {error dr_enc_1 P/P_N unknown corner 'nokit' (known: tt ss ff)} {1 cell at nokit, capacitances in fF, 0 pairs compared, 0 within 2%, 0 over, 3 not measured}}

test symmetry-4.12 {no cell named fails} -body {
    set dir [scratch_project char/symmetry.tcl char/pending.tcl char/char.tcl char/verilog.tcl \
        sim/ngspice.tcl cells/table.tcl]
    lassign [run_in $dir tclsh char/symmetry.tcl cells/table.tcl] code output
    list $code [regexp {usage} $output]
} -result {1 1}

# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

test symmetry-5.1 {pairs past 2% with their pending rows pass and say they are open} -body {
    lassign [symmetry -pending rows_open.txt dr_and2_1 and2_over dr_enc_1 enc_over] code output
    list $code [settled $output]
} -result {0 {{open   symmetry:dr_and2_1:T: ratio 1.02100, kept open by rows_open.txt} {open   symmetry:dr_enc_1:T: ratio 1.02100, kept open by rows_open.txt}}}

test symmetry-5.2 {a row over a pair within 2%, a row over no pair and a pair past 2% without a row all fail} -body {
    lassign [symmetry -pending rows_stale.txt dr_and2_1 and2_under dr_enc_1 enc_over] code output
    list $code [settled $output]
} -result {1 {{fail   dr_enc_1 T/F: ratio 1.02100 and no row symmetry:dr_enc_1:T in rows_stale.txt} {fail   symmetry:dr_and2_1:T: the pair is within 2%; remove the row} {fail   symmetry:dr_and2_1:Q: no such pair was compared; remove the row}}}

test symmetry-5.3 {a symmetry row without a node fails before any simulation} -body {
    lassign [symmetry -pending row_garbled.txt dr_and2_1 and2_over] code output
    list $code [string match "*row 'symmetry:dr_and2_1' is not symmetry:CELL:NODE with a reason*" $output] \
        [llength [verdicts $output]]
} -result {1 1 0}

test symmetry-5.4 {a symmetry row without a reason fails} -body {
    lassign [symmetry -pending row_no_reason.txt dr_and2_1 and2_over] code output
    list $code [string match "*is not symmetry:CELL:NODE with a reason*" $output]
} -result {1 1}

test symmetry-5.5 {a missing pending list fails} -body {
    lassign [symmetry -pending none.txt dr_and2_1 and2_over] code output
    list $code [string match "*no pending list none.txt*" $output]
} -result {1 1}

test symmetry-5.6 {a missing netlist fails even with a row over its pair} -body {
    lassign [symmetry -pending rows_open.txt dr_and2_1 none] code output
    list $code [verdicts $output] [settled $output]
} -result {1 {{error dr_and2_1 - no netlist build/extracted/dr_and2_1.spice}} {{fail   symmetry:dr_and2_1:T: no such pair was compared; remove the row} {fail   symmetry:dr_enc_1:T: no such pair was compared; remove the row}}}

forget_scratch
cleanupTests
