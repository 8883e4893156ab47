* gate_cap: gate capacitance of the PFAL input transistor, per um of W, as charge over swing
* Run in a folder that holds corner.sp (bench/load_limits.tcl writes one per corner), e.g.
*   cd build/loads/gate_cap/ss && ngspice -b ../../../../bench/gate_cap.sp
* corner.sp gives: .lib "<kit>/combined/sky130.lib.spice" <section>, .temp <temp>, .param vdd=<vdd>
* The gate of a fan-out input swings 0 to VCLK while its gate's PHI, and so its drain and
* source, sit at 0 V (the driver evaluates in the fan-out gate's Wait).
.include corner.sp
.param width=0.36

Vgate gate 0 PWL(0 0 1n 0 2n {vdd} 6n {vdd})
Xinput 0 gate 0 0 sky130_fd_pr__special_nfet_01v8 w={width} l=0.15

.tran 1p 6n
.meas tran charge INTEG i(vgate) from=0 to=6n
.meas tran gate_ff_per_um param='-charge/vdd/width*1e15'
.end
