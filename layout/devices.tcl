# Devices and contacts in sky130A Magic types

# The standard-cell devices are locked in the tech file, so unlock them before painting or
# Magic drops the paint. An scnfet at W 0.36 um extracts as sky130_fd_pr__special_nfet_01v8,
# the device the schematics name.
tech unlock scnfet
tech unlock scpfet

namespace eval elr {
    # Square contact cut drawn at its cut size (licon.1, mcon.1) and the via1 area that
    # Magic shrinks by 0.055 um to one 0.15 um cut.
    variable cut 0.17
    variable via1_area 0.26
    variable via2_area 0.28
    # li1 past a licon on two opposite sides (li.5)
    variable li_end 0.08
    # Tap past its licon on two opposite sides (licon.7)
    variable tap_end 0.12
    # Metal past Magic's via1 area on two opposite sides (via.5a - via.4a, met2.5 - met2.4)
    variable via1_end 0.03
    # Poly past the diffusion at both ends of a gate (poly.8), and poly spacing (poly.2)
    variable poly_endcap 0.13
    variable poly_space 0.21
}

# Diffusion strip of one type
proc elr::diff_strip {type x1 y1 x2 y2} {
    rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
}

# Gate: poly across a strip, its channel the standard-cell device
proc elr::gate {type x strip_y1 strip_y2 poly_y1 poly_y2} {
    set hl [expr {[tech gate_length] / 2.0}]
    rect poly [expr {$x - $hl}] $poly_y1 [expr {$x + $hl}] $poly_y2
    rect [expr {$type eq "n" ? "scnfet" : "scpfet"}] [expr {$x - $hl}] $strip_y1 [expr {$x + $hl}] $strip_y2
}

# Poly with no device under it
proc elr::poly_line {x1 y1 x2 y2} {
    rect poly $x1 $y1 $x2 $y2
}

# Diffusion contact and li1 pad
proc elr::diff_contact {type x y} {
    variable cut
    variable li_end
    rect_c [expr {$type eq "n" ? "ndc" : "pdc"}] $x $y $cut $cut
    rect_c locali $x $y $cut [expr {$cut + 2 * $li_end}]
}

# Poly contact with poly and li1 pads
# The poly pad passes the cut by 0.08 um above and below, the li1 pad by 0.08 um left and
# right, so that the li1 runs along a row.
proc elr::poly_contact {x y} {
    variable cut
    rect_c poly $x $y [expr {$cut + 0.10}] [expr {$cut + 0.16}]
    rect_c pc $x $y $cut $cut
    rect_c locali $x $y [expr {$cut + 0.16}] $cut
}

# li1 to metal1
proc elr::mcon {x y} {
    variable cut
    rect_c viali $x $y $cut $cut
}

# metal1 to metal2, one cut
proc elr::via1 {x y} {
    variable via1_area
    rect_c m2contact $x $y $via1_area $via1_area
}

# Tap contact and li1 pad (n: ntap in the n-well, p: ptap in the substrate)
# The cell draws the tap diffusion, which may hold several.
proc elr::tap_cut {type x y} {
    variable cut
    variable li_end
    rect_c [expr {$type eq "n" ? "nsc" : "psc"}] $x $y $cut $cut
    rect_c locali $x $y $cut [expr {$cut + 2 * $li_end}]
}
