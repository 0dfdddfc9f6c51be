* ----------------------------------------------------------------------------
* dr_enc_1.cdl    single-rail to dual-rail SABL encoder, drive 1 (schematic)
* ----------------------------------------------------------------------------
.SUBCKT dr_enc_1 A CLK VGND VNB VPB VPWR Y Y_N
*.PININFO A:I CLK:I VGND:I VNB:I VPB:I VPWR:I Y:O Y_N:O

* sense amplifier
MP_SA0 P    P_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_SA1 P_N  P   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_SA0 P    P_N F    VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.23
MN_SA1 P_N  P   T    VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.23

* precharge
MP_PC0 P    CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_PC1 P_N  CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* equaliser
MN_EQ  T    VPWR F   VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.75

* A against a reference branch of a third of its strength
MN_A   T    A    Z   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
MN_REF F    VPWR Z   VNB sky130_fd_pr__nfet_01v8     w=0.42 l=1.00

* footer, four fingers
MN_FT  Z    CLK  VGND VNB sky130_fd_pr__nfet_01v8    w=0.50 l=0.15 m=4

* outputs
MP_Y   Y    P_N  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MN_Y   Y    P_N  VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
MP_YN  Y_N  P    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
MN_YN  Y_N  P    VGND VNB sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
.ENDS
