# XOR2, OUT = A ^ B
source [file join [file dirname [info script]] xor2.tcl]
# A_N's contacts step 0.11 um toward its pin, clear of B's contact on the same row (poly.2).
set xor2_lower {
    nodes   {VGND OUT - PHI - OUT}
    gates   {OUT_N B_N A B A_N}
    self    OUT
    strip_width xor2_nfet_width
    inputs  {{B_N below 0 2} {A through} {B below 0 3} {A_N below 0.11 5}}
    out_pin {1 3}
}
set xor2_upper {
    nodes   {VGND OUT_N - PHI - OUT_N}
    gates   {OUT B A B_N A_N}
    self    OUT_N
    strip_width xor2_nfet_width
    inputs  {{B through} {A below 0 2} {B_N through} {A_N below 0.11 5}}
    out_pin {1 3}
}
elr::pfal_gate elr_pfal_xor2_1 6 $xor2_lower $xor2_upper [elr::grid_x 2] $elr::builddir \
    [list xor2_crossings $xor2_lower]
