* Fill cell: n-well band and rails only, so no devices.

.subckt elr_fill_1 VPWR VGND
.ends
