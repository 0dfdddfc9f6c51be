# ----------------------------------------------------------------------------
# t_name_1.tcl    test case: a source that draws a cell of another name
# ----------------------------------------------------------------------------

jidra::template t_other_1 3
jidra::make_ports {VGND VNB VPB VPWR}
