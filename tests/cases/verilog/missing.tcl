# ----------------------------------------------------------------------------
# missing.tcl    test case: an output with no rail function
# ----------------------------------------------------------------------------

dict set jidra::table::cells t_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    function {
        Y   {CLK & A & B}
    }
}
