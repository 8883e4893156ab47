// A gate input left unconnected (first/A_N) and one on a net that nothing drives
// (second/A_N on floating); the phase check fails.
module undriven (a, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n, floating;
    elr_pfal_buf_1 first  (.A(a), .A_N(), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    elr_pfal_buf_1 second (.A(p), .A_N(floating), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
endmodule
