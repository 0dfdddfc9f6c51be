# ----------------------------------------------------------------------------
# syntax.tcl    test case: a table with an unclosed brace
# ----------------------------------------------------------------------------

dict set jidra::table::cells t_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK
