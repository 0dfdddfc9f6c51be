# ----------------------------------------------------------------------------
# t_layers_1.tcl    test case: output and clock pins of li1 under met1
# ----------------------------------------------------------------------------

jidra::template t_layers_1 4

# Y and Y_N: li columns joined to met1 by an mcon at each end
foreach {port x} {Y 0.40 Y_N 0.92} {
    jidra::strip $x 0.37 2.23
    jidra::mcon $x 0.60 y
    jidra::mcon $x 2.00 y
    jidra::vwire metal1 $x 0.60 2.00 0.23
    jidra::pin $port $x 0.45 output
}

# CLK: an li riser from its pin up to the met1 track
jidra::strip 1.44 1.10 2.295
jidra::mcon 1.44 2.21 x
jidra::hwire metal1 2.21 1.44 1.64 0.14
jidra::pin CLK 1.44 1.20

jidra::make_ports {CLK VGND VNB VPB VPWR Y Y_N}
