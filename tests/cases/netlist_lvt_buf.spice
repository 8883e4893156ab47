* Buffers with the LVT latch option for tests/test_netlist.tcl: a good one, then one fault each.
.subckt lvt_good A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=350000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=350000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends lvt_good

* one latch pfet left standard
.subckt lvt_mixed A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=350000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends lvt_mixed

* LVT latch pfets one grid step either side of L 0.35 um
.subckt lvt_lengths A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=345000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=355000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends lvt_lengths
