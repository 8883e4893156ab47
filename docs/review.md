# Review table

The design review of the plan read the architecture in three
rounds and named each fault it found. Every finding is listed here with the test or run that
covers it and its state. An open row names the signoff/pending row or the step of
architecture section 13 that will close it, and the docs the rows point to hold the detail.

## First round

Three readings hunted faults in ordinary operation (O), at limits and mode changes (L) and in
the budgets (B).

| id | finding | covered by | state |
|---|---|---|---|
| O1 / L4 | The middle VPWR rail cannot be strapped by pdngen's followpins, and a VPWR via stack at mid-row would sit beside buses at 2.38 and 3.06 um | The cells carry no met3 and no VPWR via, and every PHI bar covers the span that the four bus tracks ask (tests/test_tech.tcl, tests/test_layout.tcl). The block draws its rails as met1 stripes, puts its via stacks inside elr_tap_2 columns and leaves 2.38 and 3.06 um free (docs/block.md). | Done. The routed check passed (LVS 66 devices, Magic and KLayout DRC clean, every row cell used) in `signoff run` at commit 70f2361 on 2026-12-20 on an 8-core machine, and again on the block sources of 7365c68 (docs/block.md, Checks). |
| O2 | Both outputs three-state in Wait is not what the circuit does | signoff logic at tt and ss on the extracted cells, with `legal` dual-rail pairs, `levels` above the measured Wait plateau and four-phase `vectors` (docs/datasheet.md, Wait plateau and logic levels). The models drive OUT = q & PHI and OUT_N = !q & PHI. | Done. Logic passed 13 of 13 items in `signoff run` at commit cf39edd on 2026-12-20 on an 8-core machine. It shows function at the protocol's edge rate, and L2's bench covers 100 MHz. |
| O3 / L1a | The Liberty transition index was the full ramp, not the 20-80 % time | signoff arcs, and one hand-run deck per arc kind | Open until the characteriser (brief:views:liberty, elramp:arcs). |
| O4 | PHI energy was to be a `tool:` row | `[models] differs` for energy and capacitance, and the project's own PHI energy check | Open until the characteriser and the energy study (elramp:liberty, brief:study:energy). |
| L1b / B4 | The Liberty index covered ramps where the gates fail, and stopped short of 1 MHz | characteriser tests and signoff arcs at ss | Open until the characteriser (brief:views:liberty, elramp:arcs). |
| L2 | The correctness bench judged few transitions | bench/gen_correct.tcl orders each gate's inputs in a de Bruijn sequence and takes the expected outputs from the Verilog models, and bench/judge_correct.tcl judges every cycle after the first (tests/test_correct.tcl). The locked rows `*_pairs` ask for 4, 16 and 16 pairs, and the AND2 swap is a [[fault]]. | Done. `signoff run` at commit cf39edd met all nine rows at tt and ss (docs/datasheet.md, Correctness), after xor2_1's nfets were widened (docs/sizing.md). The AND2 swap (tests/faults/and2_swap_a_bn.patch) is caught by and2_1_wrong, with 4 wrong at each corner. |
| L3 | A gate on the wrong phase passes every check | block/phase_check.tcl (R18), run by `make phase-check` on every build, demands that each gate input come from one phase earlier (docs/block.md, Checks). tests/test_phase_check.tcl fails PHI1->PHI1, PHI1->PHI3 and PHI1->PHI4 and passes PHI4->PHI1, and the re-phase [[fault]] moves one gate. | Done. The block passes (8 gates, 30 inputs judged), and the fault is caught in `signoff run` (docs/block.md, Checks). |
| L5 | eta could be published where the circuit is wrong | the study decks print `wrong` and `residual_pct`, and eta is given only where both designs are correct | Open until the study (brief:study:eta). |
| B1 | The 256-pair study does not fit CI and would run three times | CI gates only A-against-B agreement and correctness at 100 MHz at tt, and `make` runs no bench | Holds so far, since `make` runs no bench (Makefile). The study is open (brief:study:*). |
| B2 | Characterisation would take about 21 minutes per corner | docs/ci-budget.md times | Open until the characteriser (architecture section 13, step 8). |
| B3 | The CI budget had 3 minutes of margin and left costs out | docs/ci-budget.md, each stage measured on 2 cores with taskset | Every stage built so far is measured (docs/ci-budget.md). |
| B5 | Work order and item sizes did not fit | work taken in the order of architecture section 13 | Holds. Steps 1 to 5 were built in order, and elr_fill_1 and elr_fill_2, planned with the later cells, came with the routed block because its gaps need them. |

## Later round: load limits, slices and the block's loads

| id | finding | covered by | state |
|---|---|---|---|
| K1 | The load check ignored what a capacitance couples to | bench/load_sweep.tcl (`make loads`) states each output's limits in four classes, and bench/load_check.tcl sorts every extracted capacitor of a rail by its other node (docs/loads.md, tests/test_load_check.tcl). signoff/load_limits.toml signs off each 100 MHz limit. | Load side done (docs/loads.md names the runs). The block's own bench is open (brief:bench:block_mul2x2). |
| K2 | The load check would force widening where the bench passes | bench/load_check.tcl reports and exits 1 on a net over, and changes nothing. The correctness bench on the extracted layout decides (docs/loads.md). | Holds for the check. The slice and block benches that decide are open (elramp:spec:mul2x2_*, elramp:spec:block_mul2x2_*). |
| K3 | max_capacitance had no frequency | every limit is stated at 25, 50 and 100 MHz, and max_capacitance is the 100 MHz ground figure plus the deck's fan-out (docs/loads.md, tech/load_limits.txt) | Limits done. The Liberty PHI index is open (brief:views:liberty). |
| K4 | The slice vectors skipped the cycles that fail | correct_mul2x2 drives the 16 vectors in a de Bruijn order (bench/gen_slice.tcl), so the judge counts 256 ordered pairs; tests/test_slice_bench.tcl cuts the order short (255 pairs) and leaves a vector out (15 vectors) | Done: mul2x2_pairs (256) and mul2x2_vectors (16) pass at tt and ss in CI (docs/slices.md). |
| K5 | A buffer as a repeater breaks the phase order | `make phase-check` runs block/phase_check.tcl on the slice's netlist (block/mul2x2.v, linked by block/netlist_odb.tcl) as well as on the routed block; the slice adds no repeater | Holds: the check passes (8 gates, 30 inputs); no repeater was tried (docs/sizing.md). |

The load sweep found a gap beside L2. The de Bruijn order holds every ordered pair of input
combinations but not every pair of consecutive changes, and elr_pfal_xor2_1 at ss and
100 MHz passes the section 7.1 deck yet fails with no load in the order of flips (docs/loads.md).
Its ss load rows stand in signoff/pending (elramp:spec:load_xor2_1_residual_pct_ss).

## Third round: the routed block after extraction

| id | finding | covered by | state |
|---|---|---|---|
| M1 | The routed block computes wrongly after extraction | correct_block_mul2x2 at tt and ss (locked rows block_mul2x2_*), routing rules and the LVT option | The LVT option is built and passes signoff's drawn checks, logic and its nine correctness rows at tt and ss (docs/sizing.md, docs/datasheet.md). The slice, drawn with its rails apart, computes at tt; at ss it computes only with the LVT latch in all eight gates, which it now uses (docs/slices.md, docs/sizing.md). The block's bench is open (elramp:spec:block_mul2x2_*). |
| M2 | A _2 drive does not help | docs/sizing.md, the slice's runs | Holds for the slice: it was not widened. Rerouting did not fix ss in six trials, and the LVT latch in all eight gates did (0 wrong at ss in CI at 6d04532). |
| M3 | Signing off every stated load on the full bench blows the CI budget | each gate's load deck runs the flips only, with one chain copy per class, so a gate and corner take one run (docs/ci-budget.md). The short and full decks give the same residuals at buf_1's ss limit (docs/loads.md, Second measures). | Done. |
| M4 | A stated load signed off on `wrong` alone passes a gate that fails | every run in signoff/load_limits.toml has a row on `wrong` and a row on `residual_pct` | Done. |
| M5 | Blanket routing rules do not route | the block's routing log and load check before and after | The router's iteration bound is built (Review repairs, item 2). The targeted rules are open (architecture section 13, step 7). |
| M6 | A growing block outruns its locked rows | each step that adds outputs adds their bench and rows | Open (architecture section 13, steps 7, 9 and 11, and the brief:cell:* rows). |
| M7 | The block as a cell needs keys the plan left out | signoff drc, lvs and pex on the block cell | Open until the block's bench (elramp:spec:block_mul2x2_*). |

## Second review

Cases from a second reading of the plan, each tried with the shortest simulation that would
show it, and entered here where it held.

| case | held? | run | state |
|---|---|---|---|
| 1. Without a load limit, a gate that passes at fan-out 1 can latch wrong values at 100 MHz with modest wiring | yes, at ss | `tclsh bench/probe_load.tcl` (deck bench/probe_load_buf.sp) on the extracted elr_pfal_buf_1 of commit d9cf561, 2026-12-20, an 8-core machine (figures below) | Done. The load sweep (docs/loads.md) superseded the probe and brackets the same limits, and the probe is gone (Review repairs, item 1). |
| 2. elr_pfal_xor2_1 fails when its driver has PFAL inputs | yes: 12 wrong at ss, 1 of 64 mismatch samples at tt | chain_xor2_1, docs/sizing.md | Open: three widening attempts failed; rows pending; the LVT xor2 passes |
| 3. The standard gates' limits and delays held only with a DC-fed first buffer | yes: lower in a chain | the sweep with a third buffer, docs/loads.md, docs/datasheet.md | Restated; corners and the slice's driver stated; LVT ss rows pending |

The probe loaded both outputs of stage 3 of a four-phase buffer chain at 100 MHz. At ss the
stage passed up to 3 fF, left 18 % of VCLK at 4 fF and latched wrong values from 10 fF. At tt
it passed up to 25 fF, left 13 % at 30 fF and latched wrong values from 50 fF. Fan-out 1
alone passed at both corners, and the extracted output node carries 0.65 fF of wiring. The
load sweep on the same cell with both rails loaded puts the limit between 3.36 fF (passes)
and 3.67 fF (fails) at ss and between 26.9 and 29.3 fF at tt, inside the probe's brackets.
The sweep judges each probe with bench/judge_correct.tcl (tests/test_correct.tcl), and its
pass rule has its own cases (tests/test_loads.tcl). max_capacitance is now in
tech/load_limits.txt for the characteriser.

## Checks left to signoff

The project's own code no longer re-makes what `signoff` checks. What was removed, and the
signoff check that covers it:

| removed | covered by |
|---|---|
| Magic DRC run and report in layout/build.tcl, and tests/test_layout.tcl's report test and drc-CELL | signoff drc (the kit's KLayout deck and Magic's full rules, row cells between taps) |
| tests/test_layout.tcl lef-macro-CELL (LEF size, site, class, symmetry) | signoff lef (size, site, rails, pins on their nets, all metal covered) and rebuilt |
| tests/test_extracted.tcl devices-CELL and ports-CELL (extracted device count, W, L, ports) | signoff lvs (devices and sizes within 1 %, ports, port order as the LEF's) |
| tests/test_models.tcl truth-CELL and its four broken copies, and tests/test_schematics.tcl truth-CELL and swapped-inputs | signoff logic (the extracted transistors against the Verilog model at tt and ss), with the AND2 swap as R8's [[fault]] |

We kept the project's own rules that signoff does not make. These are signal pins on li1 on the
routing grid, the PHI bar's span from the bus tracks, areaid.standardc and the PR boundary on
the cell box, the template's met1 rails and n-well band (with new tests), and the library's
port order in LEF, schematic and model (a model copy with swapped, misdirected or missing ports
fails). The schematics keep the R5 sizes and the section 2 transistor counts, and an L one grid
step below the template fails. The extracted netlists keep one test, which loads each in
ngspice at tt.

## PHI's LEF pin

The PIN is the met2 bar alone, and its li1 and met1 are OBS (layout/lef_rewrite.tcl,
tests/test_lef.tcl, which also reads every LEF with OpenROAD and fails on any warning). USE
stays CLOCK. In a trial on OpenROAD 26Q2 (32 buffers on one PHI net, a throw-away Liberty
with PHI as a clock pin, not committed), clock_tree_synthesis buffered the PHI net with USE
CLOCK, SIGNAL and POWER alike, because link_design takes the pin's type from Liberty, and
POWER dropped PHI from write_verilog. No LEF USE keeps a clock tree off a power-clock, so the
block flow must do it. set_dont_touch stopped it in the same trial, and block/floorplan.tcl
sets every phase net dont_touch.

## Review repairs

Faults found in the project's own code and docs after the rounds above. Each was repaired on
2026-12-21 unless its row gives another date.

| item | fault | covered by | state |
|---|---|---|---|
| 1 | A second judge of a locked limit | The load probe, its verdict script and bench/spec_limits.tcl went with the load sweep. The only reader of signoff/elramp.limits.toml left is bench/corners.tcl (via bench/toml_blocks.tcl), which reads the corners and judges nothing (`grep -rn elramp.limits.toml bench block layout tests`). | Done. |
| 2 | The router's violation count stopped the build | `droute_end_iter` 8 in tech/elramp.tcl bounds the detailed router, and report.txt logs `router_violations` and `placement_violations` without stopping the build, so signoff's routed check judges. A `make block` on a copy of the tree with droute_end_iter set to 1 (the block sources later committed as 7365c68, 2026-12-21) went on past the route stage and reported router_violations 44, and tests/test_block.tcl covers the stored counts. | Done. The block routes clean in iteration 3. |
| 3 | The judge's residual window was tested at one end only | tests/test_correct.tcl judge-window-* put a 0.9 V peak on the rail due low at 9, 11, 89 and 91 % of Hold (0, 50, 50 and 0 %). The old single case put its peak on the rail due high, so it could not fail. | Done. |
| 4 | A listed miss vanished with its test file | tests/all.tcl fails a full run on a listed miss whose file is gone (tests/test_runner.tcl runner-full-file-gone, and runner-full-listed over tests/cases/runner/full) | Done. |
| 5 | One VGND via stack was drawn twice | block/rails.tcl finds tap columns and stack edges in database units, which took the DEF's VGND via1 points from 11 to 10 and VGND's length from 108.8 to 108.2 um (docs/block.md counts it by hand). tests/test_block.tcl holds plain Tcl cases and one OpenROAD run on two rows. | Done. |
| 6 | Kit figures were typed | tech/elramp.tcl reads the via2 size and enclosures and the strap width from the technology LEF's M2M3_PR and M3M4_PR, and the routing tracks from sky130_fd_sc_hd's tracks.info. tests/test_tech.tcl reads the kit files itself and refuses the garbled and missing cases of tests/cases/tech/. | Done. bus_width stays typed with its reason, since no kit figure gives 0.34 um. tap_distance is gone, and docs/block.md cites the kit's LU.2 and LU.3 (15 um). |
| 7 | Logic vectors were typed three times | bench/logic_vectors.tcl writes signoff/logic_vectors.toml, which signoff/elramp.toml includes and signoff's [[rebuilt]] compares (tests/test_logic_vectors.tcl) | Done on 2026-12-20. |
| 8 | The tap and fills were plain CLASS CORE | elr_tap_2 is CLASS CORE WELLTAP and the fills CLASS CORE SPACER. The block still places 6 taps, 25 elr_fill_2 and 1 elr_fill_1, and its stage logs hold no LEF warning. | Done. signoff lef passed 27 of 27 in `taskset -c 0,1 signoff run signoff/elramp.toml` on the block sources of 7365c68 (an 8-core machine pinned to 2 cores). |
| 9 | README did not say where ../shared lives or what to install first | README.md names ../shared and how it is cited, and gives the prerequisites before the commands | Done. |
| 10 | `make test` showed the test results only after every file had run | each test file's result is shown as it ends (tee, flushed per file) | Done. |
| 11 | The docs were hard to follow for a newcomer | The datasheet opens with the template and the cell table and has a run line under each table and a pin table per cell. No doc names an issue number or "this machine", and the review cells are short. | Done. |
| 12 | Comments did not follow the house style | one-line openers and bare labels in bench/, tests/, layout/, block/ and tech/ | Done. |
