# elr_tap_2: well and substrate taps for the tapless PFAL cells, 2 sites
# No PHI bar, so that block-level VPWR and VGND via stacks land only in tap columns.
set name elr_tap_2
elr::begin_cell $name 2 "CORE WELLTAP"
elr::draw_nwell
elr::draw_rails
set h [elr::tech cell_height]
set w $elr::cell_w
set cut $elr::cut
# Each tap strip is one contact high, with the tap past the cut above and below (licon.7).
set tap_h [expr {$cut + 2 * $elr::tap_end}]
# Implants reach the sides, 0.125 um past each tap (nsd.5b, psd.5b), and stay half the
# 0.38 um implant spacing (nsd.2, psd.2) off the top and bottom edges, so that flipped
# rows never meet them at a corner or across the shared VGND rail.
set implant_enc 0.125
set implant_gap [expr {0.38 / 2}]
# ntap centred on the VPWR rail; ptaps just inside the implant gap by each VGND rail.
set ntap_y1 [expr {($h - $tap_h) / 2}]
set ptap_y1 [expr {$implant_gap + $implant_enc}]
set ptap_y2 [expr {$ptap_y1 + $tap_h}]
elr::implant_bands \
    [list [expr {$ntap_y1 - $implant_enc}] [expr {$h - $ntap_y1 + $implant_enc}]] \
    [list $implant_gap [expr {$ptap_y2 + $implant_enc}] [expr {$h - $ptap_y2 - $implant_enc}] [expr {$h - $implant_gap}]]
# Tap diffusion kept half the 0.27 um diffusion spacing (diff/tap.3) in from the sides,
# so taps abut taps.
set side_gap [expr {0.27 / 2}]
# Two contacts per tap, 0.38 um apart about the cell centre.
set xc [expr {$w / 2.0}]
set xs [list [expr {$xc - 0.19}] [expr {$xc + 0.19}]]
# ntap on the VPWR rail.
elr::rect nsubdiff $side_gap $ntap_y1 [expr {$w - $side_gap}] [expr {$h - $ntap_y1}]
foreach x $xs {
    elr::tap_cut n $x [expr {$h/2}]
    elr::mcon $x [expr {$h/2}]
}
# ptaps by the VGND rails, tied down to the li1 rail strips.
foreach yedge [list 0.0 $h] sign {1 -1} {
    set y1 [expr {$yedge + $sign * $ptap_y1}]
    set y2 [expr {$yedge + $sign * $ptap_y2}]
    set yc [expr {($y1 + $y2) / 2}]
    elr::rect psubdiff $side_gap $y1 [expr {$w - $side_gap}] $y2
    foreach x $xs {
        elr::tap_cut p $x $yc
        elr::rect locali [expr {$x - $cut/2}] $yedge [expr {$x + $cut/2}] $yc
    }
}
# areaid.standardc: Magic writes it itself only for cells with standard-cell devices.
elr::supply_pins 1 2
elr::finish_cell $name $elr::builddir marker
