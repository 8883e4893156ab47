// A kit buffer inserted on net p, as a resizer would; the phase check fails.
module kit_buffer (a, a_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n, q;
    elr_pfal_buf_1 first  (.A(a), .A_N(a_n), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    sky130_fd_sc_hd__buf_1 rsz (.A(p), .X(q));
    elr_pfal_buf_1 second (.A(q), .A_N(p_n), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
endmodule
