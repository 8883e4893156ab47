* Cases for tests/test_netlist.tcl: a PFAL buffer in the schematic's unit form
* (w=360000u under the kit's scale=1.0u), then copies with one fault each.

* The good one; '+' continues the port list and two device lines.
.subckt good A A_N PHI
+ OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8
+ w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ; latch nfet
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u
* a comment between a line and its continuation
+ l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends good

* XF_A at W 0.365 um
.subckt wide A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=365000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

* XF_A at W 0.355 um
.subckt narrow A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=355000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

* XP1 at L 0.16 um
.subckt long A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=160000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

* XP1 at L 0.145 um, one grid step below the template's 0.15 um
.subckt short_l A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=145000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

* XN1 is the plain nfet_01v8, which has no model bin at W 0.36 um
.subckt plain_nfet A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

* seven transistors: a second F device
.subckt extra A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A2 PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

* five transistors: the F-bar device is gone
.subckt short A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

* XF_A is a model the template does not know; XN1 has two fingers
.subckt strange A A_N PHI OUT OUT_N VPWR VGND
XP1 OUT OUT_N PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XP2 OUT_N OUT PHI VPWR sky130_fd_pr__pfet_01v8 w=420000u l=150000u
XN1 OUT OUT_N VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u nf=2
XN2 OUT_N OUT VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
XF_A PHI A OUT VGND my_switch w=360000u l=150000u
XFB_A_N PHI A_N OUT_N VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends
