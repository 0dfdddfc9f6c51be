# ----------------------------------------------------------------------------
# t_sites_1.tcl    test case: a width that is not a whole number of sites
# ----------------------------------------------------------------------------

jidra::template t_sites_1 2.5
jidra::make_ports {VGND VNB VPB VPWR}
