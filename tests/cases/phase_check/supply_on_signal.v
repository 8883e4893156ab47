// A supply pin (first/VGND) on the signal net a; the phase check fails.
module supply_on_signal (a, a_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n;
    elr_pfal_buf_1 first  (.A(a), .A_N(a_n), .PHI(PHI1), .OUT(p), .OUT_N(p_n), .VGND(a));
    elr_pfal_buf_1 second (.A(p), .A_N(p_n), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
endmodule
