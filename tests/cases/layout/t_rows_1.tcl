# ----------------------------------------------------------------------------
# t_rows_1.tcl    test case: poly that ends exactly on the top and bottom edges
# ----------------------------------------------------------------------------

jidra::template t_rows_1 3
jidra::paint poly 0.5 2.0 0.65 2.72
jidra::paint poly 0.5 0.0 0.65 0.5
jidra::make_ports {VGND VNB VPB VPWR}
