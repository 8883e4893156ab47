# AND2 with LVT latch pfets
# B_N's contact steps 0.10 um toward its pin, clear of A_N's contact on the same row (poly.2).
# The upper P1 strap spans the cell, so it is raised to make room for OUT_N's mcon and met1
# pad.
set elr::latch lvt
elr::pfal_gate elr_pfal_lvt_and2_1 5 {
    nodes   {VGND OUT - PHI}
    gates   {OUT_N B A}
    self    OUT
    inputs  {{B below 0 2} {A above 0 3}}
    out_pin {2 4 stub}
} {
    nodes   {VGND OUT_N PHI OUT_N}
    gates   {OUT A_N B_N}
    self    OUT_N
    inputs  {{A_N below 0 2} {B_N below 0.10 3}}
    out_pin {2 4 stub}
    pfet_strap_y raised_strap_y
} [elr::grid_x 0] $elr::builddir
