# ----------------------------------------------------------------------------
# clock.tcl    test case: a sampler whose clock is none of its inputs
# ----------------------------------------------------------------------------

dict set jidra::table::cells t_enc_1 {
    kind     sampler
    inputs   {A CLK}
    outputs  {Y Y_N}
    pairs    {{Y Y_N}}
    state    {IQ IQN}
    next     A
    clock    CK
    function {
        Y   {CLK & IQ}
        Y_N {CLK & IQN}
    }
}
