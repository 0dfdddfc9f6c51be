# ----------------------------------------------------------------------------
# dr_and2_1.tcl    dual-rail SABL AND2, drive 1 (layout)
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes and levels, um
# ----------------------------------------------------------------------------

set wa      0.50   ;# foot level: footer fingers, A and A_N
set wp      0.42   ;# precharge of N1 and N0
set wb      0.42   ;# input B level
set core_size {wn 0.42 ln 0.15 wp 0.42 leq 1.00}
set out_size  {wno 0.65 wpo 1.00}

# li levels over the pull-down network
set l2      1.31
set l3      1.65

set li      0.17
set gap     $jidra::sabl::gap

jidra::template dr_and2_1 23

# ----------------------------------------------------------------------------
# Pull-down network
# ----------------------------------------------------------------------------

# footer, two fingers
set f0 [jidra::chain n 0.14 $wa {Z CLK VGND CLK Z}]

# foot level: A and A_N branch from Z, their gates side by side
set x  [expr {[lindex [dict get $f0 box] 2] + $gap}]
set fa [jidra::chain n $x $wa {N1 A Z A_N N0}]

# input B level, ordered B_N B_N B B so that each rail's two gates are
# neighbours: N1 -B_N- F' -B_N- N0 -B- F, then T -B- N1
set x  [expr {[lindex [dict get $fa box] 2] + $gap}]
set fb [jidra::chain n $x $wb {N1 B_N F B_N N0 B F}]
set x  [expr {[lindex [dict get $fb box] 2] + $gap}]
set ft [jidra::chain n $x $wb {T B N1}]

set gya [expr {[lindex [dict get $fa box] 3] + [jidra::r endcap]}]
set gyb [expr {[lindex [dict get $fb box] 3] + [jidra::r endcap]}]
set nlo [lindex [jidra::contact_span $fa c0] 0]

foreach chain {f0 fa fb ft} {
    foreach k {c0 c1 c2 c3 c4 g1 g2 g3 g4} {
        if {[dict exists [set $chain] $k]} {
            set at($chain.$k) [jidra::at [set $chain] $k]
        }
    }
}

# footer source
jidra::strip $at(f0.c1) 0.0 $nlo

# Z and N0 on the low met1 track, each in its own stretch; the two
# contacts where the stretches meet move 0.03 um apart on li tabs
set m_low $jidra::sabl::m_t
foreach x [list $at(f0.c0) $at(f0.c2) $at(fa.c1) $at(fa.c2) $at(fb.c2)] {
    jidra::strip $x $nlo [expr {$m_low + 0.085}]
}
foreach {x dx} [list $at(f0.c0) 0 $at(f0.c2) 0 $at(fa.c1) -0.03 $at(fa.c2) 0.03 $at(fb.c2) 0] {
    jidra::square locali [expr {$x + $dx}] $m_low 0.17 0.17
    jidra::mcon [expr {$x + $dx}] $m_low x
}
jidra::hwire metal1 $m_low $at(f0.c0) $at(fa.c1) $jidra::sabl::m1
jidra::hwire metal1 $m_low $at(fa.c2) $at(fb.c2) $jidra::sabl::m1

# N1 on li over the whole network
foreach x [list $at(fa.c0) $at(fb.c0) $at(ft.c1)] {
    jidra::strip $x $nlo $l2
}
jidra::hwire locali $l2 $at(fa.c0) $at(ft.c1) $li

# A and A_N, pads pushed apart to share one level
jidra::gate_pad $at(fa.g1) $gya $l3 -0.10 x
jidra::gate_pad $at(fa.g2) $gya $l3  0.10 x

# Balancing stub: A passes N1's li and CLK's drop that A_N does not, so
# A_N's pad runs up in li until the Liberty rise and fall capacitances of
# both rails agree within 2% at every corner (make railcap).
jidra::strip [expr {$at(fa.g2) + 0.10}] $l3 1.93

# precharge of the inner nodes over the footer, on its gate lines:
# N0 -CLK- VPWR -CLK- N1
set pn [jidra::chain p [lindex [dict get $f0 box] 0] $wp {N0 CLK VPWR CLK N1}]
set pnlo [lindex [jidra::contact_span $pn c0] 0]
set py   [expr {[lindex [dict get $pn box] 1] - [jidra::r endcap]}]
jidra::strip [jidra::at $pn c1] $pnlo 2.72

# CLK bar joining the footer and precharge gates, dropped onto the CLK
# track by met1, since the pfets' VPWR contact sits over it
set clk_x $at(f0.c1)
foreach g [list $at(f0.g1) $at(f0.g2)] {
    jidra::vwire poly $g $gya $py 0.15
}
jidra::hwire poly $l3 $at(f0.g1) $at(f0.g2) 0.15
jidra::pcon $clk_x $l3 x
jidra::mcon $clk_x [expr {$l3 + 0.05}] y
jidra::vwire metal1 $clk_x [expr {$l3 + 0.05}] $jidra::sabl::m_clk 0.23

# N1 down to its li level; N0 across on met1 to its low track
set n1_x [jidra::at $pn c2]
set n0_x [jidra::at $pn c0]
jidra::strip $n1_x $l2 $pnlo
jidra::hwire locali $l2 $n1_x $at(fa.c0) $li
jidra::strip $n0_x 1.26 $pnlo
jidra::mcon $n0_x 1.26 x
set n0_drop [expr {$at(fa.c2) + 0.03}]
jidra::hwire metal1 1.26 $n0_x $n0_drop $jidra::sabl::m1
jidra::vwire metal1 $n0_drop $m_low 1.26 $jidra::sabl::m1

# B_N bar over F' and B bar over the break, both at l3; the B_N bar is
# the shorter, so a stub above its contact gives it the same poly length
set bn_x $at(fb.c1)
set b_x  [expr {($at(fb.g3) + $at(ft.g1)) / 2.0}]
foreach g [list $at(fb.g1) $at(fb.g2) $at(fb.g3) $at(ft.g1)] {
    jidra::vwire poly $g $gyb $l3 0.15
}
jidra::hwire poly $l3 $at(fb.g1) $at(fb.g2) 0.15
jidra::hwire poly $l3 $at(fb.g3) $at(ft.g1) 0.15
set extra [expr {($at(ft.g1) - $at(fb.g3)) - ($at(fb.g2) - $at(fb.g1))}]
jidra::vwire poly $bn_x $l3 [expr {$l3 + $extra}] 0.15
jidra::pcon $bn_x $l3 x

# Balancing stub: B's bar crosses the break between the B-level chains and
# runs beside CLK's drop, so B_N's pad runs up in li until both rails agree
# within 2% (make railcap).
jidra::strip $bn_x $l3 2.29
jidra::pcon $b_x  $l3 x

# ----------------------------------------------------------------------------
# Sense amplifier and outputs
# ----------------------------------------------------------------------------

# the core's pfet row starts where the CLK pad of its first precharge gate
# clears the B gate
set core [jidra::sabl::core [expr {[lindex [dict get $ft box] 2] - 0.04}] $core_size]
jidra::sabl::sides $core [list $at(ft.c0)] [list $at(fb.c1) $at(fb.c3)]
jidra::hwire metal1 $jidra::sabl::m_clk $clk_x [dict get $core pc0_pad] $jidra::sabl::m1
set out [jidra::sabl::outputs $core $out_size]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

jidra::pin A   [expr {$at(fa.g1) - 0.10}] $l3
jidra::pin A_N [expr {$at(fa.g2) + 0.10}] $l3
jidra::pin B   $b_x  $l3
jidra::pin B_N $bn_x $l3
jidra::pin CLK $clk_x $l3
jidra::pin Y   [dict get $out y]   0.45 output
jidra::pin Y_N [dict get $out y_n] 0.45 output

jidra::make_ports {A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N}
