// Made-up broken model for the generator's tests: its latch is never written, so its
// outputs are x while PHI is high.
`timescale 1ns/1ps
module elr_pfal_and2_1 (A, A_N, B, B_N, PHI, OUT, OUT_N, VPWR, VGND);
    input  wire A, A_N, B, B_N;
    input  wire PHI;
    output wire OUT, OUT_N;
    inout  wire VPWR, VGND;
    reg q;
    assign OUT   =  q & PHI;
    assign OUT_N = ~q & PHI;
endmodule
