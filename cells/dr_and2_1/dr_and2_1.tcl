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

jidra::template dr_and2_1 22

# ----------------------------------------------------------------------------
# Pull-down network
# ----------------------------------------------------------------------------

# footer, two fingers
set f0 [jidra::chain n 0.14 $wa {Z CLK VGND CLK Z}]

# foot level: A_N and A branch from Z, their gates side by side
set x  [expr {[lindex [dict get $f0 box] 2] + $gap}]
set fa [jidra::chain n $x $wa {N0 A_N Z A N1}]

# input B level
set x  [expr {[lindex [dict get $fa box] 2] + $gap}]
set fb [jidra::chain n $x $wb {T B N1 B_N F B N0 B_N F}]

set gya [expr {[lindex [dict get $fa box] 3] + [jidra::r endcap]}]
set gyb [expr {[lindex [dict get $fb box] 3] + [jidra::r endcap]}]
set nlo [lindex [jidra::contact_span $fa c0] 0]

foreach chain {f0 fa fb} {
    foreach k {c0 c1 c2 c3 c4 g1 g2 g3 g4} {
        if {[dict exists [set $chain] $k]} {
            set at($chain.$k) [jidra::at [set $chain] $k]
        }
    }
}

# footer source
jidra::strip $at(f0.c1) 0.0 $nlo

# Z on met1 under the foot level's links
foreach x [list $at(f0.c0) $at(f0.c2) $at(fa.c1)] {
    jidra::strip $x $nlo 0.595
    jidra::mcon $x $jidra::sabl::m_t x
}
jidra::hwire metal1 $jidra::sabl::m_t $at(f0.c0) $at(fa.c1) $jidra::sabl::m1

# N1 link
jidra::strip $at(fa.c2) $nlo $l1
jidra::strip $at(fb.c1) $nlo $l1
jidra::hwire locali $l1 $at(fa.c2) $at(fb.c1) $li

# N0 link
jidra::strip $at(fa.c0) $nlo $l2
jidra::strip $at(fb.c3) $nlo $l2
jidra::hwire locali $l2 $at(fa.c0) $at(fb.c3) $li

# A_N and A, pads pushed apart to share one level
jidra::gate_pad $at(fa.g1) $gya $l3 -0.10 x
jidra::gate_pad $at(fa.g2) $gya $l3  0.10 x

# CLK bar over the footer
set clk_x $at(f0.c1)
jidra::vwire poly $at(f0.g1) $gya $l3 0.15
jidra::vwire poly $at(f0.g2) $gya $l3 0.15
jidra::hwire poly $l3 $at(f0.g1) $at(f0.g2) 0.15
jidra::pcon $clk_x $l3 x
jidra::strip $clk_x $l3 [expr {$jidra::sabl::m_clk + 0.085}]

# B at l3, B_N at l5
jidra::gate_pad $at(fb.g1) $gyb $l3 0 x
jidra::gate_pad $at(fb.g3) $gyb $l3 0 x
jidra::hwire locali $l3 $at(fb.g1) $at(fb.g3) $li
jidra::gate_pad $at(fb.g2) $gyb $l5 0 x
jidra::gate_pad $at(fb.g4) $gyb $l5 0 x
jidra::hwire locali $l5 $at(fb.g2) $at(fb.g4) $li

# ----------------------------------------------------------------------------
# Sense amplifier and outputs
# ----------------------------------------------------------------------------

# the pfet row of the core clears the B_N pads
set core [jidra::sabl::core [expr {$at(fb.g4) + 0.32}] $core_size]
jidra::sabl::sides $core [list $at(fb.c0)] [list $at(fb.c2) $at(fb.c4)]
jidra::sabl::clock $core $clk_x
set out [jidra::sabl::outputs $core $out_size]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

jidra::pin A_N [expr {$at(fa.g1) - 0.10}] $l3
jidra::pin A   [expr {$at(fa.g2) + 0.10}] $l3
jidra::pin B   [expr {($at(fb.g1) + $at(fb.g3)) / 2.0}] $l3
jidra::pin B_N [expr {($at(fb.g2) + $at(fb.g4)) / 2.0}] $l5
jidra::pin CLK $clk_x $l3
jidra::pin Y   [dict get $out y]   0.45 output
jidra::pin Y_N [dict get $out y_n] 0.45 output

jidra::make_ports {A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N}
