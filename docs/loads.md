# Load limits

A PFAL gate that computes at fan-out 1 can still latch the wrong value, or leave too much
of the old value on its low rail, once wiring is added to its outputs. The reason is the
plateau race of architecture section 2. In Wait the rail that was high floats on the
|Vth,p| plateau while the other is held at VGND by its latch nfet. When the output flips,
the next Evaluate has to lift the new high rail through an input nfet, one threshold below
its gate, past a rail that still sits on that plateau, and the latch pfets only take over
once PHI is well above the plateau. Anything that lifts the floating rail or slows the
rising one pushes the moment the latch resolves into Hold, or lets it resolve to the old
value.

What lifts or slows a rail depends on where the capacitance goes, so each output has a
limit in four classes:

| class | load | what it does |
|---|---|---|
| (a) ground | to ground, on both rails alike (`ground_both`) and on each rail alone (`ground`) | slows the rising rail |
| (b) pair | between the two rails of the output pair | couples the rising rail into the floating one |
| (c) power-clock | from a rail to PHI of the gate's own phase (`phi_own`), the next (`phi_next`), the opposite (`phi_opposite`) or the phase before (`phi_before`) | the phase before rises in the gate's Wait and lifts the floating rail |
| (d) stage before | from a rail to a signal of the stage before (`stage_before`) | that signal rises in the gate's Wait and falls in its Hold |

Every limit is the capacitance added beyond fan-out 1, stated with its corner and its
power-clock frequency. Liberty's max_capacitance of an output is the lesser of class (a)
on that rail alone and on both rails, at 100 MHz, plus what the fan-out buffer of the deck
adds (its input transistor's gate and its own wiring from A to the supplies).

## How the limits are found

The sweep drives the gate as a design does. Its inputs pass through three buffer stages on
PHI4, PHI1 and PHI2, so that the buffer on PHI2 that drives the gate has PFAL inputs with a
Wait plateau; PHI4 starts a cycle early, so that the first stage reads cycle 0. The gate is
on PHI3 and each output pair is loaded by a buffer on PHI4, all extracted (the buffers are
elr_pfal_buf_1 for a standard gate and elr_pfal_lvt_buf_1 for an LVT one). The judge is
bench/judge_correct.tcl (wrong = 0 and residual_pct at most 5 % of VCLK).
bench/gen_correct.tcl (`drive chain`) adds the load of one class as a deck parameter. For
class (d) the deck has an aggressor, buffers on PHI4, PHI1 and PHI2 driven with a constant 1
and loaded by a PHI3 buffer, so that its true rail rises in every Wait of the gate and falls
in every Hold.

With the first stage fed by ideal DC levels, as in the section 7.1 deck, the driving buffer
resolves earlier than any driver in a design, and the standard gates' limits come out
higher than they hold in a chain. At 100 MHz, the least over both rails as in the datasheet,
in fF (DC-fed: `make -j6 loads` at commit a1eed16, 2026-12-20; chain: the tables below):

| gate | corner | ground | pair | power-clock | stage before |
|---|---|---|---|---|---|
| buf_1 | tt | 26.9 -> 24.7 | 4 -> 2.6 | 6.73 -> 6.73 | 7.34 -> 7.34 |
| buf_1 | ss | 3.36 -> 3.08 | 0.595 -> 0.5 | 0.459 -> 0.354 | 0.459 -> 0.354 |
| and2_1 | tt | 19 -> 16 | 2.6 -> 1.3 | 2 -> 2 | 1.68 -> 1.54 |
| and2_1 | ss | 1.54 -> 1.09 | 0.297 -> 0.162 | 0.177 -> < 0.125 | 0.193 -> < 0.125 |
| xor2_1 | tt | 16 -> 14.6 | 1.19 -> 0.707 | 1.3 -> 0.421 | 1.68 -> 1.19 |
| xor2_1 | ss | fails at 0 | fails at 0 | fails at 0 | fails at 0 |

The LVT gates' limits were not swept again (below).

The input order is the de Bruijn order of section 7.1 followed by the flips, the ordered
pairs of input combinations whose outputs differ, walked as one circuit from combination 0
(and2: 0 3 1 3 2 3 0). The flips put two output changes back to back, which the de Bruijn
order alone does not always do, and only cycles where the output changes fail.

For each gate, corner (tt, ss), frequency (25, 50, 100 MHz) and class on each rail,
bench/load_sweep.tcl keeps one ngspice session open in pipe mode, so that the models load
once, and probes the load: 0 fF, then 2 fF doubling up to 64 fF or halving down to
0.125 fF, then the geometric mean of the last passing and first failing probe until the
failing one lies within 10 % above the passing one. The limit is the largest passing probe.
A limit shown as "≥ 64" never failed, "fails at 0" failed with no added load, and "< 0.125"
passed at 0 fF but failed at every probe down to 0.125 fF. The transient's step is 1/1000
of a period at every frequency (10 ps at 100 MHz).

The search assumes that a gate which fails at one load fails at every larger one. A failure
window below the probes would not be seen (tests/test_loads.tcl, search-window-below, a
listed miss); the short deck below signs off the stated point only.

## Signing off the stated limits

Each gate has a short load deck, build/bench/load_CELL.spice, written by `make`: the
sweep's arrangement, with its third input buffer, over the flips alone, with one copy of the whole chain for every
class on every rail (14 copies), each load a parameter. signoff/load_limits.toml holds, per
gate and corner, one run with every copy at its stated 100 MHz limit, and a row on `wrong`
and one on `residual_pct` for that run, so that a load at which the gate holds its value
but leaves too much of the old one (buf_1 at ss with 5 fF: wrong 0, residual 37 %, design
review M4) is not signed off. The copies do not share a node except the ideal sources, so each copy sees its
own class alone.

## The load check

bench/load_check.tcl reads the flat extracted netlist of a slice or block, its structural
Verilog, a declarations file (the phase nets in order, corner, frequency, and the inputs
driven from outside) and tech/load_limits.txt. A rail is a net on a gate's OUT or OUT_N pin
or a declared input. Every capacitor on a rail is sorted by the node at its other end:
ground (a supply), pair (the complementary rail), phi_own, phi_next, phi_opposite and
phi_before (the PHI net of the driver's phase k, k+1, k+2 or k-1), stage_before (a rail
driven from phase k-1) and other (anything else).

Because the limits are stated beyond fan-out 1, the added load of a class is its total less
the driving cell's own capacitance in that class (the `own` lines of tech/load_limits.txt,
from the extracted cell). For class ground we also add the gate capacitance of every
transistor whose gate is on the rail, except the driver's own latch devices, at the
measured gate_ff_per_um, and take off what the deck's fan-out buffer already adds. The
ground limit is the lesser of the rail's own and the both-rails figure. The report lists
every net and class, worst first, and the check exits 1 when a net is over.

The check errs high in four places: a `≥ 64` figure is only a lower bound, a `fails at 0`
figure is judged as 0 fF, a declared input is charged with no own capacitance, and a fan-out
cell's coupling to its own phase counts as phi_next although the deck's buffer has it too.
It errs low in two: classes are judged one at a time, and the readers of a design output
that lie outside the netlist are not seen (the deck's fan-out is taken off all the same).
`other` rows are printed with their totals and marked as not judged. The check tells where
to look; the correctness bench on the extracted layout decides.

## How a load makes the gate fail

Read from the waveforms of elr_pfal_buf_1 at ss, 100 MHz, with one failing load per class
against the same deck at 0 fF (runs by hand on 2026-12-20 on an 8-core machine, on the
extracted cells of commit a1eed16: `tclsh bench/gen_correct.tcl DIR elr_pfal_buf_1 --corner
ss --load CLASS:RAIL:FF`, `ngspice -b`, the rails read from the written waveform at the
phase boundaries of the judged cycle). The floating rail is the one that was high in the
cycle before; the latch resolves when the rails part by more than VCLK/2, counted from the
start of Evaluate, which lasts 2.5 ns. At 0 fF it resolves at 2.21 ns, with PHI at 1.41 V.

| class, load | cycle | verdict | floating rail at Evaluate start (V) | rising rail at Hold start (V) | latch resolves |
|---|---|---|---|---|---|
| none (0 fF) | 2 (0 -> 1) | right, residual 0 % | 0.458 | 1.575 | 2.21 ns |
| ground_both, 4 fF | 2 (0 -> 1) | residual 18.1 % | 0.626 | 0.883 | 2.74 ns, in Hold, right way |
| ground on OUT, 8 fF | 2 (0 -> 1) | residual 23.0 % | 0.462 | 0.837 | 2.79 ns, in Hold, right way |
| pair, 0.75 fF | 2 (0 -> 1) | wrong | 0.515 | 0.783 | 2.83 ns, in Hold, wrong way |
| phi_before on OUT, 0.6 fF | 4 (1 -> 0) | wrong | 0.703 (0.455 at 0 fF) | 0.656 | 2.62 ns, in Hold, wrong way |
| stage_before on OUT, 0.6 fF | 4 (1 -> 0) | wrong | 0.701 (0.455 at 0 fF) | 0.630 | 2.60 ns, in Hold, wrong way |

Every class fails the same way: the latch resolves 0.4 to 0.6 ns late, in Hold, and
either leaves the old value on the low rail or keeps it.

- Ground slows the rising rail (0.88 V at Hold start in place of 1.58 V), and a loaded
  floating rail also leaves Recovery higher and decays less in Wait. A load on one rail
  alone harms only in the cycles where that rail is the rising one: with OUT as the
  floating rail the same 8 fF passes at 2.3 %.
- Pair coupling barely touches the floating rail in Wait (+0.06 V at Evaluate start). The
  harm is in Evaluate, where the rising rail drags the floating one up with it (0.84 V at
  Hold start against 0 V), and the latch keeps the old value.
- The phase before (PHI2) and a signal of the stage before both rise in the gate's Wait.
  Through 0.6 fF they hold the floating rail at 0.70 V into Evaluate, where 0 fF lets it
  decay to 0.46 V, and it climbs on to 0.95 V by Hold. On the rising rail the same
  capacitance costs little, because the aggressor is flat in Evaluate (the latch resolves
  50 to 70 ps later).

## elr_pfal_xor2_1 at ss, 100 MHz: a two-cycle history

With no load at all, elr_pfal_xor2_1 fails at ss and 100 MHz in the order of flips: in the
cycle 3 -> 1 that follows 2 -> 3 its low rail peaks at 0.304 V in Hold (19.0 % of VCLK),
and in 2 -> 0 after 3 -> 2 at 11.2 %. The section 7.1 deck passes (2.56 %), because its de
Bruijn order reaches 3 -> 1 only after 0 -> 3. Every ordered pair of combinations is there,
but not every pair of consecutive changes.

The cause is charge left on an inner node of the F-bar tree. The A_N.B_N stack is X5 (gate
B_N, on the PHI side), node fb_b_n, then X7 (gate A_N, on the OUT_N side). After 2 -> 3
only B_N falls, while X7's gate sits on its 0.50 V plateau, and fb_b_n keeps +0.212 V of
the charge it took from PHI two cycles before; after 0 -> 3 both gates fall around it and
it ends at -0.209 V. In the 3 -> 1 cycle A_N rises in the gate's Wait, X7 shares that
charge with the floating OUT_N, which enters Evaluate at 0.625 V (0.597 V after the de
Bruijn history) and stands at 0.753 V at Hold start (0.504 V). The latch resolves at
2.74 ns (2.55 ns). Forcing fb_b_n to the other history's level in the cycle before swaps
the results: the flips deck then passes (0.0 %) and the de Bruijn deck fails (32.2 %).
This is the reference paper's XOR charge redistribution (section IV C) deciding a race.

At tt the same order passes (0.008 %), and at ss it passes at 50 MHz (0.007 %) and 25 MHz
(0.004 %). So xor2_1 has no load limit at ss and 100 MHz: its ss rows in
signoff/load_limits.toml fail at 0 fF and stand in signoff/pending. The load sweep, whose
order ends in the flips, finds the same. These runs were by hand as in the section above
(2026-12-20, an 8-core machine, the extracted cells of commit a1eed16), on copies of the
extracted subcircuit with fb_b_n brought out as a port, and are not committed.

elr_pfal_lvt_xor2_1, the same trees with LVT latch pfets, passes the same order at ss and
100 MHz (0.007 % at 0 fF) and holds 4.76 fF to ground on both rails there (the sweep of
`make -j6 loads` at commit edf04bb, 2026-12-20, on an 8-core machine). Its latch resolves
early enough that the charge on fb_b_n no longer decides the race.

## The LVT latch option

The LVT gates were swept with the section 7.1 arrangement of their own buffers (drivers, load
and aggressor), fed by DC levels, at commit edf04bb; `make loads` now sweeps with the third
input buffer, and the LVT limits were kept as they stood (`--keep`). Their load rows run the
load deck with the third buffer. Their Wait plateau is about 0.24 V lower (0.434 against 0.671 V for
buf_1 at ss, docs/datasheet.md), so a floating rail starts Evaluate further from the rising
one, and the latch pfets conduct from a lower PHI. The gain is largest where the old value
was lost: against a signal of the stage before, lvt_buf_1 at ss and 100 MHz holds 3.67 fF
where buf_1 holds 0.354 fF in the chain, and lvt_and2_1 2.18 fF where and2_1 holds under
0.125 fF. docs/datasheet.md sets both families'
100 MHz limits side by side, with the few classes where the LVT cell holds less.

After this sweep the LVT cells' PHI straps were raised 0.06 um and lvt_xor2_1's OUT and B
pins moved, so that a slice can reach every output (docs/sizing.md). On the load deck with the
third input buffer (`signoff sim signoff/elramp.toml load_*` at commit b828574, 2026-12-21, an
8-core machine) every LVT load row passes except two residuals at ss with every class at its
stated load: lvt_and2_1 5.912 % and lvt_xor2_1 5.774 % of VCLK (limit 5 %, wrong 0 in both).
Their ss limits wait for a sweep of the LVT gates with the third buffer (signoff/pending). The
standard gates' rows pass at tt and ss, except xor2_1 at ss (28 wrong with no load).

## Second measures

| figure | this project's measure | second measure | agreement |
|---|---|---|---|
| buf_1, ss, 100 MHz, both rails to ground (the DC-fed deck of commit a1eed16) | the sweep: 3.36 fF passes (residual 4.295 %), 3.67 fF fails (10.268 %) | the earlier load probe's deck, bench/probe_load_buf.sp as at commit fff4eaf (removed since), written apart with its judge in ngspice's control language, on a 0.1 fF grid: 3.4 fF passes (4.32 %), 3.5 fF fails (5.87 %); at the sweep's points 3.36 fF passes (3.80 %) and 3.67 fF fails (9.36 %) | limits 3.36 and 3.4 fF, within 1.2 %; the probe's earlier figure, "passes up to 3 fF", was its grid point below (3 pass, 4 fail), and 3.36 fF lies 12 % above it, inside that bracket |
| the same limit, short deck against the full one | the load deck (flips only, 14 copies) with both rails at 3.36 fF: residual 4.295 %; at 3.67 fF: 10.268 % | the sweep's deck (de Bruijn order and flips, one copy): 4.295 % and 10.268 % | the same verdict at the limit and one step above, and the same residual |
| gate capacitance of the fan-out transistor | bench/gate_cap.sp at tt: charge over a 0 to 1.8 V swing with drain and source at 0 V, 1.265 fF/um (0.455 fF for W 0.36 um) | by hand from the model (sky130_fd_pr__special_nfet_01v8: toxe 4.148 nm, dlc 0.0105 um, cgso = cgdo = 0.254 fF/um): Cox 8.33 fF/um2; inversion charge Cox W (L - 2 dlc) (1.8 - 0.5) V = 0.503 fC, overlap 2 x 0.254 x 0.36 x 1.8 = 0.329 fC, so Q / V = 0.46 fF, 1.28 fF/um (1.36 with a depletion share of 0.05 fC) | within 1 to 8 % |
| load check class totals | bench/load_check.tcl on tests/cases/load_check/two_gates.spice | the capacitor lines of that netlist counted by reading each one, in its header (p: ground 2.75, pair 0.6, phi_own 0.4, phi_before 0.4, stage_before 0.29 fF; y: ground 3.7, stage_before 0.47 fF) | equal to 0.001 fF (tests/test_load_check.tcl); no slice existed to take its place |

The first two rows were run by hand on 2026-12-20 on an 8-core machine, on the extracted
cells of commit a1eed16; the gate capacitance is bench/gate_cap.sp as committed at fff4eaf.

## Limits by class

<!-- tables: generated by bench/load_limits.tcl -->

Added load in fF beyond fan-out 1, from make -j6 of the standard gates' sweeps (bench/load_sweep.tcl, the inputs through a third buffer) on an 8-core machine at commit b828574, 2026-12-21, 11:30 to 13:12 UTC; the LVT gates' limits kept (--keep) from make -j6 loads at commit edf04bb, 2026-12-20, whose deck fed its first buffer with DC levels.

### elr_pfal_and2_1

| class | rail | tt 25 MHz | tt 50 MHz | tt 100 MHz | ss 25 MHz | ss 50 MHz | ss 100 MHz |
|---|---|---|---|---|---|---|---|
| ground_both | both | ≥ 64 | 38.1 | 16 | 16 | 6.17 | 1.09 |
| ground | OUT | ≥ 64 | ≥ 64 | 45.3 | 24.7 | 8.72 | 1.54 |
| ground | OUT_N | ≥ 64 | ≥ 64 | 29.3 | 45.3 | 16 | 3.67 |
| pair | both | 3.36 | 2.18 | 1.3 | 1.19 | 0.649 | 0.162 |
| phi_own | OUT | 34.9 | 14.6 | 5.66 | 1.83 | 0.917 | 0.354 |
| phi_own | OUT_N | 19 | 7.34 | 2.18 | 1.3 | 0.545 | 0.136 |
| phi_next | OUT | ≥ 64 | ≥ 64 | 58.7 | 34.9 | 14.6 | 3.36 |
| phi_next | OUT_N | ≥ 64 | ≥ 64 | 58.7 | 53.8 | 22.6 | 6.73 |
| phi_opposite | OUT | ≥ 64 | 32 | 13.4 | 3.67 | 1.3 | 0.272 |
| phi_opposite | OUT_N | ≥ 64 | ≥ 64 | 26.9 | 7.34 | 2.6 | 0.841 |
| phi_before | OUT | 53.8 | 24.7 | 10.4 | 6.17 | 1.54 | 0.386 |
| phi_before | OUT_N | 22.6 | 8 | 2 | 1.83 | 0.421 | < 0.125 |
| stage_before | OUT | 41.5 | 19 | 7.34 | 5.66 | 1.41 | 0.386 |
| stage_before | OUT_N | 19 | 6.73 | 1.54 | 1.68 | 0.421 | < 0.125 |

### elr_pfal_buf_1

| class | rail | tt 25 MHz | tt 50 MHz | tt 100 MHz | ss 25 MHz | ss 50 MHz | ss 100 MHz |
|---|---|---|---|---|---|---|---|
| ground_both | both | ≥ 64 | 53.8 | 24.7 | 20.7 | 9.51 | 3.08 |
| ground | OUT | ≥ 64 | ≥ 64 | 45.3 | 49.4 | 19 | 6.17 |
| ground | OUT_N | ≥ 64 | ≥ 64 | 45.3 | 49.4 | 19 | 5.66 |
| pair | both | 6.17 | 4 | 2.6 | 1.68 | 1 | 0.5 |
| phi_own | OUT | 38.1 | 16 | 6.73 | 2.18 | 1 | 0.421 |
| phi_own | OUT_N | 38.1 | 16 | 6.73 | 2.18 | 1 | 0.459 |
| phi_next | OUT | ≥ 64 | ≥ 64 | 58.7 | ≥ 64 | 29.3 | 8.72 |
| phi_next | OUT_N | ≥ 64 | ≥ 64 | 58.7 | ≥ 64 | 26.9 | 9.51 |
| phi_opposite | OUT | ≥ 64 | ≥ 64 | 29.3 | 8 | 3.08 | 1.09 |
| phi_opposite | OUT_N | ≥ 64 | ≥ 64 | 29.3 | 8 | 3.08 | 1 |
| phi_before | OUT | 53.8 | 24.7 | 10.4 | 6.17 | 1.41 | 0.354 |
| phi_before | OUT_N | 53.8 | 24.7 | 10.4 | 6.17 | 1.41 | 0.386 |
| stage_before | OUT | 41.5 | 19 | 7.34 | 5.19 | 1.19 | 0.354 |
| stage_before | OUT_N | 41.5 | 19 | 7.34 | 5.66 | 1.3 | 0.386 |

### elr_pfal_lvt_and2_1

| class | rail | tt 25 MHz | tt 50 MHz | tt 100 MHz | ss 25 MHz | ss 50 MHz | ss 100 MHz |
|---|---|---|---|---|---|---|---|
| ground_both | both | ≥ 64 | ≥ 64 | 29.3 | 34.9 | 16 | 6.17 |
| ground | OUT | ≥ 64 | ≥ 64 | 53.8 | 26.9 | 13.4 | 5.66 |
| ground | OUT_N | ≥ 64 | ≥ 64 | ≥ 64 | 38.1 | 19 | 8 |
| pair | both | 9.51 | 6.17 | 4 | 3.08 | 2.18 | 1.41 |
| phi_own | OUT | 38.1 | 17.4 | 8 | 3.36 | 2 | 1.19 |
| phi_own | OUT_N | 22.6 | 11.3 | 5.19 | 2.83 | 1.68 | 1 |
| phi_next | OUT | ≥ 64 | ≥ 64 | 58.7 | 41.5 | 20.7 | 9.51 |
| phi_next | OUT_N | ≥ 64 | ≥ 64 | 58.7 | 49.4 | 24.7 | 11.3 |
| phi_opposite | OUT | ≥ 64 | 45.3 | 13.4 | 5.19 | 2.38 | 1.19 |
| phi_opposite | OUT_N | ≥ 64 | ≥ 64 | 24.7 | 8.72 | 3.67 | 1.68 |
| phi_before | OUT | ≥ 64 | 49.4 | 22.6 | 38.1 | 16 | 5.19 |
| phi_before | OUT_N | ≥ 64 | 34.9 | 16 | 29.3 | 12.3 | 3.67 |
| stage_before | OUT | ≥ 64 | 34.9 | 16 | 22.6 | 10.4 | 3.67 |
| stage_before | OUT_N | 53.8 | 24.7 | 11.3 | 19 | 8 | 2.18 |

### elr_pfal_lvt_buf_1

| class | rail | tt 25 MHz | tt 50 MHz | tt 100 MHz | ss 25 MHz | ss 50 MHz | ss 100 MHz |
|---|---|---|---|---|---|---|---|
| ground_both | both | ≥ 64 | ≥ 64 | 38.1 | 41.5 | 19 | 7.34 |
| ground | OUT | ≥ 64 | ≥ 64 | ≥ 64 | 45.3 | 20.7 | 9.51 |
| ground | OUT_N | ≥ 64 | ≥ 64 | ≥ 64 | 45.3 | 20.7 | 9.51 |
| pair | both | 16 | 9.51 | 5.66 | 3.36 | 2.38 | 1.54 |
| phi_own | OUT | 38.1 | 19 | 8.72 | 3.67 | 2.18 | 1.3 |
| phi_own | OUT_N | 38.1 | 19 | 8.72 | 4 | 2.18 | 1.41 |
| phi_next | OUT | ≥ 64 | ≥ 64 | 58.7 | 58.7 | 29.3 | 14.6 |
| phi_next | OUT_N | ≥ 64 | ≥ 64 | 58.7 | 58.7 | 29.3 | 13.4 |
| phi_opposite | OUT | ≥ 64 | ≥ 64 | 26.9 | 8.72 | 4 | 1.83 |
| phi_opposite | OUT_N | ≥ 64 | ≥ 64 | 26.9 | 8.72 | 3.67 | 1.83 |
| phi_before | OUT | ≥ 64 | 49.4 | 22.6 | 38.1 | 16 | 5.66 |
| phi_before | OUT_N | ≥ 64 | 49.4 | 24.7 | 38.1 | 16 | 6.17 |
| stage_before | OUT | ≥ 64 | 34.9 | 16 | 22.6 | 10.4 | 3.67 |
| stage_before | OUT_N | ≥ 64 | 34.9 | 16 | 22.6 | 10.4 | 3.67 |

### elr_pfal_lvt_xor2_1

| class | rail | tt 25 MHz | tt 50 MHz | tt 100 MHz | ss 25 MHz | ss 50 MHz | ss 100 MHz |
|---|---|---|---|---|---|---|---|
| ground_both | both | ≥ 64 | ≥ 64 | 29.3 | 34.9 | 14.6 | 4.76 |
| ground | OUT | ≥ 64 | ≥ 64 | 53.8 | 24.7 | 11.3 | 3.67 |
| ground | OUT_N | ≥ 64 | ≥ 64 | 53.8 | 24.7 | 11.3 | 3.67 |
| pair | both | 9.51 | 6.17 | 3.67 | 2.83 | 1.83 | 0.917 |
| phi_own | OUT | 16 | 6.17 | 2.83 | 2 | 1.19 | 0.595 |
| phi_own | OUT_N | 17.4 | 6.17 | 2.83 | 2 | 1.19 | 0.595 |
| phi_next | OUT | ≥ 64 | ≥ 64 | 58.7 | 32 | 14.6 | 5.66 |
| phi_next | OUT_N | ≥ 64 | ≥ 64 | 58.7 | 32 | 14.6 | 5.66 |
| phi_opposite | OUT | ≥ 64 | 32 | 13.4 | 5.66 | 2.38 | 0.841 |
| phi_opposite | OUT_N | ≥ 64 | 32 | 13.4 | 5.66 | 2.38 | 0.841 |
| phi_before | OUT | ≥ 64 | 34.9 | 14.6 | 29.3 | 10.4 | 2.6 |
| phi_before | OUT_N | ≥ 64 | 34.9 | 14.6 | 29.3 | 10.4 | 2.6 |
| stage_before | OUT | 53.8 | 24.7 | 10.4 | 19 | 8 | 1.83 |
| stage_before | OUT_N | 53.8 | 24.7 | 10.4 | 19 | 7.34 | 1.83 |

### elr_pfal_xor2_1

| class | rail | tt 25 MHz | tt 50 MHz | tt 100 MHz | ss 25 MHz | ss 50 MHz | ss 100 MHz |
|---|---|---|---|---|---|---|---|
| ground_both | both | ≥ 64 | 34.9 | 14.6 | 16 | 4.36 | fails at 0 |
| ground | OUT | ≥ 64 | ≥ 64 | 26.9 | 20.7 | 4 | fails at 0 |
| ground | OUT_N | ≥ 64 | ≥ 64 | 26.9 | 19 | 3.67 | fails at 0 |
| pair | both | 2.6 | 1.54 | 0.707 | 0.841 | 0.229 | fails at 0 |
| phi_own | OUT | 8 | 1.09 | 0.421 | 0.649 | 0.149 | fails at 0 |
| phi_own | OUT_N | 8.72 | 1.19 | 0.459 | 0.649 | 0.162 | fails at 0 |
| phi_next | OUT | ≥ 64 | ≥ 64 | 58.7 | 26.9 | 8 | fails at 0 |
| phi_next | OUT_N | ≥ 64 | ≥ 64 | 58.7 | 26.9 | 8 | fails at 0 |
| phi_opposite | OUT | ≥ 64 | 26.9 | 8 | 3.08 | 0.545 | fails at 0 |
| phi_opposite | OUT_N | ≥ 64 | 26.9 | 7.34 | 3.08 | 0.5 | fails at 0 |
| phi_before | OUT | 22.6 | 8 | 1.41 | 1.83 | 0.193 | fails at 0 |
| phi_before | OUT_N | 22.6 | 7.34 | 1.41 | 1.83 | 0.193 | fails at 0 |
| stage_before | OUT | 19 | 6.17 | 1.19 | 1.83 | 0.193 | fails at 0 |
| stage_before | OUT_N | 19 | 6.17 | 1.19 | 1.68 | 0.193 | fails at 0 |

<!-- tables end -->
