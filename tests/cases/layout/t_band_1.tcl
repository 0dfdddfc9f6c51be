# ----------------------------------------------------------------------------
# t_band_1.tcl    test case: a core band too narrow for the P_N track
# ----------------------------------------------------------------------------

# pfets 0.50 um wide come down to 1.945, under the 2.02 that the P_N
# track needs
jidra::template t_band_1 12
jidra::sabl::core 0.5 {wn 0.64 ln 0.15 wp 0.50 leq 1.00}
jidra::make_ports {VGND VNB VPB VPWR}
