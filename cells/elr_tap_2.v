// Tap cell: well and substrate ties only, so no logic.
`timescale 1ns/1ps
`default_nettype none

module elr_tap_2 (VPWR, VGND);
    // Not behind USE_POWER_PINS: signoff compiles models with no defines.
    inout wire VPWR, VGND;
endmodule

`default_nettype wire
