// The phase net PHI1 on a data pin (second/A_N); the phase check fails.
module phase_on_data (a, a_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n;
    elr_pfal_buf_1 first  (.A(a), .A_N(a_n), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    elr_pfal_buf_1 second (.A(p), .A_N(PHI1), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
endmodule
