* Cases for tests/test_netlist.tcl that the reader must refuse with an error.

* XN1 has lost its body node.
.subckt garbled A PHI OUT VPWR VGND
XN1 OUT A VGND sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
.ends

* XN1 has no l.
.subckt no_length A PHI OUT VPWR VGND
XN1 OUT A VGND VGND sky130_fd_pr__special_nfet_01v8 w=360000u
.ends

* XN1's w is not a number.
.subckt bad_width A PHI OUT VPWR VGND
XN1 OUT A VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.3x6 l=150000u
.ends
