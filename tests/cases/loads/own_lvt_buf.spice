* Test input written for tests/test_loads.tcl: elr_pfal_lvt_buf_1 with round wiring capacitors,
* 0.12 fF from A to the supplies where own_buf.spice has 0.15 fF.
.subckt elr_pfal_lvt_buf_1 A A_N PHI OUT OUT_N VPWR VGND
X0 PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X2 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X3 VGND OUT OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X4 OUT_N A_N PHI VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X5 PHI OUT OUT_N VPWR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Cw0 A OUT 2e-17
Cw1 A VGND 8e-17
Cw2 A VPWR 4e-17
Cw3 OUT OUT_N 1.1e-16
Cw4 OUT VGND 2e-16
Cw5 OUT_N VGND 4e-16
.ends elr_pfal_lvt_buf_1
