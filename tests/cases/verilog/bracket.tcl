# ----------------------------------------------------------------------------
# bracket.tcl    test case: a rail function with a bracket left open
# ----------------------------------------------------------------------------

dict set jidra::table::cells t_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    function {
        Y   {CLK & A & B}
        Y_N {CLK & (A & B_N | A_N & (B | B_N)}
    }
}
