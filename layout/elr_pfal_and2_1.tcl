# AND2, OUT = A & B
# A sits on the PHI side of the series pair, as in the schematic. B_N's contact steps
# 0.10 um toward its pin, clear of A_N's contact on the same row (poly.2).
elr::pfal_gate elr_pfal_and2_1 4 {
    nodes   {VGND OUT - PHI}
    gates   {OUT_N B A}
    self    OUT
    inputs  {{B below 0 2} {A above 0 2}}
    out_pin {1 4}
} {
    nodes   {VGND OUT_N PHI OUT_N}
    gates   {OUT A_N B_N}
    self    OUT_N
    inputs  {{A_N below 0 1} {B_N below 0.10 3}}
    out_pin {1 3}
} [elr::grid_x 0] $elr::builddir
