* Test input written for tests/test_load_check.tcl: two_gates.spice cut off after its transistors (no .ends).
.subckt two_gates a a_n b b_n y y_n PHI1 PHI2 PHI3 PHI4 VPWR VGND
X0 p p_n PHI1 VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 p_n a_n PHI1 VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0504 ps=0.64 w=0.36 l=0.15
X2 PHI1 b_n p_n VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X3 p_and/f_a b p VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0504 ps=0.64 w=0.36 l=0.15
X4 VGND p p_n VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X5 p p_n VGND VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X6 PHI1 p p_n VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X7 PHI1 a p_and/f_a VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X8 PHI2 p y VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X9 y y_n VGND VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X10 y y_n PHI2 VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X11 VGND y y_n VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X12 y_n p_n PHI2 VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X13 PHI2 y y_n VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
