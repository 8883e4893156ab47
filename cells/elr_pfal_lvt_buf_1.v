// PFAL buffer: OUT = A, OUT_N = ~A.
// LVT latch option: the same function and timing protocol as elr_pfal_buf_1.
// A latch clocked by its power-clock PHI: F is taken on PHI's rising edge, and
// both rails are low while PHI is low (the real Wait plateau is a Liberty level).
`timescale 1ns/1ps
`default_nettype none

module elr_pfal_lvt_buf_1 (A, A_N, PHI, OUT, OUT_N, VPWR, VGND);
    input  wire A, A_N;
    input  wire PHI;
    output wire OUT, OUT_N;
    // Not behind USE_POWER_PINS: signoff compiles models with no defines and
    // ties the supply ports itself.
    inout  wire VPWR, VGND;

    reg q;

    // A_N is A's complement under the dual-rail protocol, so F reads A alone.
    always @(posedge PHI) q <= A;

    assign OUT   =  q & PHI;
    assign OUT_N = ~q & PHI;
endmodule

`default_nettype wire
