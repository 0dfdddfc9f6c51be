# ----------------------------------------------------------------------------
# dr_and2_1.tcl    dual-rail SABL AND2, drive 1 (layout)
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes and levels, um
# ----------------------------------------------------------------------------

set wa      0.50   ;# foot level: footer fingers, A and A_N
set wb      0.42   ;# input B level
set core_size {wn 0.42 ln 0.15 wp 0.42 leq 1.00}
set out_size  {wno 0.65 wpo 1.00}

# li levels over the pull-down network
set l1      0.97
set l2      1.31
set l3      1.65
set l5      2.21

set li      0.17
set gap     $jidra::sabl::gap

jidra::template dr_and2_1 21

# ----------------------------------------------------------------------------
# Pull-down network
# ----------------------------------------------------------------------------

# foot level: A_N and A branch from the two footer fingers
set fa [jidra::chain n 0.14 $wa {N0 A_N Z CLK VGND CLK Z A N1}]
set xa_end [lindex [dict get $fa box] 2]

# input B level
set fb [jidra::chain n [expr {$xa_end + $gap}] $wb {T B N1 B_N F B N0 B_N F}]

set gya [expr {[lindex [dict get $fa box] 3] + [jidra::r endcap]}]
set gyb [expr {[lindex [dict get $fb box] 3] + [jidra::r endcap]}]
set nlo [lindex [jidra::contact_span $fa c0] 0]

foreach k {c0 c1 c2 c3 c4} {
    set xa($k) [jidra::at $fa $k]
    set xb($k) [jidra::at $fb $k]
}
foreach k {g1 g2 g3 g4} {
    set ga($k) [jidra::at $fa $k]
    set gb($k) [jidra::at $fb $k]
}

# footer source
jidra::strip $xa(c2) 0.0 $nlo

# Z link
jidra::strip $xa(c1) $nlo $l1
jidra::strip $xa(c3) $nlo $l1
jidra::hwire locali $l1 $xa(c1) $xa(c3) $li

# N1 link
jidra::strip $xa(c4) $nlo $l1
jidra::strip $xb(c1) $nlo $l1
jidra::hwire locali $l1 $xa(c4) $xb(c1) $li

# N0 link
jidra::strip $xa(c0) $nlo $l2
jidra::strip $xb(c3) $nlo $l2
jidra::hwire locali $l2 $xa(c0) $xb(c3) $li

# A_N and A
jidra::gate_pad $ga(g1) $gya $l5 0 x
jidra::gate_pad $ga(g4) $gya $l5 0 x

# CLK bar over the footer
set clk_x [expr {($ga(g2) + $ga(g3)) / 2.0}]
jidra::vwire poly $ga(g2) $gya $l3 0.15
jidra::vwire poly $ga(g3) $gya $l3 0.15
jidra::hwire poly $l3 $ga(g2) $ga(g3) 0.15
jidra::pcon $clk_x $l3 x
jidra::strip $clk_x $l3 [expr {$jidra::sabl::m_clk + 0.085}]

# B at l3, B_N at l5
jidra::gate_pad $gb(g1) $gyb $l3 0 x
jidra::gate_pad $gb(g3) $gyb $l3 0 x
jidra::hwire locali $l3 $gb(g1) $gb(g3) $li
jidra::gate_pad $gb(g2) $gyb $l5 0 x
jidra::gate_pad $gb(g4) $gyb $l5 0 x
jidra::hwire locali $l5 $gb(g2) $gb(g4) $li

# ----------------------------------------------------------------------------
# Sense amplifier and outputs
# ----------------------------------------------------------------------------

# the pfet row of the core clears the B_N pads
set core [jidra::sabl::core [expr {$gb(g4) + 0.32}] $core_size]
jidra::sabl::sides $core [list $xb(c0)] [list $xb(c2) $xb(c4)]
jidra::sabl::clock $core $clk_x
set out [jidra::sabl::outputs $core $out_size]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

jidra::pin A_N $ga(g1) $l5
jidra::pin A   $ga(g4) $l5
jidra::pin B   [expr {($gb(g1) + $gb(g3)) / 2.0}] $l3
jidra::pin B_N [expr {($gb(g2) + $gb(g4)) / 2.0}] $l5
jidra::pin CLK $clk_x $l3
jidra::pin Y   [dict get $out y]   0.45 output
jidra::pin Y_N [dict get $out y_n] 0.45 output

jidra::make_ports {A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N}
