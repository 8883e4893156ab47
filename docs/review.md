# Review table

Each finding of the design review of the architecture (one round, three readings: ordinary
operation O, limits and mode changes L, budgets B), with the test or run that covers it and
its state now. "Open" rows are on signoff/pending with their reasons.

| id | finding (short) | covered by | state |
|---|---|---|---|
| O1 / L4 | The middle VPWR rail cannot be strapped by pdngen followpins; a VPWR via stack at mid-row would sit beside buses at 2.38/3.06 | Template side: cells carry no met3 and no VPWR via. tech/elramp.tcl holds the four bus tracks (1.02, 1.70, 3.74, 4.42 um) once and computes from them and the kit's via2 rules (via2.1a size 0.20 um, via2.5 met2 end enclosure 0.085 um) the span a PHI bar must cover, 0.835 to 4.605 um; the bar is drawn from 0.80 to 4.64 um. tests/test_tech.tcl: the span by hand, a bar 0.005 um short at either end, a moved track, the bar's width against via2.4, the tracks' symmetry about VPWR; tests/test_layout.tcl: every built gate's bar, and a broken build whose bar is 0.005 um short stops naming both outer tracks. elr_tap_2 holds no met2 at all (same test), so via stacks can land in tap columns. Block side (docs/block.md): the row rails are explicit met1 stripes (block/rails.tcl), VGND on every row edge and VPWR at each row's middle, with no pdngen; VGND and VPWR reach met4 straps only through via stacks inside elr_tap_2 columns, their via1 and via2 0.23 um from the column's centre, clear of a neighbour's PHI bar (a first placement under the straps failed signoff's met2.2 by 0.045 um); the four met3 buses per row lie at 1.02, 1.70, 3.74 and 4.42 um (block/phase_buses.tcl), tracks 2.38 and 3.06 stay free beside the VPWR stacks; tests/test_tech.tcl: the block's core, bus tracks and stripes on the kit's tracks, with cases just off them | done: signoff routed passed (LVS 66 devices, Magic and KLayout DRC clean, every row cell used) in `signoff run` at commit 70f2361, 2026-12-20, this session's machine, with no pending row under it |
| O2 | Both outputs three-state in Wait is not what the circuit does | signoff logic at tt and ss on the extracted cells: `legal` dual-rail pairs, `levels` with each output's highest 0 at 0.44 x vdd over the Wait plateau that the correctness benches measure (`plateau_v`, at most 0.763 V at tt, 0.690 V at ss; a deck written apart agreed to the mV), and `vectors` that drive the four-phase protocol (inputs set while PHI is low, back to 0 while PHI is high) with `step_ns = 300` for a 2.5 ns PHI ramp; the models are OUT = q & PHI, OUT_N = !q & PHI (docs/datasheet.md, Wait plateau and logic levels) | done: logic passed 13 of 13 items in `signoff run` at commit cf39edd, 2026-12-20, this session's machine. Its phases last 300 ns, so it shows function at the protocol's edge rate; the 100 MHz protocol is the 7.1 bench's (L2) |
| O3 / L1a | The Liberty transition index was the full ramp, not the 20-80 % time | signoff arcs; one hand-run deck per arc kind | open (no Liberty yet; brief:views:liberty) |
| O4 | PHI energy was to be a `tool:` row | `[models] differs` for energy and capacitance; the project's own PHI energy check | open (no Liberty yet) |
| L1b / B4 | The Liberty index covered ramps where the gates fail, and stopped short of 1 MHz | characteriser tests; signoff arcs at ss | open (no characteriser yet) |
| L2 | The correctness bench judged few transitions | bench/gen_correct.tcl orders each gate's inputs in a de Bruijn sequence (every ordered pair of combinations, repeats included) and takes the expected outputs from the Verilog models by iverilog in the deck's own arrangement; bench/judge_correct.tcl judges every cycle after the first; the locked rows `*_pairs` (4, 16, 16); tests/test_correct.tcl: the order for 2, 4 and 16 combinations, an order cut one step short (missing pair; the judge counts 3 of 4 pairs), expected outputs equal to F of the same cycle, the judge just past VCLK/2 and 5 % both ways, unequal residuals and delays in both orders, missing, truncated and garbled files; tests/test_second_measure.tcl; the AND2 swap [[fault]] | done: `signoff run` at commit cf39edd met all nine rows at tt and ss (docs/datasheet.md, Correctness), after elr_pfal_xor2_1's nfets were widened (docs/sizing.md); the AND2 swap (tests/faults/and2_swap_a_bn.patch) is caught by and2_1_wrong (4 wrong at each corner) |
| L3 | A gate on the wrong phase passes every check | block/phase_check.tcl (R18) reads the routed odb: every gate input driven by exactly one gate one phase earlier, or a block input declared one phase earlier (block/mul2x2_port_phases.txt), or a declared tie; declared outputs driven from their phase; phase nets only on PHI pins, PHI pins only on phase nets; any other cell with signal pins fails. `make phase-check` runs it on the block in every build. tests/test_phase_check.tcl: PHI1->PHI1, PHI1->PHI3, PHI1->PHI4, PHI2->PHI1 and PHI4->PHI3 fail, PHI4->PHI1, PHI1->PHI2, PHI2->PHI3 and PHI3->PHI4 pass; declared ports, two drivers in both orders, ties, a kit buffer, missing and garbled odb and declarations. The re-phase [[fault]] (tests/faults/rephase_m3_and.patch) | done: the block passes (8 gates, 30 inputs judged); the fault was caught in `signoff run` at commit 70f2361 (the check printed m3_and/A on PHI3 driven from PHI1, needs PHI2) |
| L5 | eta could be published where the circuit is wrong | study decks print `wrong` and `residual_pct`; eta only where both designs are correct | open (brief:study:*) |
| B1 | The 256-pair study does not fit CI and would run three times | CI gates only A-against-B agreement and correctness at 100 MHz at tt; `make` runs no bench | holds so far: `make` runs no bench (Makefile); study open |
| B2 | Characterisation would take about 21 minutes per corner | docs/ci-budget.md times | open (no characteriser yet) |
| B3 | The CI budget had 3 minutes of margin and left costs out | docs/ci-budget.md: each stage measured on 2 cores with taskset | stages built so far measured (docs/ci-budget.md) |
| B5 | Work order and item sizes did not fit | issues filed in the planned order | holds: issues 2, 3, 4 follow architecture section 13; issue 4 also built elr_fill_1 and elr_fill_2 (planned for step 8), since the block's gaps need them |

## Later round: load limits, slices and the block's loads

| id | finding (short) | covered by | state |
|---|---|---|---|
| K1 | The load check ignored what a capacitance couples to | The sweep states limits in four classes, ground (both rails and each alone), pair, each power-clock and the stage before (bench/load_sweep.tcl, `make loads`, docs/loads.md); bench/load_check.tcl sorts every extracted capacitor of a rail by the node at its other end, with tcltest cases per class (tests/test_load_check.tcl: a net just under and just over each class, a rail-to-rail capacitor counted as pair, a rail to its own phase as phi_own, a net over its pair limit but under its ground limit reported over); signoff rows at each stated 100 MHz limit on the load decks (signoff/load_limits.toml) | load side done (runs named in docs/loads.md); the block's own bench is open (brief:bench:block_mul2x2, issue 19) |
| K2 | The load check would force widening where the bench passes | bench/load_check.tcl reports and exits 1 on a net over; it changes nothing, and docs/loads.md says the correctness bench on the extracted layout decides | holds for the check; the slice and block benches that decide are open (issues 18, 19) |
| K3 | max_capacitance had no frequency | every limit is stated at 25, 50 and 100 MHz (docs/loads.md, tech/load_limits.txt); max_capacitance is the 100 MHz class (a) figure plus the deck's fan-out | limits done; the Liberty PHI index is open (brief:views:liberty, issue 20) |
| K4 | The slice vectors skipped the cycles that fail | the locked mul2x2_pairs row (256) | open (no slice yet, issue 18) |
| K5 | A buffer as a repeater breaks the phase order | block/phase_check.tcl on every netlist; docs/sizing.md | open (no slice yet, issue 18) |

A finding of the load sweep that belongs beside L2: the de Bruijn order holds every ordered
pair of input combinations but not every pair of consecutive changes. elr_pfal_xor2_1 at ss
and 100 MHz passes the section 7.1 deck (2.56 %) and fails with no load in the order of
flips (19.0 % in 3 -> 1 after 2 -> 3), through charge left on the inner node fb_b_n
(docs/loads.md). The load deck's ss rows of xor2_1 fail at 0 fF and stand in signoff/pending.

## Third round: the routed block after extraction

| id | finding (short) | covered by | state |
|---|---|---|---|
| M1 | The routed block computes wrongly after extraction | correct_block_mul2x2 at tt and ss (locked rows block_mul2x2_*), routing rules, the LVT option | the LVT option is built: elr_pfal_lvt_buf_1, _and2_1 and _xor2_1 pass signoff's drawn checks, logic and their nine correctness rows at tt and ss, with the Wait plateau at ss 0.43 to 0.50 V against 0.67 to 0.69 V (docs/sizing.md, docs/datasheet.md); the block's bench is open (elramp:spec:block_mul2x2_*) |
| M2 | A _2 drive does not help | docs/sizing.md runs | open (issues 18, 19) |
| M3 | Signing off every stated load on the full bench blows the CI budget | each gate's load deck runs the flips only (and2: 6 cycles in place of 16), with one chain copy per class, so a gate and corner take one run; its time is in docs/ci-budget.md. The short and full decks agree on buf_1's ss limit with both rails loaded: 3.36 fF passes (residual 4.295 % in both), 3.67 fF fails (10.268 % in both) (docs/loads.md) | done |
| M4 | A stated load signed off on `wrong` alone passes a gate that fails | every run in signoff/load_limits.toml has a row on `wrong` and a row on `residual_pct` | done |
| M5 | Blanket routing rules do not route | the block's routing log and load check before and after | open (issue 19) |
| M6 | A growing block outruns its locked rows | each step that adds outputs adds their bench and rows | open (issues 19, 9 to 11 of the plan's order) |
| M7 | The block as a cell needs keys the plan left out | signoff drc, lvs, pex on the block cell | open (issue 19) |

## Second review (issue 6)

Cases from a second reading of the plan, each tried with the shortest simulation that would
show it, and entered here where it held.

| case | held? | run | state |
|---|---|---|---|
| 1. No load limit: a gate that passes at fan-out 1 can latch wrong values at 100 MHz with modest wiring | yes, at ss | `tclsh bench/probe_load.tcl` (deck bench/probe_load_buf.sp), 2026-12-20, this session's machine, on the extracted elr_pfal_buf_1 of commit d9cf561: stage 3 of a four-phase buffer chain at 100 MHz, a load CL on each output. ss: passes up to 3 fF, residual 18 % at 4 fF, wrong values from 10 fF; tt: passes up to 25 fF, residual 13 % at 30 fF, wrong from 50 fF. Fan-out 1 alone passes at both corners. The extracted output node carries 0.65 fF of wiring. | done: superseded by the load sweep of issue 15 (docs/loads.md), which reproduces the probe's figures on the extracted buf_1 with both rails loaded: ss 3.36 fF passes and 3.67 fF fails (the probe: 3 passes, 4 fails; on a 0.1 fF grid 3.4 passes, 3.5 fails), tt 26.9 fF passes and 29.3 fF fails (the probe: 25 passes, 30 fails). The probe (bench/probe_load.tcl, probe_load_buf.sp, probe_load_verdict.tcl), its reader of the locked limits (bench/spec_limits.tcl) and its tests were removed; the sweep judges each probe with bench/judge_correct.tcl, whose cases are in tests/test_correct.tcl, and its pass rule has cases of its own (tests/test_loads.tcl). brief:figure:max_capacitance and brief:tests:probe_load_judge are gone from signoff/pending; max_capacitance is in tech/load_limits.txt for the characteriser |

## Checks left to signoff (issue 8)

The project's own code no longer re-makes what `signoff` checks. What was removed, and the
signoff check that covers it:

| removed | covered by |
|---|---|
| Magic DRC run and report in layout/build.tcl; tests/test_layout.tcl's report test and drc-CELL | signoff drc (the kit's KLayout deck and Magic's full rules, row cells between taps) |
| tests/test_layout.tcl lef-macro-CELL (LEF size, site, class, symmetry) | signoff lef (size, site, rails, pins on their nets, all metal covered) and rebuilt |
| tests/test_extracted.tcl devices-CELL and ports-CELL (extracted device count, W, L, ports) | signoff lvs (devices and sizes within 1 %, ports, port order as the LEF's) |
| tests/test_models.tcl truth-CELL and its four broken copies (model truth tables); tests/test_schematics.tcl truth-CELL and swapped-inputs (schematic truth through a PHI ramp) | signoff logic (the extracted transistors against the Verilog model at tt and ss); the AND2 swap becomes R8's [[fault]] (issue 3) |

Kept, as the project's own rules that signoff does not make: signal pins on li1 on the
routing grid, the PHI bar's span from the bus tracks, areaid.standardc and the PR boundary on
the cell box, the template's met1 rails and n-well band (tests added), the library's port
order in LEF, schematic and model (a model copy with swapped, misdirected or missing ports
fails), and the R5 sizes and section 2 transistor counts of the schematics (an L one grid
step below the template now fails too). The extracted netlists keep one test: each loads in
ngspice at tt.

PHI's LEF pin (issue 8): the PIN is the met2 bar alone, its li1 and met1 in OBS
(layout/lef_rewrite.tcl, tests/test_lef.tcl, which also reads every LEF with OpenROAD and
fails on any warning). USE stays CLOCK: in a trial on OpenROAD 26Q2 (32 buffers on one PHI
net, a throw-away Liberty with PHI as a clock pin, not committed) clock_tree_synthesis
buffered the PHI net with USE CLOCK, SIGNAL and POWER alike, because link_design takes the
pin's type from Liberty, and POWER dropped PHI from write_verilog. No LEF USE keeps a clock
tree off a power-clock; the block flow must (set_dont_touch stopped it in the same trial),
which the pending row brief:block:mul2x2 says.
