# ----------------------------------------------------------------------------
# table.tcl    pins and rail functions of every jidra cell
# ----------------------------------------------------------------------------

# Each rail function is the conduction condition of its branch of the
# pull-down network, in rail pins.  A rail is never the inverse of the other:
# both are 0 while CLK is low and while any input is still a spacer.

namespace eval jidra::table {
    variable cells [dict create]
}

# ----------------------------------------------------------------------------
# Combinational cells
# ----------------------------------------------------------------------------

dict set jidra::table::cells dr_and2_1 {
    kind     precharged
    inputs   {A A_N B B_N CLK}
    outputs  {Y Y_N}
    pairs    {{A A_N} {B B_N} {Y Y_N}}
    nodes    {{P P_N} {T F} {Y Y_N} {N1 N0}}
    function {
        Y   {CLK & A & B}
        Y_N {CLK & (A & B_N | A_N & (B | B_N))}
    }
}

# ----------------------------------------------------------------------------
# Sequential cells
# ----------------------------------------------------------------------------

# samples A at the rising edge of CLK and shows it while CLK is high
dict set jidra::table::cells dr_enc_1 {
    kind     sampler
    inputs   {A CLK}
    outputs  {Y Y_N}
    pairs    {{Y Y_N}}
    nodes    {{P P_N} {T F} {Y Y_N}}
    state    {IQ IQN}
    next     A
    clock    CLK
    function {
        Y   {CLK & IQ}
        Y_N {CLK & IQN}
    }
}
