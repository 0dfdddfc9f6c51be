# ----------------------------------------------------------------------------
# devices.tcl    diffusion chains, contacts and wires (Magic)
# ----------------------------------------------------------------------------

namespace eval jidra {
    # design rules used for placement, um
    variable rule [dict create \
        licon       0.17 \
        licon_gate  0.05 \
        diff_end    0.04 \
        diff_y      0.06 \
        poly_space  0.21 \
        endcap      0.13 \
        li_ext      0.08 \
        contact_pitch 0.34 \
        length      0.15 \
    ]

    # nmos contacts rise from here, pmos contacts fall from here
    variable n_contact_bottom 0.335
    variable p_contact_top    2.385
}

proc jidra::r {name} {
    variable rule
    return [dict get $rule $name]
}

# ----------------------------------------------------------------------------
# Diffusion chains
# ----------------------------------------------------------------------------

# A chain is one diffusion strip of gates in series: items alternate
# contact nets and gate nets, starting and ending with a contact net.
# A contact net of "-" leaves the shared diffusion uncontacted.  OPTS may
# hold:
#   space   item index -> extra diffusion inserted before that item
#   length  gate number (1, 2, ...) -> gate length, default 0.15
#   anchor  std: contacts keep li clear of the rail by extending it along
#           y; kit: the diffusion runs 0.04 nearer the rail, as in the kit's
#           cells, and signal contacts extend their li along x instead
# Returns a dict of x centres (c0 c1 ... and g1 g2 ...), gate lengths
# (l1 l2 ...), the diffusion box (x1 y1 x2 y2), the contact rows (cy) and
# the nets.
proc jidra::chain {row x0 w items {opts {}}} {
    variable n_contact_bottom
    variable p_contact_top

    set space  [expr {[dict exists $opts space]  ? [dict get $opts space]  : {}}]
    set length [expr {[dict exists $opts length] ? [dict get $opts length] : {}}]
    set anchor [expr {[dict exists $opts anchor] ? [dict get $opts anchor] : "std"}]
    if {$row ni {n p}} {
        error "jidra: chain row must be n or p, got '$row'"
    }
    if {$anchor ni {std kit}} {
        error "jidra: chain anchor must be std or kit, got '$anchor'"
    }
    set count [llength $items]
    if {$count < 3 || $count % 2 == 0} {
        error "jidra: a chain alternates contact and gate nets and ends on a contact: $items"
    }
    if {[lindex $items 0] eq "-" || [lindex $items end] eq "-"} {
        error "jidra: a chain must start and end on a contact: $items"
    }
    set minw [expr {$row eq "n" ? 0.36 : 0.42}]
    if {$w < $minw - 1e-9} {
        error "jidra: $row chain width $w is under $minw um"
    }

    set licon [r licon]
    set gap   [r licon_gate]

    # vertical extent and contact rows
    set cy {}
    if {$row eq "n"} {
        if {$anchor eq "kit"} {
            set bottom 0.315
            set y1     0.235
        } else {
            set bottom $n_contact_bottom
            set y1     [expr {$bottom - [r diff_y]}]
        }
        set y2 [expr {$y1 + $w}]
        set c1 $bottom
        while {$c1 + $licon + [r diff_y] <= $y2 + 1e-9} {
            lappend cy [expr {$c1 + $licon / 2.0}]
            set c1 [expr {$c1 + [r contact_pitch]}]
        }
        if {$y2 > 0.965 + 1e-9} {
            error "jidra: n chain width $w reaches past 0.965 um, too near the nwell"
        }
        set diff ndiff ; set contact ndiffc ; set fet scnmos
    } else {
        if {$anchor eq "kit"} {
            set top 2.425
            set y2  2.485
        } else {
            set top $p_contact_top
            set y2  [expr {$top + [r diff_y]}]
        }
        set y1 [expr {$y2 - $w}]
        set c2 $top
        while {$c2 - $licon - [r diff_y] >= $y1 - 1e-9} {
            lappend cy [expr {$c2 - $licon / 2.0}]
            set c2 [expr {$c2 - [r contact_pitch]}]
        }
        if {$y1 < 1.485 - 1e-9} {
            error "jidra: p chain width $w reaches below 1.485 um, outside the nwell enclosure"
        }
        set diff pdiff ; set contact pdiffc ; set fet scpmoshvt
    }
    if {[llength $cy] == 0} {
        error "jidra: $row chain width $w holds no contact"
    }

    # x positions
    set result [dict create nets $items row $row cy $cy anchor $anchor]
    set x [expr {$x0 + [r diff_end]}]
    set previous ""
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $items $i]
        if {[dict exists $space $i]} {
            set x [expr {$x + [dict get $space $i]}]
        }
        if {$i % 2 == 0} {
            set index [expr {$i / 2}]
            if {$net eq "-"} {
                dict set result c$index ""
                continue
            }
            if {$previous eq "g"} {
                set x [expr {$x + $gap}]
            }
            dict set result c$index [expr {$x + $licon / 2.0}]
            set x [expr {$x + $licon}]
            set previous c
        } else {
            set index [expr {($i + 1) / 2}]
            set l [expr {[dict exists $length $index] ? [dict get $length $index] : [r length]}]
            if {$previous eq "c"} {
                set x [expr {$x + $gap}]
            } else {
                set x [expr {$x + [r poly_space]}]
            }
            dict set result g$index [expr {$x + $l / 2.0}]
            dict set result l$index $l
            set x [expr {$x + $l}]
            set previous g
        }
    }
    set x2 [expr {$x + [r diff_end]}]
    dict set result box [list $x0 $y1 $x2 $y2]

    # paint
    paint $diff $x0 $y1 $x2 $y2
    for {set i 1} {$i < $count} {incr i 2} {
        set index [expr {($i + 1) / 2}]
        set gx [dict get $result g$index]
        set h  [expr {[dict get $result l$index] / 2.0}]
        paint $fet  [expr {$gx - $h}] $y1 [expr {$gx + $h}] $y2
        paint poly [expr {$gx - $h}] [expr {$y1 - [r endcap]}] [expr {$gx + $h}] $y1
        paint poly [expr {$gx - $h}] $y2 [expr {$gx + $h}] [expr {$y2 + [r endcap]}]
    }
    for {set i 0} {$i < $count} {incr i 2} {
        set cx [dict get $result c[expr {$i / 2}]]
        if {$cx eq ""} {
            continue
        }
        foreach yc $cy {
            square $contact $cx $yc $licon $licon
        }
        paint locali {*}[contact_li $result c[expr {$i / 2}]]
    }
    return $result
}

# x centre of contact or gate KEY (c3, g2) of a chain
proc jidra::at {chain key} {
    set x [dict get $chain $key]
    if {$x eq ""} {
        error "jidra: $key of the chain has no contact"
    }
    return $x
}

# li over contact KEY (c0, c1, ...) as x1 y1 x2 y2.  li must overlap a
# contact by 0.08 on two opposite sides: along y as a rule, along x for the
# signal contacts of a kit-anchored chain, whose li keeps 0.04 along y.
proc jidra::contact_li {chain key} {
    set cx   [at $chain $key]
    set cy   [dict get $chain cy]
    set half [expr {[r licon] / 2.0}]
    set net  [lindex [dict get $chain nets] [expr {2 * [string range $key 1 end]}]]
    set lo   [expr {[tcl::mathfunc::min {*}$cy] - $half}]
    set hi   [expr {[tcl::mathfunc::max {*}$cy] + $half}]
    if {[dict get $chain anchor] eq "kit" && $net ni {VGND VPWR}} {
        return [list [expr {$cx - $half - [r li_ext]}] [expr {$lo - 0.04}] \
                     [expr {$cx + $half + [r li_ext]}] [expr {$hi + 0.04}]]
    }
    return [list [expr {$cx - $half}] [expr {$lo - [r li_ext]}] \
                 [expr {$cx + $half}] [expr {$hi + [r li_ext]}]]
}

# li extent of contact KEY along y, as {bottom top}
proc jidra::contact_span {chain key} {
    lassign [contact_li $chain $key] x1 y1 x2 y2
    return [list $y1 $y2]
}

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

# Poly contact at x, y.  The poly pad is longer along y; the li pad is
# longer along LI (x or y), which sets where the li can be joined.
proc jidra::pcon {x y {li y}} {
    square poly     $x $y 0.27 0.33
    square polycont $x $y 0.17 0.17
    if {$li eq "x"} {
        square locali $x $y 0.33 0.17
    } else {
        square locali $x $y 0.17 0.33
    }
}

# li to met1 contact at x, y; the met1 pad is longer along M1
proc jidra::mcon {x y {m1 x}} {
    square locali $x $y 0.17 0.17
    square viali  $x $y 0.17 0.17
    if {$m1 eq "x"} {
        square metal1 $x $y 0.29 0.23
    } else {
        square metal1 $x $y 0.23 0.29
    }
}

# Gate pad: a poly contact at (x + dx, y) on the gate line at x.  The
# gate line is drawn from y0 (its end at the diffusion) to the pad, with a
# jog when the pad is offset.
proc jidra::gate_pad {x y0 y {dx 0} {li y}} {
    set w [r length]
    vwire poly $x $y0 $y $w
    if {$dx != 0} {
        hwire poly $y $x [expr {$x + $dx}] $w
    }
    pcon [expr {$x + $dx}] $y $li
}

# li strip over a contact column at x, from y1 to y2 exactly
proc jidra::strip {x y1 y2} {
    paint locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------

# horizontal wire of width W along y from x1 to x2; like a path, it runs
# half its width past both end points so that wires meeting at a point
# overlap
proc jidra::hwire {layer y x1 x2 w} {
    if {$x1 > $x2} {
        lassign [list $x1 $x2] x2 x1
    }
    set h [expr {$w / 2.0}]
    paint $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

# vertical wire of width W along x from y1 to y2, ends as hwire
proc jidra::vwire {layer x y1 y2 w} {
    if {$y1 > $y2} {
        lassign [list $y1 $y2] y2 y1
    }
    set h [expr {$w / 2.0}]
    paint $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}
