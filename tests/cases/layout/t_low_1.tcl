# ----------------------------------------------------------------------------
# t_low_1.tcl    test case: poly 5 nm below the cell's bottom edge
# ----------------------------------------------------------------------------

jidra::template t_low_1 3
jidra::paint poly 0.5 -0.005 0.65 0.5
jidra::make_ports {VGND VNB VPB VPWR}
