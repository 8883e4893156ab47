* Case for tests/test_netlist.tcl: the good buffer as Magic writes it (w=0.36,
* parasitic Cw lines), model names in upper case as another tool may write them.
.subckt good A A_N PHI OUT OUT_N VPWR VGND
X0 PHI A OUT VGND SKY130_FD_PR__SPECIAL_NFET_01V8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X2 OUT OUT_N PHI VPWR Sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 VGND OUT OUT_N VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X4 OUT_N A_N PHI VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X5 PHI OUT OUT_N VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 A OUT 1.642e-17
Cw1 OUT OUT_N 1.1122e-16
.ends good
