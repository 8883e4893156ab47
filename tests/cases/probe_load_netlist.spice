* Case for tests/test_probe_load.tcl: an extracted buffer's wiring, one node in lower case.
.subckt elr_pfal_buf_1 A A_N PHI OUT OUT_N VPWR VGND
X0 PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
Cw0 A OUT 1.5e-16
Cw1 out OUT_N 2.5e-16
Cw2 OUT_N VGND 0.4f
.ends elr_pfal_buf_1
