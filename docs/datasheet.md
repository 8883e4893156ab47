# Elramp datasheet

## Template

Every Elramp cell is drawn on one double-height template, and every PFAL gate is a latch
powered and clocked by one of four power-clocks.

| item | value |
|---|---|
| site | `elr_site`, 0.46 x 5.44 um |
| cell height | 5.44 um (double height), width a whole number of sites |
| rails | met1, 0.48 um wide, VGND on both outer edges and VPWR in the middle (y 2.48 to 2.96 um), biasing the n-well only |
| signal pins | li1, labels centred on the kit's routing grid (x 0.23 + k 0.46, y 0.17 + m 0.34 um) |
| PHI pin | met2 bar on a met2 track from y 0.80 to 4.64 um, reaching each of the four met3 phase-bus tracks (y 1.02, 1.70, 3.74 and 4.42 um) |
| phases | four trapezoidal power-clocks PHI1..PHI4, each a quarter period after the one before. A period is Evaluate, Hold, Recovery and Wait, a quarter each (2.5 ns at 100 MHz), and VCLK = VPWR = vdd. |
| nfets | sky130_fd_pr__special_nfet_01v8, W 0.36 um (elr_pfal_xor2_1 and elr_pfal_lvt_xor2_1: W 0.385 um, docs/sizing.md), L 0.15 um |
| latch pfets | sky130_fd_pr__pfet_01v8, W 0.42 um, L 0.15 um |
| LVT latch pfets | sky130_fd_pr__pfet_01v8_lvt, W 0.42 um, L 0.35 um (the kit's least LVT length) |

Source: tech/elramp.tcl and tech/elr_site.lef (architecture section 3), not a run.

## Cells

| cell | family | sites | width (um) | function | area (um2) | transistors (extracted) | wiring C (fF, extracted) | nearest kit cell, area (um2) |
|---|---|---|---|---|---|---|---|---|
| elr_pfal_buf_1 | standard | 3 | 1.38 | OUT = A | 7.5072 | 6 | 2.96 | sky130_fd_sc_hd__buf_1, 3.7536 |
| elr_pfal_and2_1 | standard | 4 | 1.84 | OUT = A & B (OR/NOR with pairs swapped) | 10.0096 | 8 | 3.76 | sky130_fd_sc_hd__and2_1, 6.2560 |
| elr_pfal_xor2_1 | standard | 6 | 2.76 | OUT = A ^ B | 15.0144 | 12 | 6.83 | sky130_fd_sc_hd__xor2_1, 8.7584 |
| elr_pfal_lvt_buf_1 | LVT latch | 4 | 1.84 | OUT = A | 10.0096 | 6 | 3.26 | sky130_fd_sc_hd__buf_1, 3.7536 |
| elr_pfal_lvt_and2_1 | LVT latch | 5 | 2.30 | OUT = A & B | 12.5120 | 8 | 4.05 | sky130_fd_sc_hd__and2_1, 6.2560 |
| elr_pfal_lvt_xor2_1 | LVT latch | 7 | 3.22 | OUT = A ^ B | 17.5168 | 12 | 7.13 | sky130_fd_sc_hd__xor2_1, 8.7584 |
| elr_tap_2 | both | 2 | 0.92 | n-well and substrate taps | 5.0048 | 0 | 0.54 | sky130_fd_sc_hd__tapvpwrvgnd_1, 1.2512 (single height) |
| elr_fill_1 | both | 1 | 0.46 | fill: n-well band and rails only | 2.5024 | 0 | 0.57 | sky130_fd_sc_hd__fill_1, 1.2512 (single height) |
| elr_fill_2 | both | 2 | 0.92 | fill: n-well band and rails only | 5.0048 | 0 | 0.89 | sky130_fd_sc_hd__fill_2, 2.5024 (single height) |

Runs: `signoff run signoff/elramp.toml` at commit 9c3a5f3 (standard gates and tap), the same
with `--only drc,lvs,lef,abutment,original,pex,rebuilt` at commit 36e0aa5 (fills) and with
`--only lvs,pex` at commit bd1be20 (LVT gates), all on 2026-12-20 on an 8-core machine. The
LVT gates' wiring C is from the whole `signoff run` of `.ci/run` at commit 6d04532 (2026-12-21,
2 cores), after their PHI straps were raised; at bd1be20 it was 3.26, 4.04 and 7.17 fF.

Area and wiring C are CELL.area_um2 and CELL.wiring_fF in build/signoff/elramp/report.json,
and the transistor count is the one the lvs check printed (`N devices and M ports match`)
for the netlists that `make` extracts into build/extracted/ (`signoff extract`). At 36e0aa5
the standard gates and the tap gave the same figures as at 9c3a5f3. Kit areas are from
sky130_fd_sc_hd__tt_025C_1v80.lib, and those of the single-height tap and fills from their
SIZE in sky130_fd_sc_hd.lef.

Each PFAL gate is also a pipeline stage (a latch clocked by its power-clock), so the kit's
transparent latch sky130_fd_sc_hd__dlxtp_1 (15.0144 um2) is the fairer comparison for a gate
with its register. Against it buf_1 is half the area, and2_1 two thirds and xor2_1 the same.
The fills close gaps of one to three sites between row cells (elr_fill_1 and elr_fill_2, or
both), whose n-well bands would otherwise stand closer than the 1.27 um n-well spacing.

## Widths

Each gate puts N1 and its F tree on one nfet strip per half (the F-bar tree on the other),
contacted columns at 0.43 um pitch, and keeps its diffusion 0.135 um in from each side (half
the 0.27 um diffusion spacing) so that any neighbour may abut. A strip of n columns needs
(n - 1) x 0.43 + 0.52 um: buf 3 columns (1.38 um, 3 sites), and2 4 columns (1.81 um, 4
sites), xor2 6 columns (2.67 um, 6 sites). Each cell is the fewest sites that hold its strip,
and none is wider than that. The LVT latch gate is 0.20 um longer, so its PHI contact stands
0.20 um further out and a strip of n columns needs (n - 1) x 0.43 + 0.92 um. That costs each
gate one more site (buf 4, and2 5, xor2 7, docs/sizing.md).

## Pins

Each gate has dual-rail inputs and outputs. In the tables below the gate sits on phase k
(its PHI is PHIk), and its inputs come from gates on phase k-1 (PHI4 before PHI1). The
outputs are evaluated while PHI rises and are valid in Hold. In Wait the rail that was high
floats on the |Vth,p| plateau and the other is held at VGND (see the Wait plateau below).
Each LVT gate has the same pins as its standard twin. The tables follow the LEF views in
lef/, which Magic writes from the layout (`make`, then `make views`).

### elr_pfal_buf_1 and elr_pfal_lvt_buf_1

| pin | direction | layer | phase, meaning |
|---|---|---|---|
| A | input | li1 | k-1, true rail of A |
| A_N | input | li1 | k-1, complement of A |
| OUT | output | li1 | k, A |
| OUT_N | output | li1 | k, not A |
| PHI | input, USE CLOCK | met2 | PHIk, the gate's power-clock |
| VGND | inout | met1, li1 | ground, both outer rails |
| VPWR | inout | met1 | n-well bias, middle rail |

### elr_pfal_and2_1 and elr_pfal_lvt_and2_1

| pin | direction | layer | phase, meaning |
|---|---|---|---|
| A | input | li1 | k-1, true rail of A |
| A_N | input | li1 | k-1, complement of A |
| B | input | li1 | k-1, true rail of B |
| B_N | input | li1 | k-1, complement of B |
| OUT | output | li1 | k, A & B |
| OUT_N | output | li1 | k, not (A & B) |
| PHI | input, USE CLOCK | met2 | PHIk, the gate's power-clock |
| VGND | inout | met1, li1 | ground, both outer rails |
| VPWR | inout | met1 | n-well bias, middle rail |

The same cell computes OR and NOR when A and A_N, B and B_N, and OUT and OUT_N are each
connected the other way round.

### elr_pfal_xor2_1 and elr_pfal_lvt_xor2_1

| pin | direction | layer | phase, meaning |
|---|---|---|---|
| A | input | li1 | k-1, true rail of A |
| A_N | input | li1 (two contacts), met1, met2 (the jumper that joins them) | k-1, complement of A |
| B | input | li1 | k-1, true rail of B |
| B_N | input | li1 | k-1, complement of B |
| OUT | output | li1 | k, A ^ B |
| OUT_N | output | li1 | k, not (A ^ B) |
| PHI | input, USE CLOCK | met2 | PHIk, the gate's power-clock |
| VGND | inout | met1, li1 | ground, both outer rails |
| VPWR | inout | met1 | n-well bias, middle rail |

### elr_tap_2, elr_fill_1 and elr_fill_2

| cell | pin | direction | layer | meaning |
|---|---|---|---|---|
| elr_tap_2 | VGND | inout | met1, li1 | ground, both outer rails, with the substrate taps |
| elr_tap_2 | VPWR | inout | met1, li1, nwell | middle rail, with the n-well tap |
| elr_fill_1, elr_fill_2 | VGND | inout | met1, li1 | ground, both outer rails |
| elr_fill_1, elr_fill_2 | VPWR | inout | met1 | middle rail |

In the LEF, PHI's PIN is the met2 bar alone. The li1 taps and met1 straps that join it to the
devices are OBS. In the LVT cells the output's spine falls between two grid columns, so OUT
and OUT_N sit on a short li1 stub from the spine to a grid column. A slice reaches a pin
with an mcon and via1's 0.32 by 0.26 um met1 pad, which must keep 0.14 um (met1.2) from the
cell's PHI straps. Where a P1 strap would come closer, it is raised 0.06 um off the pfet's
contact row (`raised_strap_y`), as in the lower half of the LVT buf and xor2 and the upper
half of the LVT and2. The LVT xor2's OUT sits on y 1.53 um, above its N1 strap, and the cell
takes B on the row above its strip (x 2.07, y 1.53 um), because on the row below the A_N
jumper and the N1 strap leave a pin there no way out.

elr_pfal_xor2_1 joins its two A_N contacts inside the cell with a met2 jumper along the
bottom edge and up the left column, so A_N is one pin. A li1/met1 join does not fit in its 6
sites. met1 cannot cross the full-width VPWR rail (y 2.48 to 2.96 um), so the join would cross
the middle on li1, where the latch's two cross rows lie: OUT at y 2.325 to 2.495 um from x 0.65
to 2.405 um, OUT_N at y 2.945 to 3.115 um from x 0.355 to 2.11 um. A 0.17 um li1 wire, 0.17 um
from other li1 (li.3), passes them only left of x 0.185 um or right of x 2.575 um. Kept
0.085 um (half of li.3) from each side, so that the cell can abut its own mirror image, those
corridors are 0.10 um wide. Between the two rows there are 0.45 um, and a wire with its
spacing on both sides needs 0.51 um. On the right, the upper half's PHI tap (li1 x 2.37 to
2.54 um, y 3.395 to 3.725 um) also stands in the corridor, and the 0.46 um of met1 between
VPWR and the upper PHI strap (y 3.42 um) hold no mcon pad (0.23 um) with 0.14 um spacing
(met1.2) on both sides.

## Correctness (architecture section 7.1)

Each gate's bench (decks from bench/gen_correct.tcl, judged by bench/judge_correct.tcl) runs
on the extracted netlists. The gate's inputs pass through two buffer stages on PHI1 and PHI2,
the gate is on PHI3, and one buffer on PHI4 is its load. The buffers are elr_pfal_buf_1 for a
standard gate and elr_pfal_lvt_buf_1 for an LVT gate. The four trapezoidal power-clocks run
at 100 MHz (2.5 ns per quarter), VCLK = VPWR = vdd, and the input combinations come in a de
Bruijn order. The locked limits are wrong 0, residual_pct at most 5 and all pairs (4, 16, 16).

| gate | corner | wrong | residual_pct (% of VCLK) | pairs | PHI to rail due high, slowest (ps) |
|---|---|---|---|---|---|
| elr_pfal_buf_1 | tt (1.8 V, 25 C) | 0 | 0.011 | 4 | 82.3 |
| elr_pfal_buf_1 | ss (1.6 V, 100 C) | 0 | 0.024 | 4 | 744.1 |
| elr_pfal_and2_1 | tt | 0 | 0.011 | 16 | 159.9 |
| elr_pfal_and2_1 | ss | 0 | 0.025 | 16 | 952.5 |
| elr_pfal_xor2_1 | tt | 0 | 0.008 | 16 | 299.8 |
| elr_pfal_xor2_1 | ss | 0 | 2.557 | 16 | 1169.7 |
| elr_pfal_lvt_buf_1 | tt | 0 | 0.012 | 4 | 83.9 |
| elr_pfal_lvt_buf_1 | ss | 0 | 0.027 | 4 | 385.8 |
| elr_pfal_lvt_and2_1 | tt | 0 | 0.012 | 16 | 136.9 |
| elr_pfal_lvt_and2_1 | ss | 0 | 0.029 | 16 | 505.2 |
| elr_pfal_lvt_xor2_1 | tt | 0 | 0.004 | 16 | 191.2 |
| elr_pfal_lvt_xor2_1 | ss | 0 | 0.007 | 16 | 662.4 |

Runs: the standard gates from `signoff run signoff/elramp.toml` at commit cf39edd, the LVT
gates from `signoff sim signoff/elramp.toml correct_* correct_lvt_* --corner tt` and
`--corner ss` at commit edf04bb, all on 2026-12-20 on an 8-core machine.

After the LVT gates' PHI straps were raised (commit 6d04532, docs/sizing.md), CI's run of
2026-12-21 at that commit gives wrong 0 and every pair again for the three LVT gates, with
residuals at ss of 0.027 % (buf), 0.028 % (and2) and 0.008 % (xor2); delays were not read there. CI's full `signoff run` runs the LVT decks too. The AND2 swap fault
(tests/faults/and2_swap_a_bn.patch) stays on elr_pfal_and2_1 alone. The LVT decks come from
the same generator and read their ports through the same model parser, so one fault guards
that path for both families.

The delays above hold with the first buffer stage fed by DC levels. In a chain the
standard gates are slower, as the next table shows.

**In a chain.** In a design, the buffer that drives a gate has PFAL inputs with a Wait
plateau, not ideal levels. The chain deck (bench/gen_correct.tcl `--bench chain`) puts a
third buffer of the gate's family on PHI4 ahead of the two input buffers and drives every
ordered triple of combinations (66 cycles, 8 for buf_1). elr_pfal_xor2_1 fails it at ss and in
one of 64 mismatch samples at tt. Its rows (chain_xor2_1) stand in signoff/pending, and three
attempts to widen the cell did not meet them (docs/sizing.md). The other five gates pass. buf_1's and
and2_1's delays there are 1.05 to 1.36 times those of the table above and xor2_1's 1.65
times at tt; the LVT gates' lie within 5 % of theirs (whose runs predate the strap move).

| gate | corner | wrong | residual_pct | delay_ps | plateau_v |
|---|---|---|---|---|---|
| elr_pfal_buf_1 | tt | 0 | 0.011 | 111.7 | 0.751 |
| elr_pfal_buf_1 | ss | 0 | 0.023 | 783.7 | 0.669 |
| elr_pfal_and2_1 | tt | 0 | 0.011 | 207.9 | 0.753 |
| elr_pfal_and2_1 | ss | 0 | 0.029 | 1014.7 | 0.674 |
| elr_pfal_xor2_1 | tt | 0 | 0.008 | 493.9 | 0.802 |
| elr_pfal_xor2_1 | ss | 12 | 100.159 | 1191.2 | 0.690 |
| elr_pfal_xor2_1 | tt, each of 64 mismatch samples | 2 in sample 62, 0 in the others | up to 100.09 | 302 to 1107.6 | |
| elr_pfal_xor2_1 | the same over the de Bruijn order and the flips (the mismatch rows) | 1 in sample 62, 0 in the others | up to 100.089 | 395.4 to 1104.5 | |
| elr_pfal_lvt_buf_1 | tt | 0 | 0.012 | 83.8 | 0.468 |
| elr_pfal_lvt_buf_1 | ss | 0 | 0.027 | 386.2 | 0.434 |
| elr_pfal_lvt_and2_1 | tt | 0 | 0.012 | 136.9 | 0.483 |
| elr_pfal_lvt_and2_1 | ss | 0 | 0.029 | 505.8 | 0.453 |
| elr_pfal_lvt_xor2_1 | tt | 0 | 0.004 | 194.3 | 0.580 |
| elr_pfal_lvt_xor2_1 | ss | 0 | 0.006 | 691.6 | 0.530 |

Runs: the 64 mismatch samples by `signoff sim signoff/elramp.toml chain_xor2_1 --corner tt
--samples 64` at commit c929b0d and `signoff sim signoff/elramp.toml mismatch_xor2_1 --samples
64` at 7bed494 with that bench added, the rest by the chain deck run by hand (`tclsh
bench/gen_correct.tcl DIR CELL --bench chain --corner C`, `ngspice -b` with signoff's
ngspice settings, bench/judge_correct.tcl) on `make extract`'s netlists at commit b828574;
2026-12-21, an 8-core machine. CI's signoff run repeats the xor2_1 rows.

**Corners.** Correctness is claimed at tt (1.8 V, 25 C) and ss (1.6 V, 100 C) only. The
conditions between them are not covered: with slow transistors at 25 C the gates fail at
100 MHz. The section 7.1 deck, by hand at b828574 as above with the corner's temperature and
vdd changed:

| condition | buf_1 | and2_1 | xor2_1 |
|---|---|---|---|
| ss, 1.6 V, 25 C | 2 wrong | 4 wrong | 8 wrong |
| ss, 1.8 V, 25 C | passes (0.016 %) | passes (0.017 %) | 3 wrong |
| tt, 1.6 V, 25 C | passes (0.013 %) | passes (0.014 %) | passes (0.009 %); the chain deck: 4 wrong |

The LVT gates were not run at these conditions.

The delay is the bench's `delay_ps`: the longest time over the right cycles from the gate's
PHI rising through VCLK/2 in Evaluate to the rail due high rising through VCLK/2. It is a
figure at fan-out 1, not a Liberty table. Before its widening elr_pfal_xor2_1 failed at ss
(3 wrong cycles, residual 100.152 %, docs/sizing.md).

A second measure checks the judge. bench/second_measure_buf_1.sp, a deck written apart,
measures the same figures with ngspice's `.meas` at one operating point (elr_pfal_buf_1 at ss
with 5 fF added on each output rail), and `tclsh tests/test_second_measure.tcl` holds each
pair within 5 %. At commit 8b978c0 it gave residual_pct 37.277 (judge) against 36.936
(written apart) and delay_ps 1182.6 against 1182.57. At commit cf39edd it gave the same again,
with plateau_v 0.773 against 0.7727 V. Both runs were on 2026-12-20 on an 8-core machine. The
residual differs by 0.9 % because the judge reads the rail at the window's first instant,
between time points, where `.meas` starts at the first time point inside it.

## Wait plateau and logic levels

While PHI is low, the rail that was high floats on the |Vth,p| plateau, and the other is held
at VGND. The correctness benches print it as `plateau_v`: the highest level, over the right
cycles, of the rail that was due high, read in the Wait after its Recovery. The table gives
the higher of each gate's two outputs (extracted netlists, 100 MHz, fan-out 1).

| gate | tt (V) | ss (V) | LVT option, tt (V) | LVT option, ss (V) |
|---|---|---|---|---|
| buf_1 | 0.751 | 0.671 | 0.468 | 0.434 |
| and2_1 | 0.753 | 0.675 | 0.483 | 0.453 |
| xor2_1 | 0.763 | 0.690 | 0.563 | 0.503 |

Runs: the same as the correctness table (standard columns `signoff run` at cf39edd, LVT
columns `signoff sim` at edf04bb, 2026-12-20, an 8-core machine).

Two decks written apart, both with ngspice's `.meas`, agree with these figures:

| deck | run | figures, deck against judge |
|---|---|---|
| bench/second_measure_lvt_buf_1.sp (the LVT buffer chain at 100 MHz, no added load) | `tclsh tests/test_second_measure.tcl` at commit deeffc5, 2026-12-20, an 8-core machine; the test holds each within 5 % | 0.4334 against 0.434 V at ss, 0.4678 against 0.468 V at tt |
| bench/plateau_wait.sp of commit 41a8853 (all three standard gates in one deck, since removed) | by hand in ngspice on the extracted netlists of commit 9c3a5f3, 2026-12-20, an 8-core machine | the same to the mV for every output: buf_1 OUT 0.749 / OUT_N 0.751 V at tt, 0.670 / 0.671 V at ss; and2_1 0.753 / 0.750 and 0.669 / 0.675 V; xor2_1 0.763 / 0.762 and 0.690 / 0.689 V |

tests/test_second_measure.tcl keeps one such comparison in CI.

signoff's logic check states each output's highest 0 as 0.44 x vdd (signoff/elramp.toml,
`levels`). That is 0.792 V at tt and 0.704 V at ss, 0.029 V at tt and 0.014 V at ss (xor2_1)
above the plateau in the section 7.1 arrangement and its de Bruijn order. The margin holds
there only: in the chain bench (a third input buffer, every ordered triple) xor2_1's plateau
reaches 0.802 V at tt, above 0.792 V (Correctness, In a chain). The lowest 1 is signoff's
default, 0.9 x vdd.
The logic check's `vectors` drive the four-phase protocol. The inputs are set while PHI is
low, PHI rises, the inputs return to 0 while PHI is high and PHI falls, with the
combinations in the same de Bruijn order. `step_ns = 300` gives PHI a 2.5 ns linear ramp
(signoff's edge takes step/200 from 20 to 80 %), so each phase lasts 300 ns. The logic check
thus shows the function at the protocol's edge rate, and correctness at 100 MHz is the
bench's above. The `signoff run` at cf39edd passed logic for all three gates at tt and ss.

## Hold leakage

In Hold PHI stands at VCLK and one latch pfet is off with Vgs = 0 and the full swing across
it. bench/leakage_hold.tcl measures the mean power drawn from PHI over the last 10 us of a
1 ms Hold, at tt on the extracted netlists with the inputs low.

| gate | standard (nW) | LVT option (nW) |
|---|---|---|
| buf_1 | 0.0208 | 5.596 |
| and2_1 | 0.0209 | 5.596 |
| xor2_1 | 0.0208 | 5.596 |

Run: `make leakage` at commit bd1be20, 2026-12-20, on an 8-core machine.

Each figure is the greater of the two output states and is almost all the off latch pfet's
current. The bench's test, `tclsh tests/test_leakage.tcl` at commit deeffc5 (2026-12-20, an
8-core machine), compares buf_1 of both families with the sum of the off devices' currents
from single-device runs of the kit models, within 1 % (0.020838 against 0.020811 nW, and
5.5958 against 5.5958 nW). Architecture section 2 quotes 0.04 nW for the standard latch pfet.
The kit model alone gives 0.0206 nW, and the cell run with ngspice's default gmin gives
0.0338 nW, so the older figure most likely includes the default 1 pS gmin shunts, which the
bench lowers to 1e-15. These two figures come from runs by hand on 2026-12-20 whose command
and commit were not recorded.

The LVT option leaks about 270 times as much in Hold, and that energy grows as 1/f. It is
the choice for speed and for routed wiring, and the standard latch is the choice at low
frequency (architecture section 2 puts the energy break-even near 6 MHz at tt).

## Load limits

docs/loads.md gives each output's largest added load in four classes (ground, pair,
power-clock, stage before), at tt and ss and at 25, 50 and 100 MHz, with how it was found and
why a load makes the gate fail. tech/load_limits.txt holds the same figures and each
output's max_capacitance (class ground at 100 MHz, the lesser of one rail and both, plus the
fan-out buffer's input). The standard gates' limits come from a sweep whose deck drives the
gate through a third buffer, as a design does; the LVT gates' come from the earlier sweep,
whose first buffer was fed by DC levels (docs/loads.md). The 100 MHz limits are signed off
at tt and ss on each gate's load deck, which has the third buffer, except elr_pfal_xor2_1 at
ss: that cell fails there with no load (docs/loads.md, signoff/pending).

The table sets both families side by side at 100 MHz, in fF beyond fan-out 1, the least over
both rails and, for the power-clock class, over the four phases. "< 0.125" passed with no
load and failed at every probe down to 0.125 fF.

| gate | corner | ground | pair | power-clock | stage before |
|---|---|---|---|---|---|
| buf_1 | tt | 24.7 | 2.6 | 6.73 | 7.34 |
| lvt_buf_1 | tt | 38.1 | 5.66 | 8.72 | 16 |
| buf_1 | ss | 3.08 | 0.5 | 0.354 | 0.354 |
| lvt_buf_1 | ss | 7.34 | 1.54 | 1.3 | 3.67 |
| and2_1 | tt | 16 | 1.3 | 2 | 1.54 |
| lvt_and2_1 | tt | 29.3 | 4 | 5.19 | 11.3 |
| and2_1 | ss | 1.09 | 0.162 | < 0.125 | < 0.125 |
| lvt_and2_1 | ss | 5.66 | 1.41 | 1 | 2.18 |
| xor2_1 | tt | 14.6 | 0.707 | 0.421 | 1.19 |
| lvt_xor2_1 | tt | 29.3 | 3.67 | 2.83 | 10.4 |
| xor2_1 | ss | fails at 0 | fails at 0 | fails at 0 | fails at 0 |
| lvt_xor2_1 | ss | 3.67 | 0.917 | 0.595 | 1.83 |

Runs: the standard gates by `make -j6` of their sweeps at commit b828574 on 2026-12-21, the
LVT gates by `make -j6 loads` at commit edf04bb on 2026-12-20, each on an 8-core machine
(docs/loads.md). On the load deck with the third input buffer, lvt_and2_1 and lvt_xor2_1 at
their stated ss limits leave 5.912 % and 5.774 % of VCLK (limit 5 %); their ss limits wait for
a sweep of the LVT gates with the third buffer (signoff/pending).

The LVT latch raises every limit of the table, most of all against a signal or power-clock of the
stage before, the classes that broke the routed block. For example, buf_1 at ss holds 3.67 fF
to a signal of the stage before against 0.354 fF. elr_pfal_lvt_xor2_1 has limits at ss and
100 MHz, where the standard xor2_1 has none. Class by class a few limits fall, all where the
standard cell already holds much: the opposite phase at tt and 100 MHz (buf_1 26.9 against
29.3 fF, and2_1 24.7 against 26.9 fF on OUT_N) and some ground and next-phase limits at ss
and 25 MHz (buf_1 45.3 against 49.4 fF to ground).

## Open

Liberty timing and energy are not measured yet (signoff/pending).
