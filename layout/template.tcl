# ----------------------------------------------------------------------------
# template.tcl    jidra row template and paint primitives (Magic)
# ----------------------------------------------------------------------------

namespace eval jidra {
    variable site   0.46
    variable height 2.72
    variable width  0
    variable cell   ""
    variable pins   {}
    variable ports_made 0
    variable extent {}

    # layers the template draws past the row's top or bottom, and how far,
    # um; every other layer keeps within y = 0 to height
    variable reach [dict create \
        metal1 {-0.24  2.96}  \
        locali {-0.085 2.805} \
        viali  {-0.085 2.805} \
        nwell  {0      2.91}  \
        pwell  {-0.085 2.72}  \
    ]
}

# ----------------------------------------------------------------------------
# Units and painting
# ----------------------------------------------------------------------------

# internal units of 5 nm
proc jidra::iu {um} {
    return [expr {int(round($um * 200.0))}]
}

# Each layer's bounding box is kept in extent, for the driver to check
# against the cell outline.
proc jidra::paint {layer x1 y1 x2 y2} {
    variable extent
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "jidra: empty $layer box $x1 $y1 $x2 $y2"
    }
    set box [list $x1 $y1 $x2 $y2]
    if {[dict exists $extent $layer]} {
        lassign [dict get $extent $layer] bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                      [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    dict set extent $layer $box
    magic::box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    magic::paint $layer
}

# a rectangle centred on x, y
proc jidra::square {layer x y wx wy} {
    paint $layer [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] \
                 [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------

# Implants and hvtp are drawn as mask hints so that they run to the cell
# edge as in sky130_fd_sc_hd; Magic would otherwise stop them short of the
# edge and leave a notch at a junction with a kit cell.
proc jidra::template {name sites} {
    variable site
    variable height
    variable width
    variable cell
    variable pins

    if {![string is integer -strict $sites] || $sites < 1} {
        error "jidra: cell width must be a whole number of sites, got '$sites'"
    }
    set cell  $name
    set pins  {}
    variable extent {}
    variable ports_made 0
    set width [expr {$sites * $site}]
    set w     $width

    magic::load $name -silent
    magic::tech unlock scnmos
    magic::tech unlock scpmoshvt
    magic::units internal
    magic::snap internal

    # rails
    paint metal1 0 -0.24 $w 0.24
    paint metal1 0 2.48 $w 2.96
    paint locali 0 -0.085 $w 0.085
    paint locali 0 2.635 $w 2.805
    for {set k 0} {$k < $sites} {incr k} {
        set x [expr {0.23 + $k * $site}]
        square viali $x 0.0 0.17 0.17
        square viali $x 2.72 0.17 0.17
    }

    # wells
    paint nwell -0.19 1.305 [expr {$w + 0.19}] 2.91
    paint pwell 0 -0.085 $w 1.015

    # supply labels
    label_port VGND metal1 0 -0.24 $w 0.24 ground bidirectional
    label_port VPWR metal1 0 2.48 $w 2.96 power bidirectional
    label_port VNB  pwell 0.145 0.30 0.315 0.47 ground bidirectional
    label_port VPB  nwell 0.145 2.25 0.315 2.42 power bidirectional

    # implant and threshold masks
    set x2 [iu $w]
    magic::property MASKHINTS_NSDM "0 [iu -0.19] $x2 [iu 1.015]"
    magic::property MASKHINTS_PSDM "0 [iu 1.355] $x2 [iu 2.91]"
    magic::property MASKHINTS_HVTP "0 [iu 1.25] $x2 [iu 2.72]"

    # abstract
    magic::property FIXED_BBOX "0 0 $x2 [iu $height]"
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"
}

# y band a layer may take, as {bottom top}
proc jidra::band {layer} {
    variable reach
    variable height
    if {[dict exists $reach $layer]} {
        return [dict get $reach $layer]
    }
    return [list 0 $height]
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

proc jidra::label_port {name layer x1 y1 x2 y2 use direction} {
    variable pins
    magic::box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    magic::label $name FreeSans 20 0 0 0 c $layer
    if {![dict exists $pins $name]} {
        magic::port make
        magic::port $name use $use
        magic::port $name class $direction
        dict set pins $name [list $use $direction]
    }
}

# a signal pin on li1, centred on x, y
proc jidra::pin {name x y {direction input}} {
    label_port $name locali [expr {$x - 0.085}] [expr {$y - 0.085}] \
        [expr {$x + 0.085}] [expr {$y + 0.085}] signal $direction
}

# ports in the order given, which is the schematic's
proc jidra::make_ports {order} {
    variable pins
    set missing {}
    foreach name $order {
        if {![dict exists $pins $name]} {
            lappend missing $name
        }
    }
    set extra {}
    dict for {name value} $pins {
        if {$name ni $order} {
            lappend extra $name
        }
    }
    if {[llength $missing] || [llength $extra]} {
        error "jidra: pins drawn and pins declared differ (not drawn: $missing; not declared: $extra)"
    }
    set index 1
    foreach name $order {
        magic::port $name index $index
        incr index
    }
    variable ports_made 1
}
