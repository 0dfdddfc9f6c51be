# ----------------------------------------------------------------------------
# dr_and2_1.tcl    dual-rail SABL AND2, drive 1 (layout)
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes, levels and tracks, um
# ----------------------------------------------------------------------------

set wn      0.42   ;# dpdn, footer, sense amplifier, equaliser
set wp      0.42   ;# sense amplifier and precharge pfets
set wno     0.42   ;# output nfets
set wpo     0.84   ;# output pfets

# li levels over the pull-down network
set l1      0.97
set l2      1.31
set l3      1.65
set l5      2.21

# met1 tracks
set m_t     0.51
set m_f     0.85
set m_p     1.26
set m_pn    1.70
set m_clk   2.21

set li      0.17
set m1      0.14
set gap     0.27   ;# diffusion break

jidra::template dr_and2_1 21

# ----------------------------------------------------------------------------
# Pull-down network
# ----------------------------------------------------------------------------

# foot level: A_N and A branch from the two footer fingers
set fa [jidra::chain n 0.14 $wn {N0 A_N Z CLK VGND CLK Z A N1}]
set xa_end [lindex [dict get $fa box] 2]

# input B level
set fb [jidra::chain n [expr {$xa_end + $gap}] $wn {T B N1 B_N F B N0 B_N F}]
set xb_end [lindex [dict get $fb box] 2]

set ntop [lindex [dict get $fa box] 3]
set gy   [expr {$ntop + [jidra::r endcap]}]
set nlo  [lindex [jidra::contact_span $fa c0] 0]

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
jidra::gate_pad $ga(g1) $gy $l5 0 x
jidra::gate_pad $ga(g4) $gy $l5 0 x

# CLK bar over the footer
set clk_x [expr {($ga(g2) + $ga(g3)) / 2.0}]
jidra::vwire poly $ga(g2) $gy $l3 0.15
jidra::vwire poly $ga(g3) $gy $l3 0.15
jidra::hwire poly $l3 $ga(g2) $ga(g3) 0.15
jidra::pcon $clk_x $l3 x

# B at l3, B_N at l5
jidra::gate_pad $gb(g1) $gy $l3 0 x
jidra::gate_pad $gb(g3) $gy $l3 0 x
jidra::hwire locali $l3 $gb(g1) $gb(g3) $li
jidra::gate_pad $gb(g2) $gy $l5 0 x
jidra::gate_pad $gb(g4) $gy $l5 0 x
jidra::hwire locali $l5 $gb(g2) $gb(g4) $li

# ----------------------------------------------------------------------------
# Sense amplifier core
# ----------------------------------------------------------------------------

# pfet row first: it must clear the B_N pads
set pstart [expr {$gb(g4) + 0.36}]
set cp [jidra::chain p $pstart $wp {VPWR CLK P_N P VPWR P_N P CLK VPWR} {4 0.49 5 0.49}]
set x0 [jidra::at $cp c1]

set cn [jidra::chain n [expr {$x0 - 0.125}] $wn {P_N P T VPWR F P_N P} {3 0.28 4 0.28}]
set x1 [jidra::at $cn g1]
set xt [jidra::at $cn c1]
set x2 [jidra::at $cn g2]
set xf [jidra::at $cn c2]
set x3 [jidra::at $cn g3]
set x4 [jidra::at $cn c3]
set xn_end [lindex [dict get $cn box] 2]

set pbottom [lindex [dict get $cp box] 1]
set py      [expr {$pbottom - [jidra::r endcap]}]
set plo     [lindex [jidra::contact_span $cp c0] 0]

# sense amplifier gates run from nfet to pfet
jidra::vwire poly $x1 $gy $py 0.15
jidra::vwire poly $x3 $gy $py 0.15

# walls: P_N and P join their nfet and pfet drains
jidra::strip $x0 $nlo $plo
jidra::strip $x4 $nlo $plo

# VPWR contacts of the pfets
foreach k {c0 c2 c4} {
    jidra::strip [jidra::at $cp $k] $plo 2.72
}

# equaliser gate to VPWR
jidra::gate_pad $x2 $gy $l1 0 y
jidra::strip $x2 $l1 $plo

# cross coupling on met1: SA1 gate to P, SA0 gate to P_N
set sa1_pad [expr {$x1 + 0.13}]
set sa0_pad [expr {$x3 - 0.13}]
jidra::hwire poly $m_p $x1 $sa1_pad 0.15
jidra::pcon $sa1_pad $m_p y
jidra::mcon $sa1_pad $m_p x
jidra::hwire poly $m_pn $sa0_pad $x3 0.15
jidra::pcon $sa0_pad $m_pn y
jidra::mcon $sa0_pad $m_pn x
jidra::mcon $x4 $m_p x
jidra::mcon $x0 $m_pn x
jidra::hwire metal1 $m_pn $x0 $sa0_pad $m1

# precharge gates
set pc1 [jidra::at $cp g1]
set pc0 [jidra::at $cp g4]
set pc1_pad [expr {$pc1 - 0.21}]
set pc0_pad [expr {$pc0 + 0.21}]
set pc_y 1.65
foreach {g pad} [list $pc1 $pc1_pad $pc0 $pc0_pad] {
    jidra::vwire poly $g $py $pc_y 0.15
    jidra::hwire poly $pc_y $g $pad 0.15
    jidra::pcon $pad $pc_y y
    jidra::mcon $pad [expr {$pc_y + 0.05}] y
    jidra::vwire metal1 $pad [expr {$pc_y + 0.05}] $m_clk 0.23
}

# T and F down to the pull-down network
jidra::strip $xt $nlo 0.595
jidra::mcon $xt $m_t x
jidra::strip $xb(c0) $nlo 0.595
jidra::mcon $xb(c0) $m_t x
jidra::hwire metal1 $m_t $xb(c0) $xt $m1
foreach x [list $xf $xb(c2) $xb(c4)] {
    jidra::strip $x $nlo 0.935
    jidra::mcon $x $m_f x
}
jidra::hwire metal1 $m_f $xb(c2) $xf $m1

# CLK from the footer bar over the network and the core
jidra::strip $clk_x $l3 [expr {$m_clk + 0.085}]
jidra::mcon $clk_x $m_clk x
jidra::hwire metal1 $m_clk $clk_x $pc0_pad $m1

# ----------------------------------------------------------------------------
# Output inverters
# ----------------------------------------------------------------------------

set pend [lindex [dict get $cp box] 2]
set gyo  [expr {$pend + $gap + 0.335}]
set ony [jidra::chain n [expr {$gyo - 0.335}] $wno {VGND P_N Y}]
set opy [jidra::chain p [expr {$gyo - 0.335}] $wpo {VPWR P_N Y}]
set xo2 [expr {[lindex [dict get $ony box] 2] + $gap}]
set onn [jidra::chain n $xo2 $wno {Y_N P VGND}]
set opn [jidra::chain p $xo2 $wpo {Y_N P VPWR}]

set xy   [jidra::at $ony c1]
set xyn  [jidra::at $onn c0]
set gyno [jidra::at $onn g1]
set ontop [lindex [dict get $ony box] 3]
set opbot [lindex [dict get $opy box] 1]
set oplo  [lindex [jidra::contact_span $opy c0] 0]
set onlo  [lindex [jidra::contact_span $ony c0] 0]

# gates through both rows
jidra::vwire poly $gyo  [expr {$ontop + 0.13}] [expr {$opbot - 0.13}] 0.15
jidra::vwire poly $gyno [expr {$ontop + 0.13}] [expr {$opbot - 0.13}] 0.15

# output walls
jidra::strip $xy  $onlo $oplo
jidra::strip $xyn $onlo $oplo

# supplies
jidra::strip [jidra::at $ony c0] 0.0 $onlo
jidra::strip [jidra::at $onn c1] 0.0 $onlo
jidra::strip [jidra::at $opy c0] $oplo 2.72
jidra::strip [jidra::at $opn c1] $oplo 2.72

# Y gate is P_N: poly from the SA0 gate
set y_path 1.00
jidra::hwire poly $y_path $x3 $gyo 0.15

# Y_N gate is P: met1 from the P wall
set yn_pad [expr {$gyno + 0.13}]
jidra::hwire poly $m_p $gyno $yn_pad 0.15
jidra::pcon $yn_pad $m_p y
jidra::mcon $yn_pad $m_p x
jidra::hwire metal1 $m_p $sa1_pad $yn_pad $m1

set width [expr {[lindex [dict get $onn box] 2] + 0.14}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

jidra::pin A_N $ga(g1) $l5
jidra::pin A   $ga(g4) $l5
jidra::pin B   [expr {($gb(g1) + $gb(g3)) / 2.0}] $l3
jidra::pin B_N [expr {($gb(g2) + $gb(g4)) / 2.0}] $l5
jidra::pin CLK $clk_x $l3
jidra::pin Y   $xy  $m_f output
jidra::pin Y_N $xyn $m_f output

jidra::make_ports {A A_N B B_N CLK VGND VNB VPB VPWR Y Y_N}
