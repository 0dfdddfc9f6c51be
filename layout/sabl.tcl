# ----------------------------------------------------------------------------
# sabl.tcl    sense-amplifier core and output inverters of a stage
# ----------------------------------------------------------------------------

namespace eval jidra::sabl {
    # met1 tracks
    variable m_t    0.51   ;# T, true side of the pull-down network
    variable m_f    0.85   ;# F, false side
    variable m_p    1.26   ;# P
    variable m_pn   1.70   ;# P_N
    variable m_clk  2.21   ;# CLK

    variable li     0.17
    variable m1     0.14
    variable gap    0.27   ;# diffusion break
}

# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

# Sense amplifier, equaliser and precharge pair.  SIZE holds wn and ln (the
# sense-amplifier nfets, which the equaliser shares as its width), wp (the
# sense-amplifier and precharge pfets) and leq (the equaliser).  The pfet
# row starts at XP and the nfet row is placed under it:
#   P_N | SA1 (P) | T | EQ (VPWR) | F | SA0 (P_N) | P
# with the walls P_N and P at the ends.  The gates of SA1 and SA0 run up
# into the pfets.  Returns the x positions, the pad positions and the top
# of the nfet row.
proc jidra::sabl::core {xp size} {
    variable m_p
    variable m_pn
    variable m_clk
    variable m1

    dict with size {}
    set lengths [dict create 1 $ln 2 $leq 3 $ln]

    # T and F widen when the pads of the sense-amplifier gates come within
    # poly spacing of the equaliser's end cap
    set ntop0 [expr {$jidra::n_contact_bottom - [jidra::r diff_y] + $wn}]
    set dy [expr {($m_p - 0.165) - ($ntop0 + [jidra::r endcap])}]
    set sp 0.0
    if {$dy < 0.21} {
        set sp [expr {max(0.0, sqrt(0.21 * 0.21 - max($dy, 0.0) ** 2) - 0.08) + 0.005}]
    }

    # pfets: the VPWR region between the sense-amplifier pfets is stretched
    # to sit over T, EQ and F
    set stretch [expr {($ln + 0.12 + $leq + 2 * $sp) / 2.0}]
    set dl      [expr {$ln / 2.0 - 0.075}]
    set cp [jidra::chain p $xp $wp {VPWR CLK P_N P VPWR P_N P CLK VPWR} \
        [dict create space [dict create 3 $dl 4 $stretch 5 $stretch 6 $dl]]]
    set x0 [jidra::at $cp c1]
    set cn [jidra::chain n [expr {$x0 - 0.125}] $wn {P_N P T VPWR F P_N P} \
        [dict create space [dict create 3 $sp 4 $sp] length $lengths]]

    set r [dict create x0 $x0]
    foreach {key at} {x1 g1 xt c1 x2 g2 xf c2 x3 g3 x4 c3} {
        dict set r $key [jidra::at $cn $at]
    }
    dict with r {}

    set ntop [lindex [dict get $cn box] 3]
    set pbot [lindex [dict get $cp box] 1]
    set gy   [expr {$ntop + [jidra::r endcap]}]
    set py   [expr {$pbot - [jidra::r endcap]}]
    set nlo  [lindex [jidra::contact_span $cn c0] 0]
    set plo  [lindex [jidra::contact_span $cp c0] 0]

    # band: a poly contact keeps 0.19 from ndiff and 0.235 from pdiff, so
    # the equaliser's pad sits just above the nfets, under the P track
    set y_eq [expr {$ntop + 0.275}]
    if {$y_eq > $m_p + 1e-9 || $pbot - 0.32 < $m_pn - 1e-9} {
        error [format "jidra: core band too narrow for the P and P_N tracks (nfet top %.3f, pfet bottom %.3f)" \
            $ntop $pbot]
    }

    # sense amplifier gates run from nfet to pfet; the pfets keep the
    # minimum length, so a longer nfet gate narrows above its end cap
    foreach x [list $x1 $x3] {
        jidra::vwire poly $x $gy $py 0.15
        jidra::paint poly [expr {$x - $ln / 2.0}] [expr {$gy - 0.13}] \
                          [expr {$x + $ln / 2.0}] [expr {$gy + 0.075}]
    }

    # walls: P_N and P join their nfet and pfet drains
    jidra::strip $x0 $nlo $plo
    jidra::strip $x4 $nlo $plo

    # VPWR contacts of the pfets
    foreach k {c0 c2 c4} {
        jidra::strip [jidra::at $cp $k] $plo 2.72
    }

    # equaliser gate to VPWR through the middle pfet contact
    jidra::gate_pad $x2 $gy $y_eq 0 y
    jidra::strip $x2 $y_eq $plo

    # cross coupling on met1: SA1 gate to P, SA0 gate to P_N
    set sa1_pad [expr {$x1 + 0.13}]
    set sa0_pad [expr {$x3 - 0.13}]
    jidra::hwire poly $m_p $x1 $sa1_pad 0.15
    jidra::pcon $sa1_pad $m_p y
    jidra::mcon $sa1_pad $m_p x
    jidra::hwire poly $m_pn $sa0_pad $x3 0.15
    jidra::pcon $sa0_pad $m_pn y
    jidra::mcon $sa0_pad $m_pn x

    # the wall contacts step 0.10 um inwards on li tabs, further from the
    # CLK drops beside the walls
    set x0m [expr {$x0 + 0.10}]
    set x4m [expr {$x4 - 0.10}]
    jidra::hwire locali $m_p  $x4m $x4 0.17
    jidra::hwire locali $m_pn $x0 $x0m 0.17
    jidra::mcon $x4m $m_p x
    jidra::mcon $x0m $m_pn x
    jidra::hwire metal1 $m_p $sa1_pad $x4m $m1
    jidra::hwire metal1 $m_pn $x0m $sa0_pad $m1

    # precharge gates, each up to the CLK track
    set pc1_pad [expr {[jidra::at $cp g1] - 0.21}]
    set pc0_pad [expr {[jidra::at $cp g4] + 0.21}]
    set pc_y 1.65
    foreach {g pad} [list [jidra::at $cp g1] $pc1_pad [jidra::at $cp g4] $pc0_pad] {
        jidra::vwire poly $g $py $pc_y 0.15
        jidra::hwire poly $pc_y $g $pad 0.15
        jidra::pcon $pad $pc_y x
        jidra::mcon $pad [expr {$pc_y + 0.05}] y
        jidra::vwire metal1 $pad [expr {$pc_y + 0.05}] $m_clk 0.23
    }

    dict set r sa1_pad $sa1_pad
    dict set r sa0_pad $sa0_pad
    dict set r pc1_pad $pc1_pad
    dict set r pc0_pad $pc0_pad
    dict set r nlo  $nlo
    dict set r ntop $ntop
    dict set r pstart $xp
    dict set r pend [lindex [dict get $cp box] 2]
    dict set r nend [lindex [dict get $cn box] 2]
    return $r
}

# T and F of the core down to contacts of the pull-down network: T on met1
# at m_t, F on met1 at m_f, whose li rises to meet it
proc jidra::sabl::sides {core tlist flist} {
    variable m_t
    variable m_f
    variable m1
    set nlo [dict get $core nlo]

    set xs {}
    foreach x [concat [dict get $core xt] $tlist] {
        jidra::strip $x $nlo [expr {$m_t + 0.085}]
        jidra::mcon $x $m_t x
        lappend xs $x
    }
    jidra::hwire metal1 $m_t [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $m1

    set xs {}
    foreach x [concat [dict get $core xf] $flist] {
        jidra::strip $x $nlo [expr {$m_f + 0.085}]
        jidra::mcon $x $m_f x
        lappend xs $x
    }
    jidra::hwire metal1 $m_f [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $m1
}

# CLK bar joining footer GATES (x centres, gate ends at GY) at height Y,
# with its contact at X and a li riser from there up to the CLK track
proc jidra::sabl::clock_bar {gates gy x y} {
    variable m_clk
    foreach g $gates {
        jidra::vwire poly $g $gy $y 0.15
    }
    jidra::hwire poly $y [tcl::mathfunc::min {*}$gates] [tcl::mathfunc::max {*}$gates] 0.15
    jidra::pcon $x $y x
    jidra::strip $x $y [expr {$m_clk + 0.085}]
}

# CLK met1 from the riser of the CLK bar at X to both precharge pads
proc jidra::sabl::clock {core x} {
    variable m_clk
    variable m1
    jidra::mcon $x $m_clk x
    jidra::hwire metal1 $m_clk $x [dict get $core pc0_pad] $m1
}

# ----------------------------------------------------------------------------
# Output inverters
# ----------------------------------------------------------------------------

# Y from P_N and Y_N from P, right of the core, their drains side by side
# and joined nfet to pfet by met1, so that li can pass between the rows.
# Y's gate is joined to the SA0 gate (P_N) by poly; Y_N's gate takes P by
# li from the P wall.  SIZE holds wno and wpo.  Returns the x of the Y and
# Y_N drains and the right end.
proc jidra::sabl::outputs {core size} {
    variable gap
    variable li

    dict with size {}
    set kit [dict create anchor kit]
    set gyo [expr {[dict get $core pend] + $gap + 0.335}]
    set x   [expr {$gyo - 0.335}]
    set ony [jidra::chain n $x $wno {VGND P_N Y} $kit]
    set opy [jidra::chain p $x $wpo {VPWR P_N Y} $kit]
    set x   [expr {[lindex [dict get $ony box] 2] + $gap}]
    set onn [jidra::chain n $x $wno {Y_N P VGND} $kit]
    set opn [jidra::chain p $x $wpo {Y_N P VPWR} $kit]

    set xy   [jidra::at $ony c1]
    set xyn  [jidra::at $onn c0]
    set gyno [jidra::at $onn g1]
    set ntop [lindex [dict get $ony box] 3]
    set pbot [lindex [dict get $opy box] 1]
    set plo  [lindex [jidra::contact_span $opy c0] 0]
    set nlo  [lindex [jidra::contact_span $ony c0] 0]

    # band of the outputs
    set y_path [expr {max($ntop, [dict get $core ntop]) + 0.15}]
    set y_yn   [expr {$ntop + 0.275}]
    if {$y_yn + 0.085 > $pbot - 0.235 + 1e-9} {
        error "jidra: output band too narrow for the Y_N gate contact"
    }

    # gates through both rows
    foreach g [list $gyo $gyno] {
        jidra::vwire poly $g [expr {$ntop + 0.13}] [expr {$pbot - 0.13}] 0.15
    }

    # drains joined on met1
    foreach x [list $xy $xyn] {
        jidra::mcon $x 0.60 y
        jidra::mcon $x 2.15 y
        jidra::vwire metal1 $x 0.60 2.15 0.23
    }

    # supplies
    jidra::strip [jidra::at $ony c0] 0.0 $nlo
    jidra::strip [jidra::at $onn c1] 0.0 $nlo
    jidra::strip [jidra::at $opy c0] $plo 2.72
    jidra::strip [jidra::at $opn c1] $plo 2.72

    # Y gate is P_N: poly from the SA0 gate
    jidra::hwire poly $y_path [dict get $core x3] $gyo 0.15

    # Y_N gate is P: li from the P wall under the output drains
    jidra::pcon $gyno $y_yn x
    jidra::hwire locali $y_yn [dict get $core x4] $gyno $li

    return [dict create y $xy y_n $xyn end [lindex [dict get $onn box] 2]]
}
