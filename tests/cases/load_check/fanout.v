// Test input written for tests/test_load_check.tcl: p_and's rails each read by two buffers.
module fanout (a, a_n, b, b_n, m, m_n, n, n_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n, b, b_n;
    output m, m_n, n, n_n;
    input  PHI1, PHI2, PHI3, PHI4;

    wire p, p_n;

    elr_pfal_and2_1 p_and (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    elr_pfal_buf_1  m_buf (.A(p), .A_N(p_n), .PHI(PHI2), .OUT(m), .OUT_N(m_n));
    elr_pfal_buf_1  n_buf (.A(p), .A_N(p_n), .PHI(PHI2), .OUT(n), .OUT_N(n_n));
endmodule
