// Made-up model for the vector generator's tests: B has no B_N rail beside it.
module elr_pfal_single_rail_1 (A, A_N, B, PHI, OUT, OUT_N, VPWR, VGND);
    input  wire A, A_N, B, PHI;
    output wire OUT, OUT_N;
    inout  wire VPWR, VGND;
endmodule
