// A slice model whose input rails are not in pairs (input of tests/test_slice_bench.tcl).
module elr_mul2x2 (a0, a1, a0_n, a1_n, PHI1, PHI2, PHI3, PHI4, m0, m0_n, VPWR, VGND);
endmodule
