# ----------------------------------------------------------------------------
# t_syntax_1.tcl    test case: a cell source with an unclosed brace
# ----------------------------------------------------------------------------

jidra::template t_syntax_1 3
set n [jidra::chain n 0.14 0.42 {VGND A Y}
if {1} {
    jidra::make_ports {VGND VNB VPB VPWR}
