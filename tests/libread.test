# ----------------------------------------------------------------------------
# libread.test    the Liberty reader
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root char libread.tcl]

proc case {name} {
    return [file join $::cases liberty $name.lib]
}

# the error of reading a case, with the case folder taken off its path
proc failure {name} {
    if {![catch {jidra::libread::read [case $name]} message]} {
        return "read without error"
    }
    return [string map [list [file join $::cases liberty]/ ""] $message]
}

set good [jidra::libread::read [case good]]
set and2 [jidra::libread::cell $good dr_and2_1]
set enc  [jidra::libread::cell $good dr_enc_1]

# related_pin and timing_type of every timing group of a pin
proc arcs {cell pin} {
    set arcs {}
    foreach timing [jidra::libread::timings [jidra::libread::pin $cell $pin]] {
        lappend arcs [dict get $timing related_pin] [dict get $timing timing_type]
    }
    return $arcs
}

proc timing {cell pin n} {
    lindex [jidra::libread::timings [jidra::libread::pin $cell $pin]] $n
}

# ----------------------------------------------------------------------------
# A good library
# ----------------------------------------------------------------------------

test libread-1.1 {the library group gives its name and its cells} -body {
    list [jidra::libread::name $good] [jidra::libread::cells $good]
} -result {jidra__tt_025C_1v80 {dr_and2_1 dr_enc_1}}

test libread-1.2 {the pins of a cell come in file order} -body {
    list [jidra::libread::pins $and2] [jidra::libread::pins $enc]
} -result {{A A_N B B_N CLK Y Y_N} {A CLK Y Y_N}}

test libread-1.3 {simple attributes keep their text and lose their quotes} -body {
    set a   [jidra::libread::pin $and2 A]
    set clk [jidra::libread::pin $and2 CLK]
    list [jidra::libread::attribute $a capacitance] \
         [jidra::libread::attribute $a rise_capacitance] \
         [jidra::libread::attribute $a fall_capacitance] \
         [jidra::libread::attribute $clk clock] \
         [jidra::libread::attribute [jidra::libread::pin $and2 Y] function]
} -result {0.0017100000 0.0017300000 0.0016800000 true (CLK&A&B)}

test libread-1.4 {a missing attribute fails unless a default is given} -body {
    set y [jidra::libread::pin $and2 Y]
    list [catch {jidra::libread::attribute $y capacitance} message] $message \
         [jidra::libread::attribute $y capacitance none]
} -result {1 {pin Y has no capacitance} none}

test libread-1.5 {complex attributes keep their arguments} -body {
    list [jidra::libread::complex $good capacitive_load_unit] \
         [jidra::libread::complex $good define]
} -result {{1.0000000000 pf} {def_sim_opt library string}}

test libread-1.6 {the sampler's state group} -body {
    set ff [lindex [jidra::libread::groups $enc ff] 0]
    list [dict get $ff args] [jidra::libread::attribute $ff clocked_on] \
         [jidra::libread::attribute $ff next_state]
} -result {{IQ IQN} CLK A}

test libread-1.7 {timing groups of the outputs, in file order} -body {
    list [arcs $and2 Y] [arcs $enc Y_N]
} -result {{CLK combinational A combinational_rise B combinational_rise} {CLK rising_edge CLK falling_edge}}

test libread-1.8 {timing groups of the inputs} -body {
    list [arcs $and2 A_N] [arcs $enc A] [arcs $and2 CLK]
} -result {{CLK setup_falling} {CLK setup_rising CLK hold_rising} {}}

test libread-1.9 {a timing group names its tables and its sense} -body {
    set timing [timing $and2 Y 0]
    list [dict get $timing timing_sense] [dict keys [dict get $timing tables]] \
         [dict keys [dict get [timing $and2 Y 1] tables]]
} -result {positive_unate {cell_rise rise_transition cell_fall fall_transition} {cell_rise rise_transition}}

test libread-1.10 {a table's indices and values are numbers, rows following index_1} -body {
    set table [dict get [timing $and2 Y 0] tables cell_rise]
    set values [dict get $table values]
    list [dict get $table template] [dict get $table index_1] [dict get $table index_2] \
         [llength $values] [llength [lindex $values 0]] \
         [lindex $values 0 0] [lindex $values 4 0] [lindex $values 0 4]
} -result {del_1_5_5 {0.01 0.04 0.1 0.3 0.8} {0.0005 0.002 0.005 0.015 0.04} 5 5 0.08550625 0.2835 0.323}

test libread-1.11 {a constraint table of three points a side} -body {
    set table [dict get [timing $enc A 0] tables fall_constraint]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {{0.01 0.1 0.5} {0.01 0.1 0.5} {{0.0726 0.078 0.102} {0.0816 0.087 0.111} {0.1216 0.127 0.151}}}

test libread-1.12 {a cell or pin that is not there fails with its name} -body {
    list [catch {jidra::libread::cell $good dr_xor2_1} message] $message \
         [catch {jidra::libread::pin $enc A_N} message] $message
} -result {1 {no cell dr_xor2_1 in library jidra__tt_025C_1v80} 1 {no pin A_N in cell dr_enc_1}}

test libread-1.13 {the kit's typical hd Liberty reads whole} -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib]
    set kit [jidra::libread::read $path]
    set cell [jidra::libread::cell $kit sky130_fd_sc_hd__dfxtp_1]
    set setup [lindex [jidra::libread::timings [jidra::libread::pin $cell D]] 0]
    list [jidra::libread::attribute [jidra::libread::pin $cell D] capacitance] \
         [dict get $setup timing_type] \
         [llength [dict get $setup tables rise_constraint values]]
} -result {0.0016780000 setup_rising 3}

# ----------------------------------------------------------------------------
# Middle point of a table
# ----------------------------------------------------------------------------

test libread-2.1 {the middle of a 5x5 table is row 2, column 2} -body {
    jidra::libread::middle [dict get [timing $and2 Y 0] tables cell_rise]
} -result 0.135625

test libread-2.2 {the middle of a 3x3 table is row 1, column 1} -body {
    jidra::libread::middle [dict get [timing $and2 A 0] tables rise_constraint]
} -result 0.061

test libread-2.3 {a table of one index has its middle in its one row} -body {
    jidra::libread::middle {template t index_1 {1 2 3} index_2 {} values {{0.1 0.2 0.3}}}
} -result 0.2

test libread-2.4 {an index of four points has no middle} -body {
    list [catch {jidra::libread::middle {template t index_1 {1 2 3 4} index_2 {1 2 3}
        values {{1 2 3} {1 2 3} {1 2 3} {1 2 3}}}} message] $message
} -result {1 {index_1 holds 4 points, so it has no middle point}}

test libread-2.5 {values that do not fit the indices fail} -body {
    list [catch {jidra::libread::middle {template t index_1 {1 2 3} index_2 {1 2 3}
        values {{1 2 3} {1 2} {1 2 3}}}} message] $message
} -result {1 {a row of values holds 2 numbers where the indices give 3}}

# ----------------------------------------------------------------------------
# Files that must fail
# ----------------------------------------------------------------------------

test libread-3.1 {a missing file fails} -body {
    list [catch {jidra::libread::read [case none]} message] $message
} -match glob -result {1 {no Liberty file */none.lib}}

test libread-3.2 {a path that is no file fails} -body {
    list [catch {jidra::libread::read [file join $::cases liberty]} message] $message
} -match glob -result {1 {cannot read Liberty file *liberty: not a file}}

test libread-3.3 {a group never closed fails} -body {
    failure open_brace
} -result {open_brace.lib:5: unbalanced braces: group library (jidra__tt_025C_1v80) is never closed}

test libread-3.4 {a closing brace too many fails} -body {
    failure extra_brace
} -result "extra_brace.lib:16: unbalanced braces: '\}' closes no group"

test libread-3.5 {a comment never closed fails where it opens} -body {
    failure comment
} -result {comment.lib:9: unterminated comment}

test libread-3.6 {a string never closed fails on its line} -body {
    failure string
} -result {string.lib:12: unterminated string}

test libread-3.7 {a statement that is neither attribute nor group fails} -body {
    failure statement
} -result {statement.lib:11: unexpected '=' after 'capacitance', which needs ':' or '('}

test libread-3.8 {a file of comments alone fails} -body {
    failure nolibrary
} -result {nolibrary.lib holds no library group}

test libread-3.9 {a table value that is no number fails} -body {
    failure number
} -result {number.lib:17: '0.06l0000000' in values is not a number}

forget_scratch
cleanupTests
