* Test input written for tests/test_load_check.tcl: two_gates.spice with the substrate resistor that
* signoff extract writes for an untied substrate (as in elr_fill_1), which the load check does not read.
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
C0 p VGND 0.4f
C1 p VPWR 0.2f
C2 p_n VGND 0.5f
C3 p_n VPWR 0.2f
C4 p p_n 0.1f
C5 p PHI1 0.1f
C6 p_n PHI1 0.2f
C7 a p 0.04f
C8 b_n p_n 0.03f
C9 p p_and/f_a 0.003f
C10 a VGND 0.08f
C11 a_n VGND 0.08f
C12 b VGND 0.08f
C13 b_n VGND 0.08f
C14 PHI1 VGND 0.5f
C15 y VGND 0.5f
C16 y VPWR 0.15f
C17 y_n VGND 0.5f
C18 y_n VPWR 0.15f
C19 y y_n 0.1f
C20 y PHI2 0.1f
C21 y_n PHI2 0.1f
C22 p y 0.02f
C23 p_n y_n 0.02f
C24 p VGND 0.15f
C25 p_n VGND 0.15f
C26 PHI2 VGND 0.4f
Cw0 p VGND 2e-15
Cw1 p p_n 0.5f
Cw2 p PHI1 0.0003p
Cw3 p PHI4 4e-16
Cw4 p a_n 0.25f
Cw5 p PHI2 0.2f
Cw6 p PHI3 0.1f
Cw7 p y_n 0.6f
Cw8 y VGND 3.0f
Cw9 y y_n 0.25f
Cw10 y PHI1 0.35f
Cw11 y p_n 0.45f
Cw12 y PHI2 0.15f
Cw13 p_n VGND 1.5f
Cw14 y_n VGND 1.0f
Cw15 y 0 0.05f
Cw16 y a 0.07f
Cw17 y p_and/f_a 0.01f
Cw18 a a_n 0.2f
Rsubstrate untied_substrate 0 1m
.ends two_gates
