# ----------------------------------------------------------------------------
# rails.tcl    test case: rail functions that overlap or leave a gap
# ----------------------------------------------------------------------------

# A with B makes both rails conduct
dict set jidra::table::cells t_both_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    pairs    {{A A_N} {B B_N} {Y Y_N}}
    function {
        Y   {CLK & A}
        Y_N {CLK & (A_N | B)}
    }
}

# A with B_N makes neither rail conduct
dict set jidra::table::cells t_none_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    pairs    {{A A_N} {B B_N} {Y Y_N}}
    function {
        Y   {CLK & A & B}
        Y_N {CLK & A_N}
    }
}
