* ----------------------------------------------------------------------------
* extra.spice    test case: a port that is no pin of the cell table
* ----------------------------------------------------------------------------
.subckt dr_and2_1 A A_N B B_N CLK SEL VGND VNB VPB VPWR Y Y_N
R0 Y VGND 1Meg
R1 Y_N VGND 1Meg
R2 SEL VGND 1Meg
.ends
