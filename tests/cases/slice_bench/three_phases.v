// A slice model with three power-clocks (input of tests/test_slice_bench.tcl).
module elr_mul2x2 (a0, a0_n, PHI1, PHI2, PHI3, m0, m0_n, VPWR, VGND);
endmodule
