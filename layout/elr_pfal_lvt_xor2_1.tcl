# XOR2 with LVT latch pfets
source [file join [file dirname [info script]] xor2.tcl]
set elr::latch lvt
# A_N's contacts step 0.11 um toward its pin, as in elr_pfal_xor2_1 (poly.2).
# B takes its contact on the row above the strip, on its carried poly, because below it the
# A_N jumper's met2 and the N1 strap would leave its pin no way out. OUT sits on row 4, past
# the N1 strap, and the lower P1 strap is raised to make room for its mcon and met1 pad.
set xor2_lower {
    nodes   {VGND OUT - PHI - OUT}
    gates   {OUT_N B_N A B A_N}
    self    OUT
    strip_width xor2_nfet_width
    inputs  {{B_N below 0 2} {A through} {B above 0 4} {A_N below 0.11 5}}
    out_pin {2 4 stub}
    pfet_strap_y raised_strap_y
}
set xor2_upper {
    nodes   {VGND OUT_N - PHI - OUT_N}
    gates   {OUT B A B_N A_N}
    self    OUT_N
    strip_width xor2_nfet_width
    inputs  {{B through} {A below 0 3} {B_N through} {A_N below 0.11 5}}
    out_pin {2 3 stub}
}
elr::pfal_gate elr_pfal_lvt_xor2_1 7 $xor2_lower $xor2_upper [elr::grid_x 2] $elr::builddir \
    [list xor2_crossings $xor2_lower]
