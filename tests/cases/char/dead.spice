* ----------------------------------------------------------------------------
* dead.spice    test case: dr_and2_1 whose outputs never rise
* ----------------------------------------------------------------------------
.subckt dr_and2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
R0 Y VGND 10k
R1 Y_N VGND 10k
R2 A VGND 1Meg
R3 A_N VGND 1Meg
R4 B VGND 1Meg
R5 B_N VGND 1Meg
R6 CLK VGND 1Meg
.ends
