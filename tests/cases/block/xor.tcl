# ----------------------------------------------------------------------------
# xor.tcl    test case: the library's cells and a made-up exclusive or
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

dict set jidra::table::cells dr_xor2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    pairs    {{A A_N} {B B_N} {Y Y_N}}
    function {
        Y   {CLK & (A & B_N | A_N & B)}
        Y_N {CLK & (A & B | A_N & B_N)}
    }
}

dict set jidra::table::cells dr_enc_1 {
    kind     sampler
    inputs   {A CLK}
    outputs  {Y Y_N}
    pairs    {{Y Y_N}}
    state    {IQ IQN}
    next     A
    clock    CLK
    function {
        Y   {CLK & IQ}
        Y_N {CLK & IQN}
    }
}
