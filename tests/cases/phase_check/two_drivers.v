// Two drivers on each of the nets n and m, each a PHI1 gate (the right phase for sink) and a
// PHI3 gate: on n the right one comes first in the file and by name, on m last in both; the
// phase check fails both. The drivers' inputs are tie ports, accepted at any phase.
module two_drivers (hi, lo, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  hi, lo;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire n, m, u1, u2, u3, u4;
    elr_pfal_buf_1 n_a_right (.A(hi), .A_N(lo), .PHI(PHI1), .OUT(n), .OUT_N(u1));
    elr_pfal_buf_1 n_b_wrong (.A(hi), .A_N(lo), .PHI(PHI3), .OUT(n), .OUT_N(u2));
    elr_pfal_buf_1 m_a_wrong (.A(hi), .A_N(lo), .PHI(PHI3), .OUT(m), .OUT_N(u3));
    elr_pfal_buf_1 m_b_right (.A(hi), .A_N(lo), .PHI(PHI1), .OUT(m), .OUT_N(u4));
    elr_pfal_buf_1 sink     (.A(n), .A_N(m), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
endmodule
