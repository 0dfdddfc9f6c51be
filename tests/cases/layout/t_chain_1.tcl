# ----------------------------------------------------------------------------
# t_chain_1.tcl    test case: a chain that ends on a gate
# ----------------------------------------------------------------------------

jidra::template t_chain_1 3
jidra::chain n 0.14 0.42 {VGND A Y B}
jidra::make_ports {VGND VNB VPB VPWR}
