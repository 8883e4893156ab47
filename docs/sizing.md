# Sizing record

This record lists each device widened beyond the template's sizes (requirement R5 of
architecture section 1: nfets W 0.36 um, latch pfets W 0.42 um, all L 0.15 um), with the run
that failed and the run that passed. The rule follows architecture sections 7.1 and 7.2. We
widen only the device whose failure the waveforms show, by the least step that passes, in
schematic and layout together. The bench, its frequency and its limits stay as they are.

## elr_pfal_xor2_1: nfet strips 0.36 to 0.385 um

**Failing run.** `signoff run signoff/elramp.toml` at commit 7316659, 2026-12-20, on an
8-core machine: correct_xor2_1 at ss (1.6 V, 100 C, 100 MHz) gave `wrong = 3`,
`residual_pct = 100.152`. The judge's lines (build/signoff/elramp/spec/correct_xor2_1/ss/post.log
of that run) name the cycles: 11 (combination 1 -> 3), 14 (2 -> 3) and 15 (3 -> 3) hold OUT
at 1.601 V where 0 is due; cycle 4 (0 -> 2) is right at mid-Hold but its old rail is still
at 0.808 V when the judged window opens (50.5 % of VCLK). At tt the same deck passed
(`residual_pct = 0.008`). buf_1 and and2_1 passed at both corners.

**What the waveforms show.** A study ran by hand on 2026-12-20, on an 8-core machine, on
copies of the extracted netlist of commit 9ca08df (the same xor2 layout as 7316659). It used
the section 7.1 arrangement at ss with the gate's inner nodes probed. Its decks stayed in a
scratch folder and are not committed, so their command is not recorded.
E0 is the start of PHI3's Evaluate, H0 the start of its Hold.

- The inputs are not the cause: a2, a2_n, b2 and b2_n stand at 1.39 to 1.57 V at E0 and
  at 1.60 V from E0 + 0.25 ns to H0, in failing cycles as in passing ones.
- The new high rail comes through two 0.36 um tree nfets in series, acting as a source
  follower: the inner node f_a reaches 0.74 V when PHI3 is at 1.28 V and 0.81 V at H0,
  and OUT follows about 0.04 V below it.
- The old high rail starts from its Wait plateau (0.59 V at E0) and coupling lifts it to
  0.71 V in the failing cycles (every change into A = 1: 0 -> 2, 1 -> 3, 2 -> 3), 0.67 V in
  the others. So the latch starts Hold balanced:

| cycle | new high rail at H0 (V) | old high rail at H0 (V) | outcome |
|---|---|---|---|
| 4 (0 -> 2) | 0.806 | 0.802 | resolves 2.31 ns into Evaluate; old rail below 5 % only 0.61 ns into Hold |
| 11 (1 -> 3) | 0.798 | 0.809 | old value kept |
| 14 (2 -> 3) | 0.791 | 0.817 | old value kept |
| passing cycles | 0.98 | 0.60 | settled 0.12 to 0.17 ns into Hold |

**One group at a time.** The same study, each device group's W edited in a copy of the
extracted netlist (ad, as, pd, ps scaled with it), every cycle judged at ss:

| group widened | W (um) | ss: wrong, worst residual | tt |
|---|---|---|---|
| none | 0.36 | 3, 100 % | passes |
| the eight tree nfets | 0.38 | 0, 3.9 % | passes |
| the eight tree nfets | 0.40 / 0.42 / 0.48 | 0, 0.7 / 0.5 / 0.0 % | passes (0.42, 0.48) |
| tree nfets on the PHI side only | 0.42 / 0.48 | 0, 16.7 % / 0, 0.2 % | |
| tree nfets on the output side only | 0.42 / 0.48 | 0, 11.3 % / 0, 4.5 % | |
| latch nfets (the waveforms do not point there) | 0.42 / 0.48 / 0.54 / 0.64 | 4 / 4 / 5 / 8 wrong | |
| the PHI2 input buffers, every device | 0.42 / 0.48 / 0.54 | 5 wrong each | |
| latch pfets | 0.48 / 0.54 / 0.64 / 0.84 | 0, 0.3 / 0.0 / 0.0 / 0.0 % | passes (0.48) |

Widening the latch nfets or the input buffers makes it worse, which confirms that neither is
the cause. Wider latch pfets also pass, but the waveforms show the tree's slow rise as what
fails, so the tree is the device widened.

**Least step.** Runs by hand on 2026-12-20, on an 8-core machine, on copies of the
extracted netlist of commit 8b978c0, on the 0.005 um manufacturing grid. The tree's W was
edited in the copy, and the generated deck was run at ss (`tclsh bench/gen_correct.tcl DIR
elr_pfal_xor2_1 --corner ss`, its include pointed at the copy, then bench/judge_correct.tcl):

| eight tree nfets | 0.37 | 0.375 | 0.38 |
|---|---|---|---|
| ss residual_pct (wrong = 0 in each) | 30.483 | 12.277 | 4.109 |

**What can be drawn.** The tree's devices share one diffusion strip with the latch nfet
N1. A strip whose edge steps between N1 and the tree cannot keep both rules at the step: the
first tree gate needs 0.25 um of diffusion beyond it (poly.7), which reaches within
0.03 um of N1's poly endcap, where poly.4 asks 0.075 um. A first layout with the tree
alone at 0.38 um failed signoff's drc on poly.7 at exactly that step. So the whole strip is
widened, N1 with it. The strip's top already sits at the n-well spacing limit (diff/tap.9),
so it grows downward, and the poly contacts of the row below the strip drop by the same
amount to keep licon.14; their li1 reaches up to the pins, which stay on the routing grid.
The cell stays 6 sites wide.

| whole nfet strip (tree and latch nfets) | 0.38 | 0.385 | 0.39 |
|---|---|---|---|
| ss residual_pct, extracted netlist of 8b978c0 with W edited | 6.013 | 2.034 | 0.955 |
| ss residual_pct, drawn and extracted | 7.319 | **2.557** | |

The drawn 0.38 um strip is a trial of commit 9c3a5f3 with `xor2_nfet_width` set to 0.38 in
tech/elramp.tcl and the schematic to match (`make all`, then
`signoff sim signoff/elramp.toml correct_xor2_1 --corner ss`, 2026-12-20, an 8-core
machine). It failed (wrong = 0, residual 7.319 %).

**Passing run.** `signoff run signoff/elramp.toml` at commit 9c3a5f3, 2026-12-20, on an
8-core machine: drc, abutment, lvs, pex, lef and logic pass for all cells, and
correct_xor2_1 gives `wrong = 0`, `residual_pct = 2.557`, `pairs = 16` at ss and
`wrong = 0`, `residual_pct = 0.008` at tt; delay_ps 1169.7 at ss, 299.8 at tt. The 10
nfets of the cell extract as sky130_fd_pr__special_nfet_01v8 W 0.385 um (its bins reach
0.42 um; Magic extracts 0.42 um itself as sky130_fd_pr__nfet_01v8, whose ss model
warns of a negative Eta0 from 0.42 to 0.46 um, a reason to stay below 0.42 um).

**What it leaves.** At 0.385 um the gate holds little added load at ss: in the study,
the tree at 0.38 to 0.42 um failed with 1 fF more on each output, and only a whole strip at
0.48 um (a wider device, sky130_fd_pr__nfet_01v8, with the n-well moved up in every cell)
held 3 fF, as elr_pfal_buf_1 does. A stronger xor2 is a _2 drive, not this cell.

**What the load sweep found.** With no load at all, the cell fails at ss and 100 MHz when
two output changes come back to back (3 -> 1 after 2 -> 3: 19.0 % residual), through charge
left on the F-bar tree's inner node fb_b_n (docs/loads.md). The section 7.1 deck passes
because its de Bruijn order never has that history. The wider strips and trees tried in the
next section were not kept, so no device of this cell was changed. The LVT latch option below
passes, and the load deck's ss row stands in signoff/pending.

## elr_pfal_xor2_1 in a chain: three attempts, none kept

**The bench.** chain_xor2_1 (bench/gen_correct.tcl `--bench chain`) puts a third
elr_pfal_buf_1 on PHI4 ahead of the two input buffers, so that the buffer driving the gate has
PFAL inputs with a Wait plateau, as every driver in a design has. It drives every ordered
triple of the four combinations (66 cycles). Its rows are chain_xor2_1_wrong, _residual and
_triples at tt and ss. The mismatch rows, mismatch_xor2_1_wrong and _residual over 64 samples
at tt, run the same chain over the de Bruijn order and then the flips (25 cycles), which keeps
CI within its hour (signoff/elramp.toml).

**Failing runs.** `signoff sim signoff/elramp.toml chain_xor2_1` on the layout of e44dadd
(nfet strip 0.385 um), 2026-12-21, an 8-core machine:

| point | wrong | residual_pct | delay_ps | plateau_v |
|---|---|---|---|---|
| ss | 12 | 100.16 | 1191.2 | 0.690 |
| tt | 0 | 0.008 | 493.9 | 0.802 |
| tt, 64 mismatch samples (`--samples 64`) | sample 62: 2 (0 -> 1 and 3 -> 1, A = 0, B = 1 due); the other 63: 0 | up to 100.09 | 302 to 1107.6 | |

The same chain over the de Bruijn pairs order passed all 64 samples. Over the de Bruijn order
and then the flips (mismatch_xor2_1, `signoff sim ... --samples 64` at commit 7bed494 with
that bench added) sample 62 fails with 1 wrong (3 -> 1) and 100.089 %, and the other 63 pass,
so the mismatch rows run that order. In the wrong cycles the old high rail, lifted from its Wait plateau, keeps the
latch: the latch nfet on the new high rail has the old rail (0.69 V at ss, 0.80 V at tt) on
its gate and pulls against the two series tree nfets that raise the new rail.

**Attempt 1: the whole strip within special_nfet_01v8's bins.** `xor2_nfet_width` 0.40 and
0.41 um, drawn, schematic to match, the LVT twin kept at 0.385 um (trial clones of c929b0d,
`make layout extract decks`, then `signoff run --only drc,lvs,pex,lef` and `signoff sim`,
2026-12-21, an 8-core machine). drc, lvs, pex and lef passed.

| strip (um) | chain ss: wrong, residual_pct | chain tt: delay_ps |
|---|---|---|
| 0.40 | 4, 100.13 | 552.9 |
| 0.41 | 4, 100.13 | 612.8 |

At 0.41 um, nine of the mismatch samples of attempt 2 (seeds 4, 10, 15, 37, 47, 52, 55, 59
and 62) on an edited copy of the 0.385 um extraction gave 16 wrong at seed 62 and 1 at seed
47.

**Attempt 2: the whole strip as sky130_fd_pr__nfet_01v8.** Magic extracts an nfet of W
0.42 um and more as nfet_01v8, so the schematic names it. Drawn as attempt 1:

| strip (um) | drc, lvs, pex, lef | chain ss: wrong, residual_pct | chain tt: delay_ps, plateau_v |
|---|---|---|---|
| 0.48 | pass | 0, 1.537 | |
| 0.50 | pass | 0, 0.226 | 683.7, 0.816 |
| 0.52 | pass | 0, 0.014 | 689.8, 0.819 |
| 0.55 | li.3 fails: the row below the strip drops into the VGND rail's li1 | 0, 0.011 | |

At 0.50 um the 64-sample mismatch run at tt failed in 34 samples (wrong up to 11, every one
in a change into combination 0 or 1), against 1 sample at 0.385 um. The gate computes at ss
but no longer at tt. The same nine seeds on edited copies of the 0.385 um extraction
separate the groups, though the draws differ once a device's model changes:

| devices at 0.50 um as nfet_01v8 | failing seeds of nine |
|---|---|
| none (0.385 um) | 1 (seed 62) |
| tree and latch nfets | 7 |
| the eight tree nfets | 2 |
| the two latch nfets | 3 |

**Attempt 3: the tree's series order.** Each tree's second path is turned round on an edited
copy of the 0.385 um extraction (the gates of XFB_B_N and XFB_A_N swapped, and of XF_B and
XF_A_N), so that every input off the tree joins one inner node to the output rail in place
of two or none. The ss chain gave 22 wrong; the nine seeds at tt gave 11 wrong at seed 62
and 0 at the others, with delays 401 to 767 ps. The layout could not keep its three poly
crossings with that order, so it was not drawn.

**Other edits, ss chain, none passing.** On copies of the 0.385 um extraction: the tree at
0.415 um (special_nfet_01v8's last width below 0.42 um) with the latch nfets at 0.385 or
0.36 um, 4 wrong each; the latch pfets at 0.55, 0.64 or 0.84 um, 2, 2 and 0 wrong (0.84 um
leaves 23.3 %); the strip at 0.41 um with pfets at 0.64 or 0.84 um, 2 wrong each; the tree
at 0.415 um, latch nfets 0.36 um and pfets 0.64 um, 0 wrong and 52.3 %. A tree alone wider
than the latch nfets also needs a step in the strip, which the first widening could not
draw (above).

**What stands.** No attempt meets the chain rows at ss without failing the mismatch rows at
tt, so the cell stays at 0.385 um and the four rows stand in signoff/pending with these
figures. elr_pfal_lvt_xor2_1 passes the same chain at ss (wrong 0, 0.006 %, delay 691.6 ps,
plateau 0.530 V; the chain deck by hand on `make extract`'s netlists at c929b0d) and is the
library's XOR2 for a design that must compute at ss.

## The LVT latch option: elr_pfal_lvt_buf_1, _and2_1 and _xor2_1

**Why it exists.** The first routed block (architecture section 2, design review M1 and M2)
computes wrongly after extraction. In Wait the rail that was high floats on the |Vth,p|
plateau with its cross-coupled nfet already on, and coupling or load on either rail decides
the next Evaluate's race. Architecture section 2 reports runs on edited copies of that
block's extracted netlist, made outside the project. LVT latch pfets alone made tt 100 MHz
and ss 50 and 25 MHz correct, and together with keeping the rails apart ss 100 MHz too,
where doubling every device corrected nothing.
So the option is a second family with the standard cells' trees, nfets and sizes (xor2's
0.385 um strips included) and latch pfets sky130_fd_pr__pfet_01v8_lvt W 0.42 um, L 0.35 um,
the kit's least LVT length.

**What was drawn.** The generator takes the latch as a parameter (`elr::latch`,
layout/pfal.tcl; the length is `lvt_latch_length` in tech/elramp.tcl). The latch gate is
widened over the pfet away from the drain, which stays on the output's spine, so the PHI
contact moves 0.20 um outward. Each strip then needs 0.46 um from the cell side to its
first column, and every cell takes one more site. Moving the drain instead does not fit.
This was worked out from the drawing's coordinates, not drawn and checked. In the buffer the
drain's diffusion comes within 0.02 um of the other latch gate's poly contact, in xor2 it
runs into the carried B_N poly, and in and2 its li1 comes within 0.125 um of A's row.
With one more site the spine falls between two grid columns, so each output pin sits on a
short li1 stub from the spine to a grid column where a slice's mcon and met1 pad clear the
cell's PHI straps (docs/datasheet.md, Pins). Magic grows the LVTN layer 0.18 um around
each LVT gate; it stays 0.25 um inside the cell sides, so LVTN keeps lvtn.3b's 0.235 um from
a standard neighbour's pfet diffusion and lvtn.2's 0.38 um from an LVT neighbour's LVTN.

| cell | sites | standard cell's sites |
|---|---|---|
| elr_pfal_lvt_buf_1 | 4 | 3 |
| elr_pfal_lvt_and2_1 | 5 | 4 |
| elr_pfal_lvt_xor2_1 | 7 | 6 |

**What it bought.** The section 7.1 bench on the extracted netlists at 100 MHz, each family
with its own buffers as drivers and load, gives the figures below.

| gate | plateau_v tt, standard / LVT (V) | plateau_v ss (V) | delay_ps tt | delay_ps ss | residual_pct ss |
|---|---|---|---|---|---|
| buf_1 | 0.751 / 0.468 | 0.671 / 0.434 | 82.3 / 83.9 | 744.1 / 385.8 | 0.024 / 0.027 |
| and2_1 | 0.753 / 0.483 | 0.675 / 0.453 | 159.9 / 136.9 | 952.5 / 505.2 | 0.025 / 0.029 |
| xor2_1 | 0.763 / 0.563 | 0.690 / 0.503 | 299.8 / 191.2 | 1169.7 / 662.4 | 2.557 / 0.007 |

Runs: `signoff sim signoff/elramp.toml correct_* correct_lvt_* --corner tt` and
`--corner ss` at commit edf04bb, 2026-12-20, on an 8-core machine.

The plateau falls by 0.24 V at ss for buf_1 (0.671 to 0.434 V), close to the 0.22 V the
schematic study of section 2 found (0.62 to 0.40 V). The ss delay halves, since the latch
pfets conduct from a lower PHI. Load limits of both families are in docs/loads.md.

## elr_mul2x2: wiring first, then the LVT latch

The 2x2 multiplier slice (docs/slices.md) computes at tt but not at ss at 100 MHz. Every run
below is correct_mul2x2 on signoff's extraction of a trial layout of the slice, 256 ordered
vector pairs, on 2026-12-21 on an 8-core machine: `signoff sim CONFIG correct_mul2x2 --corner
C`, where CONFIG is a copy of signoff/elramp.toml whose slice cell points at the trial's
layout. The routes come from the slice route planner (layout/slices/plan), with the settings
given; the planner as committed in 4335552 writes trial G's routes.

| trial | wiring | tt wrong / residual | ss wrong (m1/m2/m3) / residual |
|---|---|---|---|
| first layout (7067f14) | routes of an earlier, uncommitted copy of the planner | 0 / 0.013 % | 150 (86/48/16) / 100.27 % |
| A | opposite phase weighted 0.25, adjacent 6, phase 2, seed 5 | not run: Magic DRC, three met2 notches | not run |
| B | as A, seed 2 | 1 / 100.1 % | 158 / 100.20 % |
| C | opposite phase weighted 1.0, same-stage rails 0.5, adjacent 6, seed 5 | 0 / 0.031 % | 153 (89/48/16) / 100.25 %; a met2 hole (KLayout m2.7), set aside |
| D | weights of C, adjacent 8, phase 2, seed 2 | 0 / 0.013 % | 187 (123/48/16) / 100.29 % |
| E | as D, seed 4 | not run | 171 / 100.33 % |
| H | as D, phase 3 | not run | 281 / 100.40 % |
| G (committed, 4335552) | as D, seed 7 | 0 / 0.013 %, delay 545 ps | 161 (97/48/16) / 100.22 % |

The ss failures start in the PHI1 gates: probed by hand on a copy of the ss deck (ngspice,
first layout), pp01 was wrong in all 64 cycles where it is due 1 (0.50 to 0.60 V against
0.95 to 1.06 V on pp01_n at the start of Hold), pp10 in 11, and pp00 and pp11 were right but
above 5 % on the rail due low in 97 cycles each. pp01 ran 7.4 um on met3 beside the PHI3 bus
(0.82 fF, which the load check puts over its 0.459 fF opposite-phase limit). m2 and m3 never
reached 1 at ss even from right inputs. Trial G takes pp01 off PHI3 (0.42 fF) and m3_n off
PHI1 (0.76 to 0.03 fF), yet m2 and m3 still fail in every cycle that is due 1, and xor2_1 has
no load limit at ss at all (docs/loads.md). So wiring alone does not make the slice compute
at ss.

The LVT latch does, on edited copies of the extracted netlist (latch pfets changed to
sky130_fd_pr__pfet_01v8_lvt, L 0.35 um, in copies of the ss deck; runs by hand, outside the
project):

| wiring | LVT in the PHI2 gates | LVT in the PHI1 gates | LVT in all eight gates |
|---|---|---|---|
| first layout | 54 wrong | not run | 3 wrong |
| C | not run | not run | 0 wrong, 0.067 % |
| D | not run | not run | 0 wrong, 0.116 % |
| G | 58 wrong, all m1 | 160 wrong | 0 wrong, 0.038 % |

No wider drive was tried. To draw the LVT slice, each LVT cell needed an output pin that the
array's mcon and met1 pad can reach: in each, one output's label point lay too close to the
cell's own PHI strap on met1 (lvt_and2_1 OUT_N at (1.15, 3.91) um and lvt_buf_1 OUT at (1.15,
1.53) um 0.08 um from it, lvt_xor2_1 OUT at (1.15, 1.19) um over it). The P1 strap next to such
a pin is now raised 0.06 um off the pfet's contact row (`raised_strap_y` in tech/elramp.tcl),
lvt_xor2_1's OUT moved to (1.15, 1.53) um, and its B to the row above its strip (2.07, 1.53
um), where the A_N jumper and the N1 strap leave it a way out (docs/datasheet.md, Pins). A
first try that moved the buf and xor2 outputs past the PHI bar, to x = 1.61 um, was clean in
DRC but failed the LVT load rows at ss (buf 28.6 %, and2 33.3 %): those rows sit where 0.02 fF
more coupling turns under 5 % into over 28 %. After the 0.06 um raise, in CI's run at 6d04532,
the LVT gates' correctness rows pass as before and all LVT load rows but one: lvt_xor2_1's at
ss leaves 5.695 % (limit 5; its stated limits come from the sweep on the earlier layout, and
the row waits in signoff/pending for a new sweep).

The slice with all eight gates LVT, routed by the planner with seed 9 (seeds 2 to 8, 10 and 11
left conflicts, seed 1 a met3 spacing error, seed 12 was clean and gave 0 wrong and 1.209 % at
ss), computes at both corners: at 6d04532, tt 0 wrong and 0.013 %, ss 0 wrong and 0.100 %
(docs/slices.md). The bench's drivers and loads stay elr_pfal_buf_1.
