// Made-up model for the vector generator's tests: three input pairs.
module elr_pfal_three_1 (A, A_N, B, B_N, C, C_N, PHI, OUT, OUT_N, VPWR, VGND);
    input  wire A, A_N, B, B_N, C, C_N, PHI;
    output wire OUT, OUT_N;
    inout  wire VPWR, VGND;
endmodule
