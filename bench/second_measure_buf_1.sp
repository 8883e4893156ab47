* second_measure_buf_1: residual_pct, the PHI-to-OUT delay and the Wait plateau of the
* extracted elr_pfal_buf_1, measured by ngspice's own .meas, as a second measure of the correctness bench's judge
* (bench/judge_correct.tcl). Written apart from bench/gen_correct.tcl: the same arrangement
* (architecture 7.1) at one operating point, the ss corner with 5 fF added from each output
* rail to ground, where the residual is far from 0 (about a third of VCLK).
* Run in a folder that holds corner.sp (the ss corner's .lib, .temp and .param vdd lines),
*   e.g. cd build/tests/second_measure && ngspice -b ../../../bench/second_measure_buf_1.sp
* tests/test_second_measure.tcl writes corner.sp, runs this deck and the generated one, and
* compares the two.
.include corner.sp
.include ../build/extracted/elr_pfal_buf_1.spice

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0
* 100 MHz: PHIk ramps up over [2.5k, 2.5k+2.5] ns, holds 2.5 ns, ramps down 2.5 ns.
VPHI1 phi1 0 PULSE(0 {vdd} 2.5n 2.5n 2.5n 2.5n 10n)
VPHI2 phi2 0 PULSE(0 {vdd} 5n 2.5n 2.5n 2.5n 10n)
VPHI3 phi3 0 PULSE(0 {vdd} 7.5n 2.5n 2.5n 2.5n 10n)
VPHI4 phi4 0 PULSE(0 {vdd} 10n 2.5n 2.5n 2.5n 10n)

* A over cycles 0..4: 0 0 1 1 0, switching 1 ns into a cycle (PHI1 in Wait).
VA a 0 PWL(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
VAN a_n 0 PWL(0 {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd})
X1 a a_n phi1 a1 a1_n vpwr vgnd elr_pfal_buf_1
X2 a1 a1_n phi2 a2 a2_n vpwr vgnd elr_pfal_buf_1
XDUT a2 a2_n phi3 out out_n vpwr vgnd elr_pfal_buf_1
XLOAD out out_n phi4 nxt nxt_n vpwr vgnd elr_pfal_buf_1
COUT out 0 5f
COUTN out_n 0 5f

.control
set num_threads=1
tran 10p 60n
* Cycle n's A reaches the DUT's Hold at (n+1)*10 ns; judged over its middle 80 %, 0.25 ns in
* from each end. Rail due low: out in cycles 1 and 4 (A = 0), out_n in cycles 2 and 3.
meas tran low1 max v(out) from=20.25n to=22.25n
meas tran low2 max v(out_n) from=30.25n to=32.25n
meas tran low3 max v(out_n) from=40.25n to=42.25n
meas tran low4 max v(out) from=50.25n to=52.25n
* PHI3 is a linear ramp: it passes vdd/2 at (n+1)*10 - 1.25 ns. Rail due high through vdd/2.
meas tran phi_half find v(phi3) at=18.75n
meas tran up1 when v(out_n)=0.8 rise=1 td=17.5n
meas tran up2 when v(out)=0.8 rise=1 td=27.5n
meas tran up3 when v(out)=0.8 rise=1 td=37.5n
meas tran up4 when v(out_n)=0.8 rise=1 td=47.5n
* Wait after cycle n's Recovery: from (n+1)*10 + 5 to + 7.5 ns, on the rail that was due high.
meas tran wait1 max v(out_n) from=25n to=27.5n
meas tran wait2 max v(out) from=35n to=37.5n
meas tran wait3 max v(out) from=45n to=47.5n
meas tran wait4 max v(out_n) from=55n to=57.5n
let residual_pct = 100 * max(max(low1, low2), max(low3, low4)) / 1.6
let delay_ps = 1e12 * max(max(up1 - 18.75e-9, up2 - 28.75e-9), max(up3 - 38.75e-9, up4 - 48.75e-9))
let plateau_v = max(max(wait1, wait2), max(wait3, wait4))
print phi_half residual_pct delay_ps plateau_v
.endc
.end
