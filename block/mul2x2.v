// The 2x2 multiplier of the reference paper (section V-A) from Elramp PFAL gates, for the
// routed block (architecture section 8). M = A * B with A = a1 a0 and B = b1 b0, every
// signal a dual-rail pair (x, x_n).
//   PHI1: the four partial products pp_ij = a_i & b_j (elr_pfal_and2_1).
//   PHI2: m0 = pp00 (elr_pfal_buf_1, phase alignment); m1 = pp10 ^ pp01 (elr_pfal_xor2_1);
//         m2 = pp11 & ~pp00, the complement taken from pp00's NAND rail in place of an XOR
//         (reference paper, eq. 6); m3 = pp11 & pp00 (elr_pfal_and2_1).
// Inputs are valid while PHI1 evaluates (driven by gates on PHI4); outputs are valid on PHI2.
// PHI3 and PHI4 drive no gate here; their buses run in every row all the same.
module mul2x2 (a0, a0_n, a1, a1_n, b0, b0_n, b1, b1_n,
               m0, m0_n, m1, m1_n, m2, m2_n, m3, m3_n,
               PHI1, PHI2, PHI3, PHI4);
    input  a0, a0_n, a1, a1_n, b0, b0_n, b1, b1_n;
    output m0, m0_n, m1, m1_n, m2, m2_n, m3, m3_n;
    input  PHI1, PHI2, PHI3, PHI4;

    wire pp00, pp00_n, pp01, pp01_n, pp10, pp10_n, pp11, pp11_n;

    // PHI1: partial products.
    elr_pfal_and2_1 pp00_and (.A(a0), .A_N(a0_n), .B(b0), .B_N(b0_n), .PHI(PHI1), .OUT(pp00), .OUT_N(pp00_n));
    elr_pfal_and2_1 pp01_and (.A(a0), .A_N(a0_n), .B(b1), .B_N(b1_n), .PHI(PHI1), .OUT(pp01), .OUT_N(pp01_n));
    elr_pfal_and2_1 pp10_and (.A(a1), .A_N(a1_n), .B(b0), .B_N(b0_n), .PHI(PHI1), .OUT(pp10), .OUT_N(pp10_n));
    elr_pfal_and2_1 pp11_and (.A(a1), .A_N(a1_n), .B(b1), .B_N(b1_n), .PHI(PHI1), .OUT(pp11), .OUT_N(pp11_n));

    // PHI2: product bits.
    elr_pfal_buf_1  m0_buf   (.A(pp00), .A_N(pp00_n), .PHI(PHI2), .OUT(m0), .OUT_N(m0_n));
    elr_pfal_xor2_1 m1_xor   (.A(pp10), .A_N(pp10_n), .B(pp01), .B_N(pp01_n), .PHI(PHI2), .OUT(m1), .OUT_N(m1_n));
    elr_pfal_and2_1 m2_and   (.A(pp11), .A_N(pp11_n), .B(pp00_n), .B_N(pp00), .PHI(PHI2), .OUT(m2), .OUT_N(m2_n));
    elr_pfal_and2_1 m3_and   (.A(pp11), .A_N(pp11_n), .B(pp00), .B_N(pp00_n), .PHI(PHI2), .OUT(m3), .OUT_N(m3_n));
endmodule
