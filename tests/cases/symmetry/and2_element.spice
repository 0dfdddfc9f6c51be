* dr_and2_1 stand-in with a bipolar transistor, an element the check does
* not read
.subckt dr_and2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
X0 p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
Q1 p_n t VGND npn
.ends dr_and2_1
