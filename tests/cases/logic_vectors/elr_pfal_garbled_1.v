// Made-up model for the vector generator's tests: its port list never closes.
module elr_pfal_garbled_1 (A, A_N, PHI, OUT, OUT_N, VPWR, VGND;
    input  wire A, A_N, PHI;
    output wire OUT, OUT_N;
    inout  wire VPWR, VGND;
endmodule
