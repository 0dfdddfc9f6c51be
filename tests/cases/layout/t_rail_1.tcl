# ----------------------------------------------------------------------------
# t_rail_1.tcl    test case: metal1 5 nm above the template's VPWR rail
# ----------------------------------------------------------------------------

jidra::template t_rail_1 3
jidra::paint metal1 0.5 2.5 0.8 2.965
jidra::make_ports {VGND VNB VPB VPWR}
