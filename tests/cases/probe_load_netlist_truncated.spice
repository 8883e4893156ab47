* Case for tests/test_probe_load.tcl: a file cut off inside its .subckt.
.subckt elr_pfal_buf_1 A A_N PHI OUT OUT_N VPWR VGND
Cw0 A OUT 1.5e-16
