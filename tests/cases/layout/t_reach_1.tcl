# ----------------------------------------------------------------------------
# t_reach_1.tcl    test case: prints the template's layers beside their bands
# ----------------------------------------------------------------------------

jidra::template t_reach_1 3
dict for {layer band} $jidra::reach {
    lassign [dict get $jidra::extent $layer] x1 y1 x2 y2
    puts [format "reach %s %.3f %.3f %.3f %.3f" $layer $y1 $y2 {*}$band]
}
jidra::make_ports {VGND VNB VPB VPWR}
