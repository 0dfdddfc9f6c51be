# ----------------------------------------------------------------------------
# sampler.tcl    test case: a table of one sampler, no rail input
# ----------------------------------------------------------------------------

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
