// Fill cell: n-well band and rails only, so no logic.
`timescale 1ns/1ps
`default_nettype none

module elr_fill_1 (VPWR, VGND);
    // Not behind USE_POWER_PINS: signoff compiles models with no defines.
    inout wire VPWR, VGND;
endmodule

`default_nettype wire
