// Test input written for tests/test_load_check.tcl: one elr_pfal_buf_1 on PHI2 fed from PHI1.
module buffer (x, x_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  x, x_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;

    elr_pfal_buf_1 y_buf (.A(x), .A_N(x_n), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
endmodule
