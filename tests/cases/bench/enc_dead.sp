* ----------------------------------------------------------------------------
* enc_dead.sp    test case: a dr_enc_1 whose outputs never rise
* ----------------------------------------------------------------------------
.subckt dr_enc_1 A CLK VGND VNB VPB VPWR Y Y_N
ry  Y   VGND 1k
ryn Y_N VGND 1k
.ends
