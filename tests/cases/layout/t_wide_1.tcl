# ----------------------------------------------------------------------------
# t_wide_1.tcl    test case: metal 5 nm past the cell's right edge
# ----------------------------------------------------------------------------

jidra::template t_wide_1 3
jidra::paint locali 1.0 1.0 1.385 1.17
jidra::make_ports {VGND VNB VPB VPWR}
