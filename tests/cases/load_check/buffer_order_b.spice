* Test input written for tests/test_load_check.tcl: buffer.v's cell with one wire to ground on
* each rail, y's listed first: y over the ground limit (2.5 fF) by 0.3 fF, y_n by 0.8 fF (figures.txt).
.subckt buffer x x_n y y_n PHI1 PHI2 PHI3 PHI4 VPWR VGND
X0 PHI2 x y VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X1 y y_n VGND VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X2 y y_n PHI2 VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 VGND y y_n VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X4 y_n x_n PHI2 VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X5 PHI2 y y_n VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
C0 y VGND 0.5f
C1 y VPWR 0.15f
C2 y_n VGND 0.5f
C3 y_n VPWR 0.15f
C4 y y_n 0.1f
C5 y PHI2 0.1f
C6 y_n PHI2 0.1f
C7 x y 0.02f
C8 x_n y_n 0.02f
C9 x VGND 0.15f
C10 x_n VGND 0.15f
C11 PHI2 VGND 0.4f
Cw0 y VGND 4.0f
Cw1 y_n VGND 4.5f
.ends buffer
