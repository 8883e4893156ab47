// The tie ports hi and lo feed a PHI1 gate and a PHI2 gate; declared as ties the phase check
// passes (tie_port.txt), declared as a PHI4 input it fails at the PHI2 gate.
module tie_port (a, a_n, hi, lo, y, y_n, PHI1, PHI2, PHI3, PHI4);
    input  a, a_n, hi, lo;
    output y, y_n;
    input  PHI1, PHI2, PHI3, PHI4;
    wire p, p_n;
    elr_pfal_and2_1 first  (.A(a), .A_N(a_n), .B(hi), .B_N(lo), .PHI(PHI1), .OUT(p), .OUT_N(p_n));
    elr_pfal_and2_1 second (.A(p), .A_N(p_n), .B(lo), .B_N(hi), .PHI(PHI2), .OUT(y), .OUT_N(y_n));
    elr_tap_2 tap ();
endmodule
