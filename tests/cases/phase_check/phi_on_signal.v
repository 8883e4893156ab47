// The second gate's PHI on the signal net c, not on a phase; the phase check fails.
module phi_on_signal (a, a_n, c, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n, c;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n;
    elr_pfal_buf_1 first  (.A(a), .A_N(a_n), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    elr_pfal_buf_1 second (.A(p), .A_N(p_n), .PHI(c), .OUT(y), .OUT_N(y_n));
endmodule
