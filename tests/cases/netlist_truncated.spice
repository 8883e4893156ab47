* Case for tests/test_netlist.tcl: a file cut off inside its .subckt.
.subckt truncated A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
