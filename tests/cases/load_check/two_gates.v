// Test input written for tests/test_load_check.tcl: the two-gate design of two_gates.spice.
module two_gates (a, a_n, b, b_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n, b, b_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;

    wire p, p_n;

    elr_pfal_and2_1 p_and (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    elr_pfal_buf_1  y_buf (.A(p), .A_N(p_n), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
    elr_tap_2       tap_0 ();
endmodule
