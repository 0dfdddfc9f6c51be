# ----------------------------------------------------------------------------
# table_no_nodes.tcl    test case: dr_and2_1 without its node pairs
# ----------------------------------------------------------------------------

dict set jidra::table::cells dr_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    pairs    {{A A_N} {B B_N} {Y Y_N}}
    function {
        Y   {CLK & A & B}
        Y_N {CLK & (A & B_N | A_N & (B | B_N))}
    }
}
