# ----------------------------------------------------------------------------
# t_good_1.tcl    test case: a small inverter on the template
# ----------------------------------------------------------------------------

jidra::template t_good_1 3
set n [jidra::chain n 0.14 0.42 {VGND A Y}]
set p [jidra::chain p 0.14 0.84 {VPWR A Y}]
set g [jidra::at $n g1]
jidra::vwire poly $g 0.825 1.475 0.15
jidra::pcon [expr {$g - 0.0}] 1.2 y
jidra::strip [jidra::at $n c0] 0.0 0.4
jidra::strip [jidra::at $p c0] 2.2 2.72
jidra::strip [jidra::at $n c1] 0.4 2.2
jidra::pin A $g 1.2
jidra::pin Y [jidra::at $n c1] 1.2 output
jidra::make_ports {A VGND VNB VPB VPWR Y}
