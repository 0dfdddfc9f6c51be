# ----------------------------------------------------------------------------
# paired_sampler.tcl    test case: a sampler with an input pair
# ----------------------------------------------------------------------------

dict set jidra::table::cells dr_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    pairs    {{A A_N} {B B_N} {Y Y_N}}
}

dict set jidra::table::cells dr_enc_1 {
    kind     sampler
    inputs   {A A_N CLK}
    outputs  {Y Y_N}
    pairs    {{A A_N} {Y Y_N}}
    clock    CLK
}
