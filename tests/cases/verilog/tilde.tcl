# ----------------------------------------------------------------------------
# tilde.tcl    test case: a rail written with ~, which the table does not use
# ----------------------------------------------------------------------------

dict set jidra::table::cells t_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    function {
        Y   {CLK & A & B}
        Y_N {CLK & ~(A & B)}
    }
}
