# Devices and contacts in the kit's layer names (Magic types of sky130A).
# The standard-cell nfet (scnfet) is locked in the tech file: unlock it before painting,
# or Magic drops the paint. Painted at W 0.36 um it extracts as
# sky130_fd_pr__special_nfet_01v8, the device the schematics name.

tech unlock scnfet
tech unlock scpfet

namespace eval elr {
    # Square contact cut drawn at its cut size (licon, mcon) and the via1 area that
    # Magic shrinks by 0.055 um to one 0.15 um cut.
    variable cut 0.17
    variable via1_area 0.26
    variable via2_area 0.28
}

# A diffusion strip of one transistor type between x1 and x2.
proc elr::diff_strip {type x1 y1 x2 y2} {
    rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
}

# A gate: a poly line across a strip, its channel painted as the standard-cell device.
proc elr::gate {type x strip_y1 strip_y2 poly_y1 poly_y2} {
    set hl [expr {[tech gate_length] / 2.0}]
    rect poly [expr {$x - $hl}] $poly_y1 [expr {$x + $hl}] $poly_y2
    rect [expr {$type eq "n" ? "scnfet" : "scpfet"}] [expr {$x - $hl}] $strip_y1 [expr {$x + $hl}] $strip_y2
}

# A poly line with no device under it.
proc elr::poly_line {x1 y1 x2 y2} {
    rect poly $x1 $y1 $x2 $y2
}

# A diffusion contact with its li1 pad (0.08 um over the cut on two opposite sides).
proc elr::diff_contact {type x y} {
    variable cut
    rect_c [expr {$type eq "n" ? "ndc" : "pdc"}] $x $y $cut $cut
    rect_c locali $x $y $cut [expr {$cut + 0.16}]
}

# A poly contact: poly pad (0.08 um over the cut above and below), cut, and li1 pad
# (0.08 um over the cut left and right, so that the li1 runs along a row).
proc elr::poly_contact {x y} {
    variable cut
    rect_c poly $x $y [expr {$cut + 0.10}] [expr {$cut + 0.16}]
    rect_c pc $x $y $cut $cut
    rect_c locali $x $y [expr {$cut + 0.16}] $cut
}

# li1 to metal1.
proc elr::mcon {x y} {
    variable cut
    rect_c viali $x $y $cut $cut
}

# metal1 to metal2, one cut.
proc elr::via1 {x y} {
    variable via1_area
    rect_c m2contact $x $y $via1_area $via1_area
}

# A substrate or well tap: tap diffusion around one contact, with its li1 pad.
# type n: ntap (nsubdiff) in the n-well; type p: ptap (psubdiff) in the substrate.
proc elr::tap_contact {type x y diff_w diff_h} {
    variable cut
    rect_c [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}] $x $y $diff_w $diff_h
    rect_c [expr {$type eq "n" ? "nsc" : "psc"}] $x $y $cut $cut
    rect_c locali $x $y $cut [expr {$cut + 0.16}]
}
