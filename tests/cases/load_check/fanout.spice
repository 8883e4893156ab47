* Test input written for tests/test_load_check.tcl: fanout.v flat. Net p's transistor gates are
* p_and's own latch (X4 W 0.36, X6 W 0.42), m_buf's input nfet X8 (W 0.36) and n_buf's X14, drawn
* at the xor2_1's 0.385 um and written in the kit's unit form (w=385000u).
.subckt fanout a a_n b b_n m m_n n n_n PHI1 PHI2 PHI3 PHI4 VPWR VGND
X0 p p_n PHI1 VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 p_n a_n PHI1 VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0504 ps=0.64 w=0.36 l=0.15
X2 PHI1 b_n p_n VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X3 p_and/f_a b p VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0504 ps=0.64 w=0.36 l=0.15
X4 VGND p p_n VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X5 p p_n VGND VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X6 PHI1 p p_n VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X7 PHI1 a p_and/f_a VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X8 PHI2 p m VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X9 m m_n VGND VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X10 m m_n PHI2 VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X11 VGND m m_n VGND sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X12 m_n p_n PHI2 VGND sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X13 PHI2 m m_n VPWR sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X14 PHI2 p n VGND sky130_fd_pr__special_nfet_01v8 ad=95400u pd=1250000u as=50400u ps=640000u w=385000u l=150000u
X15 n n_n VGND VGND sky130_fd_pr__special_nfet_01v8 ad=50400u pd=640000u as=95400u ps=1250000u w=360000u l=150000u
X16 n n_n PHI2 VPWR sky130_fd_pr__pfet_01v8 ad=111300u pd=1370000u as=111300u ps=1370000u w=420000u l=150000u
X17 VGND n n_n VGND sky130_fd_pr__special_nfet_01v8 ad=95400u pd=1250000u as=50400u ps=640000u w=360000u l=150000u
X18 n_n p_n PHI2 VGND sky130_fd_pr__special_nfet_01v8 ad=50400u pd=640000u as=95400u ps=1250000u w=385000u l=150000u
X19 PHI2 n n_n VPWR sky130_fd_pr__pfet_01v8 ad=111300u pd=1370000u as=111300u ps=1370000u w=420000u l=150000u
C0 p VGND 1.0f
C1 p_n VGND 1.0f
C2 m VGND 1.0f
C3 m_n VGND 1.0f
C4 n VGND 1.0f
C5 n_n VGND 1.0f
.ends fanout
