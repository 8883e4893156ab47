// A PHI3 buffer feeding a PHI4 buffer; the phase check passes: PHI3 is one phase before PHI4.
module chain_3_4 (a, a_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n;
    elr_pfal_buf_1 first  (.A(a), .A_N(a_n), .PHI(PHI3), .OUT(p), .OUT_N(p_n));
    elr_pfal_buf_1 second (.A(p), .A_N(p_n), .PHI(PHI4), .OUT(y), .OUT_N(y_n));
    elr_tap_2 tap ();
endmodule
