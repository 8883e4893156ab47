// A block of a tap and the phase ports only: no gate to judge, so the phase check fails.
module no_gate (PHI1, PHI2, PHI3, PHI4);
    input  PHI1, PHI2, PHI3, PHI4;
    elr_tap_2 tap ();
endmodule
