// A kit tie cell (sky130_fd_sc_hd__conb_1) feeds a PHI1 gate and a PHI2 gate; with its master
// declared a tie_cell the phase check passes (tie_cell.txt), undeclared it fails.
module tie_cell (a, a_n, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n, hi, lo;
    sky130_fd_sc_hd__conb_1 levels (.HI(hi), .LO(lo));
    elr_pfal_and2_1 first  (.A(a), .A_N(a_n), .B(hi), .B_N(lo), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    elr_pfal_and2_1 second (.A(p), .A_N(p_n), .B(lo), .B_N(hi), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
endmodule
