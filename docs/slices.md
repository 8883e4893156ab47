# Slices

A slice is a datapath function drawn as one Magic Tcl array of abutted row cells, with its own
signal wiring and met3 phase buses, judged by signoff as a cell with `row = false` and by its
own 256-pair bench on the extracted array (architecture section 7.2).

## elr_mul2x2, the 2x2 multiplier

The slice computes M = A * B for A = a1 a0 and B = b1 b0, every signal a dual-rail pair. Its
netlist is block/mul2x2.v, the same source as the routed block's. The four partial products
pp_ij = a_i & b_j are and2 gates on PHI1. On PHI2 a buffer aligns m0 = pp00, an xor2 gives
m1 = pp10 ^ pp01, and two and2 gates give m3 = pp11 & pp00 and m2 = pp11 & ~pp00. The
complement of pp00 comes from its gate's NAND rail, so m2 needs no XOR (reference paper,
section V-A, eq. 6).

### Counts

Counted from block/mul2x2.v and the cells' schematics, and compared with the reference paper,
section V-A (its copy has lost digits from the transistor count, so that line is read against
ours rather than taken from it).

| figure | block/mul2x2.v | reference paper, section V-A |
|---|---|---|
| gates | 8: 6 elr_pfal_and2_1, 1 elr_pfal_xor2_1, 1 elr_pfal_buf_1 | 8: 6 AND/NAND, 1 XOR/XNOR, 1 Buffer/NOT |
| transistors | 66 (6 x 8 + 12 + 6): 16 pfets, 50 nfets | "6_ transistors (1_ PMOS, 5_ NMOS)", digits lost |
| phases | PHI1 (4 gates), PHI2 (4 gates) | two power-clock phases |
| latency | inputs read on PHI1's rising edge, products valid in PHI2's Hold: two phases | "valid after two power-clock phases" |

The slice's schematic, cells/elr_mul2x2.spice, is written from that netlist as instances of the
cell subcircuits; `tclsh bench/slice_netlist.tcl cells/elr_mul2x2.spice elr_mul2x2
block/mul2x2.v cells/elr_mul2x2.v` compares the two (tests/test_slice_netlist.tcl). Its model,
cells/elr_mul2x2.v, multiplies the inputs taken on PHI1's rising edge and shows the product on
PHI2, independently of the gate models.

### Bench

bench/gen_slice.tcl writes correct_mul2x2 (`make decks`): each input pair from two
elr_pfal_buf_1 stages on PHI3 and PHI4 fed by ideal dual-rail sources, the slice, and one
elr_pfal_buf_1 on PHI3 loading each product pair, at 100 MHz. The 16 input vectors follow a
de Bruijn order of 257 cycles, so that every ordered pair of vectors occurs once after the
first cycle settles. The expected products come from the models (the slice's and the
buffer's) run by iverilog in the same arrangement, read at the middle of each product's
Hold. The latency is given to the generator (2) and checked against the port phases of
block/mul2x2_port_phases.txt, so a product judged one phase early or late stops the generator.
bench/judge_correct.tcl, the section 7.1 judge, prints wrong, residual_pct, vectors and pairs.
The same generator takes the routed block's netlist and latency.

The results below hold with elr_pfal_buf_1 driving the inputs. Driven by elr_pfal_lvt_buf_1,
the slice's own family, as a datapath of such slices would drive it, the slice at ss holds m2
wrong in 3 of 256 cycles (6 -> 5, 9 -> 5 and 11 -> 5: m2 due 1 reads 0): the deck by hand with
the driver buffers swapped, on `make extract-slices`'s netlist at commit b828574, 2026-12-21,
an 8-core machine.

### Layout

layout/slices/elr_mul2x2.tcl places the built row cells (their GDS read as they are) in two
elr_site rows of 25 sites and draws the slice's own wiring with the procedures of
layout/slices/array.tcl, which a wider multiplier or the comparator will call again. Every
gate is of the LVT latch family: drawn with the standard gates, the slice computes at tt but
not at ss (Results below, docs/sizing.md). The schematic names the LVT cells, and
bench/slice_netlist.tcl takes a gate's LVT twin for the netlist's gate.

| item | value |
|---|---|
| row 0 (R0) | elr_tap_2, the four PHI1 gates elr_pfal_lvt_and2_1 (pp00, pp01 flipped, pp11, pp10 flipped), fills |
| row 1 (flipped) | elr_tap_2, the PHI2 gates m0_buf (elr_pfal_lvt_buf_1), m3_and, m2_and (elr_pfal_lvt_and2_1) and m1_xor (elr_pfal_lvt_xor2_1), fills |
| size | 11.50 x 10.88 um = 125.1 um2 (LEF CLASS BLOCK) |
| cells | gates 102.60 um2, taps 10.01 um2, fills 12.51 um2 (the sum of their LEF areas is the array's) |
| phase buses | four met3 buses per row on the bus tracks, a via2 from every gate's PHI bar to its own phase's bus, joined at the left edge by four met4 stripes that carry the PHI1..PHI4 ports |
| supplies | the met1 rails of the abutted cells, joined across the rows by met2 straps in the tap column; VPWR and VGND labelled there |
| signal wiring | li1 stubs, met1 and met2 on the kit's routing tracks, met3 on the tracks the buses leave free; inputs enter at the bottom edge, products leave at the top |
| ports | 22, in the order of cells/elr_mul2x2.spice |

The rows hold 25 sites where their cells need 22 and 23, so that the routes can keep a rail off
the track beside its complement, beside a rail of the stage before and beside its own phase's
bus (the standard gates' rows, which need 19, did not route in fewer than 25 either).
Each route is a list of track points on one layer after another (layout/slices/array.tcl
describes the form). The route block of elr_mul2x2.tcl is written by the slice route planner,
`make slice-routes` (layout/slices/plan, Python 3 with the standard library). It reads the rows
from the slice file, the instances from the schematic, pins and obstructions from lef/ and the
label points from the cells' built GDS, and routes every net on the tracks with a cost on each
neighbour: a rail's complement 1.5, a rail of the stage before or after 1.0, a rail of the same
stage 0.5, its own, the previous and the opposite phase 1.0 and the next phase 0.25. `make`
plans the block again into build/slices/, and signoff's rebuilt check compares the two.

signoff's drawn checks pass for elr_mul2x2 in the whole `signoff run` of `.ci/run` at commit
6d04532 (2026-12-21, a clean clone pinned to 2 cores): drc no violation (KLayout deck and
Magic's full rules), lvs "66 devices and 22 ports match" in the port order of the
configuration, pex 82.75 fF of wiring, lef 22 pins, 11.5 by 10.88 um and no metal outside a PIN
or OBS. `signoff extract` gives 16 sky130_fd_pr__pfet_01v8_lvt and 50
sky130_fd_pr__special_nfet_01v8.

### Results

correct_mul2x2 on signoff's extraction, 100 MHz, in the whole `signoff run` of `.ci/run` at
each commit (2026-12-21, 2 cores):

| layout | corner | wrong | residual_pct | vectors | pairs | delay_ps |
|---|---|---|---|---|---|---|
| 6d04532, LVT gates (committed) | tt | 0 | 0.013 | 16 | 256 | 238.1 |
| 6d04532, LVT gates (committed) | ss | 0 | 0.100 | 16 | 256 | 835.5 |
| 4335552, standard gates | tt | 0 | 0.013 | 16 | 256 | 545.1 |
| 4335552, standard gates | ss | 161 (m1 97, m2 48, m3 16) | 100.217 | 16 | 256 | 1272.7 |
| 7067f14, standard gates, first routes | tt | 0 | 0.013 | 16 | 256 | |
| 7067f14, standard gates, first routes | ss | 150 (m1 86, m2 48, m3 16) | 100.267 | 16 | 256 | |

The four locked rows mul2x2_wrong, mul2x2_residual, mul2x2_vectors and mul2x2_pairs pass at
both corners with the LVT gates. Correctness is claimed at those two corners only. With slow
transistors at 25 C the slice fails at 100 MHz: 139 wrong at 1.6 V (m1 68, m2 54, m3 17) and
3 at 1.8 V (m2), in the same deck by hand with the ss corner's temperature and vdd changed
(`tclsh bench/gen_slice.tcl ... --corner ss`, `ngspice -b` on `make extract-slices`'s
netlist, commit b828574, 2026-12-21, an 8-core machine). On the schematic of the standard gates (no wiring), the same
deck run by hand passes at both corners: wrong 0 and residual 0.010 % at tt, 0.019 % at ss
(bench/gen_slice.tcl with `--corner` and the schematics as `--netlist`, `ngspice -b`, at commit
528532e). docs/sizing.md records the trials and why the slice takes the LVT latch.

The load check runs on `make extract-slices` at 6d04532 (`tclsh bench/load_check.tcl
build/extracted/elr_mul2x2.spice NETLIST bench/declarations/mul2x2_CORNER.txt
tech/load_limits.txt`). block/mul2x2.v names the standard gates, so for the slice it was given a
copy that names their LVT twins (`sed 's/elr_pfal_\(and2_1\|xor2_1\|buf_1\) /elr_pfal_lvt_\1 /'
block/mul2x2.v`, by hand). No net is over its limits at tt or ss. The largest added load of each
class at ss, beyond the driving cell's own:

| class | net | added (fF) | LVT limit at ss (fF) |
|---|---|---|---|
| ground | pp00 (fan-out 3) | 2.36 | 5.66 |
| pair | pp10 | 0.20 | 1.41 |
| own phase | b0_n (input, elr_pfal_buf_1's limit) | 0.41 | 0.459 |
| phase before | pp00_n | 0.44 | 3.67 |
| next phase | b0_n (input, elr_pfal_buf_1's limit) | 1.76 | 9.51 |
| opposite phase | pp11 | 0.35 | 1.19 |
| stage before | m2_n | 0.66 | 2.18 |

The inputs are declared as driven by elr_pfal_buf_1, whose limits now come from the sweep
with a third input buffer (docs/loads.md); the LVT gates' are those of their earlier sweep.
Run again on the limits of that sweep (commit b828574), the check still finds no net over at
tt or ss, and the table gives its figures. Against the standard gates' limits the same
extraction has no net over at tt and twelve at ss: every partial-product rail, m1, m1_n, m2_n
and m3_n (pp00 to ground 2.38 against 1.09 fF, m2_n to the stage before 0.65 fF where and2_1
holds under 0.125 fF, and every class of m1, since xor2_1 has no ss limit). On the earlier,
DC-fed limits it had nine; the standard slice at 4335552 failed its bench at ss.
