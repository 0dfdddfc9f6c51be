# ----------------------------------------------------------------------------
# t_edge_1.tcl    test case: metal that ends exactly on the cell's right edge
# ----------------------------------------------------------------------------

jidra::template t_edge_1 3
jidra::paint locali 1.0 1.0 1.38 1.17
jidra::make_ports {VGND VNB VPB VPWR}
