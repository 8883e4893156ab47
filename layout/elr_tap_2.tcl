# elr_tap_2: well and substrate taps for the tapless PFAL cells, 2 sites. An ntap under
# the VPWR rail biases the n-well band; ptaps by both VGND rails tie the substrate.
# No PHI bar, so block-level VPWR and VGND via stacks land only in tap columns.
set name elr_tap_2
elr::begin_cell $name 2
elr::draw_nwell
elr::draw_rails
set h [elr::tech cell_height]
# Implants reach the sides but stay 0.19 um off the top and bottom edges, so that
# flipped rows never meet them at a corner or across the shared VGND rail.
elr::implant_bands {2.39 3.05} [list 0.19 0.85 [expr {$h - 0.85}] [expr {$h - 0.19}]]
set w $elr::cell_w
# Tap diffusion kept 0.135 um in from the sides, half the diffusion spacing, so taps abut taps.
set tap_w [expr {$w - 0.27}]
set xc [expr {$w / 2.0}]
set xs [list [expr {$xc - 0.19}] [expr {$xc + 0.19}]]
# ntap on the VPWR rail.
elr::rect nsubdiff 0.135 [expr {$h/2 - 0.205}] [expr {$w - 0.135}] [expr {$h/2 + 0.205}]
foreach x $xs {
    elr::rect_c nsc $x [expr {$h/2}] 0.17 0.17
    elr::rect_c locali $x [expr {$h/2}] 0.17 0.33
    elr::mcon $x [expr {$h/2}]
}
# ptaps by the VGND rails, tied down to the li1 rail strips.
foreach yedge [list 0.0 $h] sign {1 -1} {
    set y0 [expr {$yedge + $sign * 0.315}]
    set y1 [expr {$yedge + $sign * 0.725}]
    set yc [expr {$yedge + $sign * 0.52}]
    elr::rect psubdiff 0.135 $y0 [expr {$w - 0.135}] $y1
    foreach x $xs {
        elr::rect_c psc $x $yc 0.17 0.17
        elr::rect locali [expr {$x - 0.085}] $yedge [expr {$x + 0.085}] [expr {$yc + $sign * 0.165}]
    }
}
# areaid.standardc: Magic writes it itself only for cells with standard-cell devices.
elr::supply_pins 1 2
elr::finish_cell $name $elr::builddir marker
