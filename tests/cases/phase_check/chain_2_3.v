// A PHI2 buffer feeding a PHI3 buffer; the phase check passes: PHI2 is one phase before PHI3.
module chain_2_3 (a, a_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n;
    elr_pfal_buf_1 first  (.A(a), .A_N(a_n), .PHI(PHI2), .OUT(p), .OUT_N(p_n));
    elr_pfal_buf_1 second (.A(p), .A_N(p_n), .PHI(PHI3), .OUT(y), .OUT_N(y_n));
    elr_tap_2 tap ();
endmodule
