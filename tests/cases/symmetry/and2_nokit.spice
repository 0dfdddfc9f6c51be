* dr_and2_1 stand-in whose X8 names a device that the kit's models lack
.subckt dr_and2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
* precharge and sense amplifier
X0 p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 p_n CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 p p_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 p_n p VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X4 p p_n f VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X5 p_n p t VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
* equaliser
X6 t VPWR f VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=1
* network and footer
X7 t A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X8 f A_N n0 VNB nokit__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X9 n1 B z VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X10 n0 B_N z VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X11 z CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.52 as=0.13 ps=1.52 w=0.5 l=0.15
* outputs
X12 Y p_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X13 Y p_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X14 Y_N p VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X15 Y_N p VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
* wiring
Cw0 p VGND 4e-16
Cw1 p_n VGND 4e-16
Cw2 t VGND 3e-16
Cw3 f VGND 3e-16
Cw4 n1 VGND 2e-16
Cw5 n0 VGND 2e-16
Cw6 Y VGND 5e-16
Cw7 Y_N VGND 5e-16
Cw8 t f 2e-16
Cw9 p Y_N 1e-16
Cw10 p_n Y 1e-16
Cw11 z VGND 2e-16
.ends dr_and2_1
