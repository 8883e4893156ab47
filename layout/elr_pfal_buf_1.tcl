# Buffer, OUT = A
elr::pfal_gate elr_pfal_buf_1 3 {
    nodes   {VGND OUT PHI}
    gates   {OUT_N A}
    self    OUT
    inputs  {{A below 0 2}}
    out_pin {1 3}
} {
    nodes   {VGND OUT_N PHI}
    gates   {OUT A_N}
    self    OUT_N
    inputs  {{A_N below 0 2}}
    out_pin {1 4}
} [elr::grid_x 2] $elr::builddir
