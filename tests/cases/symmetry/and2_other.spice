* a netlist of another cell, named dr_or2_1
.subckt dr_or2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
X0 p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
.ends dr_or2_1
