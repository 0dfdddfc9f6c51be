# ----------------------------------------------------------------------------
# mixed.tcl    test case: a pair of an input and an output
# ----------------------------------------------------------------------------

dict set jidra::table::cells dr_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    pairs    {{A A_N} {B Y} {B_N Y_N}}
    function {
        Y   {CLK & A & B}
        Y_N {CLK & (A & B_N | A_N & (B | B_N))}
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
