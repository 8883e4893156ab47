# Buffer with LVT latch pfets
# The longer latch gate pushes the PHI contact 0.2 um out, which 3 sites cannot hold. Centred
# in 4 sites the spine falls between grid columns, so each output pin sits on a stub. The
# lower P1 strap is raised to make room for OUT's mcon and met1 pad.
set elr::latch lvt
elr::pfal_gate elr_pfal_lvt_buf_1 4 {
    nodes   {VGND OUT PHI}
    gates   {OUT_N A}
    self    OUT
    inputs  {{A below 0 2}}
    out_pin {2 4 stub}
    pfet_strap_y raised_strap_y
} {
    nodes   {VGND OUT_N PHI}
    gates   {OUT A_N}
    self    OUT_N
    inputs  {{A_N below 0 2}}
    out_pin {2 4 stub}
} [elr::grid_x 2] $elr::builddir
