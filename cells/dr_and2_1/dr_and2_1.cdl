* ----------------------------------------------------------------------------
* dr_and2_1.cdl    dual-rail SABL AND2, drive 1 (schematic)
* ----------------------------------------------------------------------------
.SUBCKT dr_and2_1 A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N
*.PININFO A:I A_N:I B:I B_N:I CLK:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O

* sense amplifier
MP_SA0 P    P_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_SA1 P_N  P   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_SA0 P    P_N F    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
MN_SA1 P_N  P   T    VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* precharge of the sense amplifier
MP_PC0 P    CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_PC1 P_N  CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* precharge of the inner nodes
MP_PN1 N1   CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_PN0 N0   CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* equaliser
MN_EQ  T    VPWR F   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=1.00

* pull-down network, decision tree on A then B
MN_A   N1   A    Z   VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
MN_AN  N0   A_N  Z   VNB sky130_fd_pr__nfet_01v8     w=0.50 l=0.15
MN_B1  T    B    N1  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
MN_BN1 F    B_N  N1  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
MN_B0  F    B    N0  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
MN_BN0 F    B_N  N0  VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15

* footer, two fingers
MN_FT  Z    CLK  VGND VNB sky130_fd_pr__nfet_01v8    w=0.50 l=0.15 m=2

* outputs
MP_Y   Y    P_N  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MN_Y   Y    P_N  VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
MP_YN  Y_N  P    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MN_YN  Y_N  P    VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ENDS
