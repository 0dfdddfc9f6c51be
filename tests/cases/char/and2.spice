* ----------------------------------------------------------------------------
* and2.spice    test case: ports of dr_and2_1 on a continuation line
* ----------------------------------------------------------------------------
.SUBCKT dr_and2_1 A A_N B B_N CLK
+ VGND VNB VPB VPWR Y Y_N
R0 Y VGND 1Meg
R1 Y_N VGND 1Meg
.ENDS dr_and2_1
