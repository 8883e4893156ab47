* PFAL AND2, LVT latch option: OUT = A.B, OUT_N = A_N + B_N, powered and clocked by PHI.
* With (A, A_N) and (B, B_N) each swapped it is NOR on OUT and OR on OUT_N.
* special_nfet_01v8: nfet_01v8 has no model bin below W 0.42 um; the kit's
* standard cells use this device at 0.36 um.
* Tree devices pass charge both ways; their drain is written on the PHI side.

.subckt elr_pfal_lvt_and2_1 A A_N B B_N PHI OUT OUT_N VPWR VGND
* cross-coupled latch: pfets restore the high rail from PHI, nfets clamp the low one;
* pfet_01v8_lvt has no bin at L 0.15 um, so the LVT latch pfets take its least L, 0.35 um
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=350000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8_lvt w=420000u l=350000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
* F tree (PHI to OUT): A then B in series, joined at f_a
XF_A PHI A f_a VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_B f_a B OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
* F-bar tree (PHI to OUT_N): A_N and B_N in parallel
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_B_N PHI B_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends
