* PFAL XOR2, LVT latch option: OUT = A.B_N + A_N.B, OUT_N = A.B + A_N.B_N, powered and clocked by PHI.
* special_nfet_01v8: nfet_01v8 has no model bin below W 0.42 um; the kit's
* standard cells use this device at 0.36 um.
* Tree devices pass charge both ways; their drain is written on the PHI side.
* Inner nodes are named by tree and by the input of the device on the PHI side.
* nfets at W 0.385 um: the least widening of the nfet strips at which the extracted
* gate passes its correctness bench at ss (docs/sizing.md); the latch pfets keep 0.42 um.

.subckt elr_pfal_lvt_xor2_1 A A_N B B_N PHI OUT OUT_N VPWR VGND
* cross-coupled latch: pfets restore the high rail from PHI, nfets clamp the low one;
* pfet_01v8_lvt has no bin at L 0.15 um, so the LVT latch pfets take its least L, 0.35 um
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=350000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=350000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
* F tree (PHI to OUT): A then B_N, in parallel with B then A_N
XF_A PHI A f_a VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
XF_B_N f_a B_N OUT VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
XF_B PHI B f_b VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
XF_A_N f_b A_N OUT VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
* F-bar tree (PHI to OUT_N): A then B, in parallel with B_N then A_N
* (A_N sits next to the output in both trees, where the layout lines its gates up)
XFB_A PHI A fb_a VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
XFB_B fb_a B OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
XFB_B_N PHI B_N fb_b_n VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
XFB_A_N fb_b_n A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=385000u l=150000u
.ends
