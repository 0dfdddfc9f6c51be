# ----------------------------------------------------------------------------
# garbled.tcl    test case: a result whose first list is never closed
# ----------------------------------------------------------------------------
arcs {{output Y related CLK edge rise delay {{0.2 0.3}
power {Y {rise {{0.01 0.02}}}}
cell dr_and2_1
corner tt
