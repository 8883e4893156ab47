* The slice schematic with a buffer in place of m3's and2 (input of tests/test_slice_netlist.tcl)
* Elramp 2x2 multiplier slice: M = A * B, every signal a dual-rail pair.
* Gates as in block/mul2x2.v: the partial products pp_ij = a_i & b_j on PHI1, the
* product bits on PHI2 (m2 takes pp00's complement from its NAND rail). PHI3 and PHI4
* only pass along the array's buses.
.subckt elr_mul2x2 a0 a0_n a1 a1_n b0 b0_n b1 b1_n PHI1 PHI2 PHI3 PHI4
+ m0 m0_n m1 m1_n m2 m2_n m3 m3_n VPWR VGND

* PHI1: partial products
Xpp00_and a0 a0_n b0 b0_n PHI1 pp00 pp00_n VPWR VGND elr_pfal_and2_1
Xpp01_and a0 a0_n b1 b1_n PHI1 pp01 pp01_n VPWR VGND elr_pfal_and2_1
Xpp10_and a1 a1_n b0 b0_n PHI1 pp10 pp10_n VPWR VGND elr_pfal_and2_1
Xpp11_and a1 a1_n b1 b1_n PHI1 pp11 pp11_n VPWR VGND elr_pfal_and2_1

* PHI2: product bits
Xm0_buf pp00 pp00_n PHI2 m0 m0_n VPWR VGND elr_pfal_buf_1
Xm1_xor pp10 pp10_n pp01 pp01_n PHI2 m1 m1_n VPWR VGND elr_pfal_xor2_1
Xm2_and pp11 pp11_n pp00_n pp00 PHI2 m2 m2_n VPWR VGND elr_pfal_and2_1
Xm3_and pp11 pp11_n pp00 pp00_n PHI2 m3 m3_n VPWR VGND elr_pfal_lvt_buf_1
.ends elr_mul2x2
