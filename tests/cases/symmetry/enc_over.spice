* dr_enc_1 stand-in: the halves are mirror images, device for device and
* capacitor for capacitor, but for Cw10, which makes F 2.1% heavier than T
.subckt dr_enc_1 A CLK VGND VNB VPB VPWR Y Y_N
* precharge and sense amplifier
X0 p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 p_n CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 p p_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 p_n p VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X4 p p_n f VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.23
X5 p_n p t VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.23
* equaliser
X6 t VPWR f VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.75
* A and its mirror, whose gate is held at VGND as A is
X7 t A z VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X8 f VGND z VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
* footer
X9 z CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.52 as=0.13 ps=1.52 w=0.5 l=0.15
* outputs
X10 Y p_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X11 Y p_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X12 Y_N p VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X13 Y_N p VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
* wiring
Cw0 p VGND 4e-16
Cw1 p_n VGND 4e-16
Cw2 t VGND 3e-16
Cw3 f VGND 3e-16
Cw4 Y VGND 5e-16
Cw5 Y_N VGND 5e-16
Cw6 t f 2e-16
Cw7 p Y_N 1e-16
Cw8 p_n Y 1e-16
Cw9 z VGND 2e-16
Cw10 f VGND 3.7082e-17
.ends dr_enc_1
