# ----------------------------------------------------------------------------
# syntax.tcl    test case: a table with an unclosed brace
# ----------------------------------------------------------------------------

dict set jidra::table::cells dr_enc_1 {
    kind     sampler
    inputs   {A CLK
