# ----------------------------------------------------------------------------
# inverse.tcl    test case: the false rail written as the inverse of the true
# rail, which is wrong while an input is a spacer
# ----------------------------------------------------------------------------

dict set jidra::table::cells t_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    function {
        Y   {CLK & A & B}
        Y_N {CLK & !(A & B)}
    }
}
