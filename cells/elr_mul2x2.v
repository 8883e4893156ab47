// Elramp 2x2 multiplier slice: M = A * B with A = a1 a0 and B = b1 b0, dual rail.
// The inputs are taken on PHI1's rising edge and the product on PHI2's, so the product
// is valid in PHI2's Hold of the cycle whose PHI1 read the inputs (a latency of two
// phases). Both rails of a product bit are low while PHI2 is low.
`timescale 1ns/1ps
`default_nettype none

module elr_mul2x2 (a0, a0_n, a1, a1_n, b0, b0_n, b1, b1_n, PHI1, PHI2, PHI3, PHI4,
                   m0, m0_n, m1, m1_n, m2, m2_n, m3, m3_n, VPWR, VGND);
    input  wire a0, a0_n, a1, a1_n, b0, b0_n, b1, b1_n;
    input  wire PHI1, PHI2, PHI3, PHI4;
    output wire m0, m0_n, m1, m1_n, m2, m2_n, m3, m3_n;
    inout  wire VPWR, VGND;

    reg [3:0] first;
    reg [3:0] product;

    // Complement rails mirror the true rails under the dual-rail protocol.
    always @(posedge PHI1) first <= {a1, a0} * {b1, b0};
    always @(posedge PHI2) product <= first;

    assign {m3, m2, m1, m0}         =  product & {4{PHI2}};
    assign {m3_n, m2_n, m1_n, m0_n} = ~product & {4{PHI2}};
endmodule

`default_nettype wire
