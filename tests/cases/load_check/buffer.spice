* Test input written for tests/test_load_check.tcl: buffer.v's elr_pfal_buf_1 (y_buf, PHI2) with
* wiring of round values. Added loads of y with figures.txt's own values, in fF:
*   ground 3.15 - 0.65 - 1.2 (deck fan-out) = 1.30, pair 0.4 - 0.1 = 0.30,
*   phi_own 0.3 - 0.1 = 0.20, phi_before 0.30, stage_before 0.42 - 0.02 = 0.40,
*   phi_next 0.10, phi_opposite 0.05; y_n ground 1.65 - 0.65 - 1.2 = -0.20.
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
Cw0 y VGND 2.5f
Cw1 y y_n 0.3f
Cw2 y PHI2 0.2f
Cw3 y PHI1 0.3f
Cw4 y x_n 0.4f
Cw5 y PHI3 0.1f
Cw6 y PHI4 0.05f
Cw7 y_n VGND 1.0f
Cw8 x x_n 0.2f
Cw9 x VGND 1.0f
Cw10 x_n VGND 1.0f
.ends buffer
