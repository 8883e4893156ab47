* Case for tests/test_probe_load.tcl: a Cw value that is no SPICE number.
.subckt elr_pfal_buf_1 A A_N PHI OUT OUT_N VPWR VGND
Cw0 A OUT 1.5e-16
Cw1 OUT OUT_N 2.5x-16
.ends elr_pfal_buf_1
