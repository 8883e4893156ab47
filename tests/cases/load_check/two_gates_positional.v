// Test input written for tests/test_load_check.tcl: two_gates.v with y_buf connected by position.
module two_gates (a, a_n, b, b_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n, b, b_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;

    wire p, p_n;

    elr_pfal_and2_1 p_and (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    elr_pfal_buf_1  y_buf (p, p_n, PHI2, y, y_n);
    elr_tap_2       tap_0 ();
endmodule
