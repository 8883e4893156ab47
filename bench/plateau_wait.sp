* plateau_wait: how high each output of the extracted elr_pfal_buf_1, elr_pfal_and2_1 and
* elr_pfal_xor2_1 stands while its PHI is low (Wait), where the Verilog model says 0. The rail
* that was high floats on the |Vth,p| plateau; its highest level is the `levels` highest 0 of
* signoff/elramp.toml (architecture section 6), less the margin stated there.
* Arrangement as architecture 7.1: each gate's inputs through two elr_pfal_buf_1 stages (PHI1,
* PHI2) from ideal dual-rail sources, the gate on PHI3, one elr_pfal_buf_1 on PHI4 as its load;
* trapezoids at f_CLK = 100 MHz, VCLK = VPWR = vdd; inputs in a de Bruijn order.
* Run in a folder that holds corner.sp, e.g.
*   mkdir -p build/plateau/ss && cd build/plateau/ss && ngspice -b ../../../bench/plateau_wait.sp
* corner.sp gives, from a [[corner]] of signoff/elramp.limits.toml:
*   .lib "<kit>/combined/sky130.lib.spice" <process>
*   .temp <temp>
*   .param vdd=<vdd>
.include corner.sp
.include ../build/extracted/elr_pfal_buf_1.spice
.include ../build/extracted/elr_pfal_and2_1.spice
.include ../build/extracted/elr_pfal_xor2_1.spice

.param period=10n
.param quarter={period/4}
* The control loop reads these as vectors.
.csparam period={period}
.csparam vclk={vdd}

VVPWR vpwr 0 {vdd}
VVGND vgnd 0 0

* Power-clocks: Wait, Evaluate (ramp), Hold, Recovery (ramp) of a quarter period each;
* PHIk lags PHI(k-1) by a quarter period; all start in Wait.
VPHI1 phi1 0 PULSE(0 {vdd} {1*quarter} {quarter} {quarter} {quarter} {period})
VPHI2 phi2 0 PULSE(0 {vdd} {2*quarter} {quarter} {quarter} {quarter} {period})
VPHI3 phi3 0 PULSE(0 {vdd} {3*quarter} {quarter} {quarter} {quarter} {period})
VPHI4 phi4 0 PULSE(0 {vdd} {4*quarter} {quarter} {quarter} {quarter} {period})

* Ideal dual-rail inputs, combination (A B) of cycle n, n = 0 (settling) to 16:
*   0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0  (every ordered pair of combinations once)
* switching 1 ns into PHI1's Wait.
VA a 0 PWL(0 0 {4*period+1n} 0 {4*period+1.1n} {vdd} {5*period+1n} {vdd} {5*period+1.1n} 0
+ {6*period+1n} 0 {6*period+1.1n} {vdd} {7*period+1n} {vdd} {7*period+1.1n} 0
+ {9*period+1n} 0 {9*period+1.1n} {vdd} {10*period+1n} {vdd} {10*period+1.1n} 0
+ {11*period+1n} 0 {11*period+1.1n} {vdd} {16*period+1n} {vdd} {16*period+1.1n} 0)
VA_N a_n 0 PWL(0 {vdd} {4*period+1n} {vdd} {4*period+1.1n} 0
+ {5*period+1n} 0 {5*period+1.1n} {vdd} {6*period+1n} {vdd} {6*period+1.1n} 0
+ {7*period+1n} 0 {7*period+1.1n} {vdd} {9*period+1n} {vdd} {9*period+1.1n} 0
+ {10*period+1n} 0 {10*period+1.1n} {vdd} {11*period+1n} {vdd} {11*period+1.1n} 0
+ {16*period+1n} 0 {16*period+1.1n} {vdd})
VB b 0 PWL(0 0 {2*period+1n} 0 {2*period+1.1n} {vdd} {3*period+1n} {vdd} {3*period+1.1n} 0
+ {6*period+1n} 0 {6*period+1.1n} {vdd} {9*period+1n} {vdd} {9*period+1.1n} 0
+ {10*period+1n} 0 {10*period+1.1n} {vdd} {12*period+1n} {vdd} {12*period+1.1n} 0
+ {14*period+1n} 0 {14*period+1.1n} {vdd} {16*period+1n} {vdd} {16*period+1.1n} 0)
VB_N b_n 0 PWL(0 {vdd} {2*period+1n} {vdd} {2*period+1.1n} 0
+ {3*period+1n} 0 {3*period+1.1n} {vdd} {6*period+1n} {vdd} {6*period+1.1n} 0
+ {9*period+1n} 0 {9*period+1.1n} {vdd} {10*period+1n} {vdd} {10*period+1.1n} 0
+ {12*period+1n} 0 {12*period+1.1n} {vdd} {14*period+1n} {vdd} {14*period+1.1n} 0
+ {16*period+1n} 0 {16*period+1.1n} {vdd})

* Each gate has input stages of its own, so that every stage drives fan-out 1 as in 7.1.
* buf_1
XBA1 a a_n phi1 ba1 ba1_n vpwr vgnd elr_pfal_buf_1
XBA2 ba1 ba1_n phi2 ba2 ba2_n vpwr vgnd elr_pfal_buf_1
XBUF ba2 ba2_n phi3 buf buf_n vpwr vgnd elr_pfal_buf_1
XBUFL buf buf_n phi4 bufl bufl_n vpwr vgnd elr_pfal_buf_1
* and2_1
XAA1 a a_n phi1 aa1 aa1_n vpwr vgnd elr_pfal_buf_1
XAA2 aa1 aa1_n phi2 aa2 aa2_n vpwr vgnd elr_pfal_buf_1
XAB1 b b_n phi1 ab1 ab1_n vpwr vgnd elr_pfal_buf_1
XAB2 ab1 ab1_n phi2 ab2 ab2_n vpwr vgnd elr_pfal_buf_1
XAND aa2 aa2_n ab2 ab2_n phi3 and and_n vpwr vgnd elr_pfal_and2_1
XANDL and and_n phi4 andl andl_n vpwr vgnd elr_pfal_buf_1
* xor2_1
XXA1 a a_n phi1 xa1 xa1_n vpwr vgnd elr_pfal_buf_1
XXA2 xa1 xa1_n phi2 xa2 xa2_n vpwr vgnd elr_pfal_buf_1
XXB1 b b_n phi1 xb1 xb1_n vpwr vgnd elr_pfal_buf_1
XXB2 xb1 xb1_n phi2 xb2 xb2_n vpwr vgnd elr_pfal_buf_1
XXOR xa2 xa2_n xb2 xb2_n phi3 xor xor_n vpwr vgnd elr_pfal_xor2_1
XXORL xor xor_n phi4 xorl xorl_n vpwr vgnd elr_pfal_buf_1

.control
set num_threads=1
tran 10p 180n
* F of each gate in cycle n (the Verilog model's truth table for the sequence above).
compose f_buf values 0 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0
compose f_and values 0 0 0 0 0 0 1 0 0 0 0 1 0 0 1 1 0
compose f_xor values 0 0 1 0 1 0 0 1 1 1 1 0 1 1 0 0 0
* PHI3 in cycle n: Hold from (n + 1) T, Wait from (n + 1.5) T to (n + 1.75) T.
foreach gate buf and xor
  let plateau_out = 0
  let plateau_out_n = 0
  let low_out = 0
  let low_out_n = 0
  let n = 1
  while n < 17
    let t_mid = (n + 1) * period + period/8
    let t_from = (n + 1.5) * period
    let t_to = (n + 1.75) * period
    meas tran hold_out find v($gate) at=$&t_mid
    meas tran hold_out_n find v({$gate}_n) at=$&t_mid
    meas tran wait_out max v($gate) from=$&t_from to=$&t_to
    meas tran wait_out_n max v({$gate}_n) from=$&t_from to=$&t_to
    let f = f_{$gate}[n]
    * The rail due high in Hold is the one left on the plateau in Wait.
    if f eq 1
      let plateau_out = max(plateau_out, wait_out)
      let low_out_n = max(low_out_n, wait_out_n)
    else
      let plateau_out_n = max(plateau_out_n, wait_out_n)
      let low_out = max(low_out, wait_out)
    end
    echo "cycle $gate n = $&n f = $&f hold OUT = $&hold_out OUT_N = $&hold_out_n wait_max OUT = $&wait_out OUT_N = $&wait_out_n"
    let n = n + 1
  end
  echo "wait $gate vclk = $&vclk plateau OUT = $&plateau_out OUT_N = $&plateau_out_n low OUT = $&low_out OUT_N = $&low_out_n"
end
.endc
.end
