# ----------------------------------------------------------------------------
# dr_enc_1.tcl    single-rail to dual-rail SABL encoder, drive 1 (layout)
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes and levels, um
# ----------------------------------------------------------------------------

set wf      0.50   ;# footer, four fingers
set wd      0.42   ;# A and reference branch
set lref    1.00   ;# reference branch length
set core_size {wn 0.65 ln 0.23 wp 0.42 leq 0.75}
set out_size  {wno 0.65 wpo 1.00}

# li levels over the pull-down network
set l1      0.97
set l3      1.65
set l5      2.21

set li      0.17
set gap     $jidra::sabl::gap

jidra::template dr_enc_1 21

# ----------------------------------------------------------------------------
# Footer
# ----------------------------------------------------------------------------

set ft [jidra::chain n 0.14 $wf {Z CLK VGND CLK Z CLK VGND CLK Z}]
set gyf [expr {[lindex [dict get $ft box] 3] + [jidra::r endcap]}]
set nlo [lindex [jidra::contact_span $ft c0] 0]

foreach k {c0 c1 c2 c3 c4} {
    set xf($k) [jidra::at $ft $k]
}
foreach k {g1 g2 g3 g4} {
    set gf($k) [jidra::at $ft $k]
}

# sources to VGND
jidra::strip $xf(c1) 0.0 $nlo
jidra::strip $xf(c3) 0.0 $nlo

# CLK bar over the four fingers
set clk_x $xf(c2)
jidra::sabl::clock_bar [list $gf(g1) $gf(g2) $gf(g3) $gf(g4)] $gyf $clk_x $l3

# ----------------------------------------------------------------------------
# A and reference branch
# ----------------------------------------------------------------------------

set x [expr {[lindex [dict get $ft box] 2] + $gap}]
set br [jidra::chain n $x $wd {T A Z VPWR F} [dict create length [dict create 2 $lref]]]
set gyb [expr {[lindex [dict get $br box] 3] + [jidra::r endcap]}]
set xt  [jidra::at $br c0]
set xz  [jidra::at $br c1]
set xfb [jidra::at $br c2]
set ga  [jidra::at $br g1]
set gr  [jidra::at $br g2]

# Z link over the footer
foreach x [list $xf(c0) $xf(c2) $xf(c4) $xz] {
    jidra::strip $x $nlo $l1
}
jidra::hwire locali $l1 $xf(c0) $xz $li

# A pad, reference gate to VPWR
jidra::gate_pad $ga $gyb $l3 0 x
jidra::gate_pad $gr $gyb $l5 0 y
jidra::strip $gr $l5 2.72

# ----------------------------------------------------------------------------
# Sense amplifier and outputs
# ----------------------------------------------------------------------------

# the pfet row of the core clears the reference pad, its nfet row the branch
set br_end [lindex [dict get $br box] 2]
set core [jidra::sabl::core [expr {max($gr + 0.32, $br_end + $gap - 0.42)}] $core_size]
jidra::sabl::sides $core [list $xt] [list $xfb]
jidra::sabl::clock $core $clk_x
set out [jidra::sabl::outputs $core $out_size]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

jidra::pin A   $ga $l3
jidra::pin CLK $clk_x $l3
jidra::pin Y   [dict get $out y]   0.45 output
jidra::pin Y_N [dict get $out y_n] 0.45 output

jidra::make_ports {A CLK VGND VNB VPB VPWR Y Y_N}
