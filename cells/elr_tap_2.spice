* Tap cell: ntap to VPWR, ptaps to VGND; taps are wires to LVS, so no devices.

.subckt elr_tap_2 VPWR VGND
.ends
