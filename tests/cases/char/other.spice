* ----------------------------------------------------------------------------
* other.spice    test case: a netlist holding only another cell
* ----------------------------------------------------------------------------
.subckt dr_and2_2 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
R0 Y VGND 1Meg
R1 Y_N VGND 1Meg
.ends
