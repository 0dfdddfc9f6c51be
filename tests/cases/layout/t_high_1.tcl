# ----------------------------------------------------------------------------
# t_high_1.tcl    test case: poly 5 nm above the cell's top edge
# ----------------------------------------------------------------------------

jidra::template t_high_1 3
jidra::paint poly 0.5 2.0 0.65 2.725
jidra::make_ports {VGND VNB VPB VPWR}
