# ----------------------------------------------------------------------------
# t_pins_1.tcl    test case: a port declared but never drawn
# ----------------------------------------------------------------------------

jidra::template t_pins_1 3
jidra::make_ports {A VGND VNB VPB VPWR}
