* ----------------------------------------------------------------------------
* short.spice    test case: a pin of the cell table with no port
* ----------------------------------------------------------------------------
.subckt dr_and2_1 A A_N B CLK VGND VNB VPB VPWR Y Y_N
R0 Y VGND 1Meg
R1 Y_N VGND 1Meg
.ends
