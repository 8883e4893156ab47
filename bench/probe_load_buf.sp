* probe_load_buf: does elr_pfal_buf_1 (extracted) still hold the right value when its outputs
* carry a load CL beyond fan-out 1? Four-phase chain at f_CLK = 100 MHz; stage 3 is judged.
* Run in a folder that holds corner.sp (bench/probe_load.tcl writes one per corner), e.g.
*   cd build/probe_load/ss && ngspice -b ../../../bench/probe_load_buf.sp
* corner.sp gives: .lib "<kit>/combined/sky130.lib.spice" <section>, .temp <temp>, .param vdd=<vdd>
.include corner.sp
.include ../build/extracted/elr_pfal_buf_1.spice

* CL: added capacitance from each of stage 3's rails to VGND; the .control loop sweeps it.
.param CL=0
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

* Ideal dual-rail input, one bit per cycle: 0 (settling) 0 1 1 0 0 1 0, so the judged cycles
* hold every ordered pair 0->0, 0->1, 1->1, 1->0. It switches 1 ns into PHI1's Wait (PHI1 low).
VA a 0 PWL(0 0 {2*period+1n} 0 {2*period+1.1n} {vdd} {4*period+1n} {vdd} {4*period+1.1n} 0
+ {6*period+1n} 0 {6*period+1.1n} {vdd} {7*period+1n} {vdd} {7*period+1.1n} 0)
VA_N a_n 0 PWL(0 {vdd} {2*period+1n} {vdd} {2*period+1.1n} 0 {4*period+1n} 0 {4*period+1.1n} {vdd}
+ {6*period+1n} {vdd} {6*period+1.1n} 0 {7*period+1n} 0 {7*period+1.1n} {vdd})

* Chain: stage 1 on PHI1, stage 2 on PHI2, stage 3 (under test) on PHI3, stage 4 (its load) on PHI4.
X1 a a_n phi1 s1 s1_n vpwr vgnd elr_pfal_buf_1
X2 s1 s1_n phi2 s2 s2_n vpwr vgnd elr_pfal_buf_1
X3 s2 s2_n phi3 s3 s3_n vpwr vgnd elr_pfal_buf_1
X4 s3 s3_n phi4 s4 s4_n vpwr vgnd elr_pfal_buf_1
CLOUT s3 vgnd {CL}
CLOUT_N s3_n vgnd {CL}

.control
set num_threads=1
* fF; each point is one transient of the whole input sequence.
foreach cl_ff 0 2 3 4 5 7 10 15 20 25 30 40 50 100
  alterparam CL = {$cl_ff*1e-15}
  reset
  tran 10p 85n
  * Stage 3 holds cycle n's input bit in [n*period + period, n*period + 1.25*period].
  compose bits values 0 0 1 1 0 0 1 0
  let wrong = 0
  let residual_pct = 0
  let n = 1
  while n < 8
    let hold_start = (n + 1) * period
    let t_mid = hold_start + period/8
    let t_from = hold_start + 0.1*period/4
    let t_to = hold_start + 0.9*period/4
    meas tran out_mid find v(s3) at=$&t_mid
    meas tran out_n_mid find v(s3_n) at=$&t_mid
    let bit = bits[n]
    if bit eq 1
      let high_mid = out_mid
      let low_mid = out_n_mid
      meas tran low_max max v(s3_n) from=$&t_from to=$&t_to
    else
      let high_mid = out_n_mid
      let low_mid = out_mid
      meas tran low_max max v(s3) from=$&t_from to=$&t_to
    end
    let cycle_wrong = (high_mid lt vclk/2) or (low_mid gt vclk/2)
    let wrong = wrong + cycle_wrong
    let cycle_pct = 100 * low_max / vclk
    if cycle_pct gt residual_pct
      let residual_pct = cycle_pct
    end
    echo "cycle CL_fF = $cl_ff n = $&n bit = $&bit high_mid = $&high_mid low_mid = $&low_mid low_max_pct = $&cycle_pct wrong = $&cycle_wrong"
    let n = n + 1
  end
  echo "point CL_fF = $cl_ff vclk = $&vclk wrong = $&wrong residual_pct = $&residual_pct"
end
.endc
.end
