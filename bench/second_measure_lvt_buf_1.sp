* second_measure_lvt_buf_1: Wait plateau of the extracted elr_pfal_lvt_buf_1 by .meas
* Written apart from bench/gen_correct.tcl, in the arrangement of architecture 7.1 with every
* stage of the LVT family and no added load. corner.sp in the run folder holds the corner's
* .lib, .temp and .param vdd lines (tests/test_second_measure.tcl writes it). By hand:
*   cd build/tests/second_measure/apart_lvt_buf_ss && ngspice -b ../../../../bench/second_measure_lvt_buf_1.sp
.include corner.sp
.include ../build/extracted/elr_pfal_lvt_buf_1.spice

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0

* Power-clocks, 100 MHz
VPHI1 phi1 0 PULSE(0 {vdd} 2.5n 2.5n 2.5n 2.5n 10n)
VPHI2 phi2 0 PULSE(0 {vdd} 5n 2.5n 2.5n 2.5n 10n)
VPHI3 phi3 0 PULSE(0 {vdd} 7.5n 2.5n 2.5n 2.5n 10n)
VPHI4 phi4 0 PULSE(0 {vdd} 10n 2.5n 2.5n 2.5n 10n)

* A over cycles 0 to 4: 0 0 1 1 0, switched in PHI1's Wait
VA a 0 PWL(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
VAN a_n 0 PWL(0 {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd})

* Chain
X1 a a_n phi1 a1 a1_n vpwr vgnd elr_pfal_lvt_buf_1
X2 a1 a1_n phi2 a2 a2_n vpwr vgnd elr_pfal_lvt_buf_1
XDUT a2 a2_n phi3 out out_n vpwr vgnd elr_pfal_lvt_buf_1
XLOAD out out_n phi4 nxt nxt_n vpwr vgnd elr_pfal_lvt_buf_1

.control
set num_threads=1
tran 10p 60n

* Corner check
meas tran vclk find v(vpwr) at=1n

* Right values at mid-Hold
* Cycle n's A holds at the DUT from (n+1)*10 ns; the rail due high is out_n in cycles 1
* and 4, out in cycles 2 and 3.
meas tran hold1 find v(out_n) at=21.25n
meas tran hold2 find v(out) at=31.25n
meas tran hold3 find v(out) at=41.25n
meas tran hold4 find v(out_n) at=51.25n

* Wait plateau
* Wait after cycle n's Recovery, (n+1)*10 + 5 to + 7.5 ns, on the rail that was due high.
meas tran wait1 max v(out_n) from=25n to=27.5n
meas tran wait2 max v(out) from=35n to=37.5n
meas tran wait3 max v(out) from=45n to=47.5n
meas tran wait4 max v(out_n) from=55n to=57.5n
let hold_low_v = min(min(hold1, hold2), min(hold3, hold4))
let plateau_v = max(max(wait1, wait2), max(wait3, wait4))
print vclk hold_low_v plateau_v
.endc
.end
