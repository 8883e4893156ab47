# The routed block

The first routed block of Elramp (architecture section 8, requirements R4, R12 and R18): the
2x2 multiplier of the reference paper (section V-A) from the library's gates, placed and
routed by OpenROAD in elr_site rows with explicit rails, met3 phase buses and tap columns.
`make block` builds it under build/block/; `make phase-check` runs the phase check on it;
`signoff run` judges it ([routed]: DRC and LVS of its GDS).

## Netlist: gates and phases

block/mul2x2.v, counted from the netlist (and again from the routed database by
block/report.tcl):

| phase | gates | what they compute |
|---|---|---|
| PHI1 | 4 elr_pfal_and2_1 | the partial products pp00, pp01, pp10, pp11 (pp_ij = a_i & b_j) |
| PHI2 | 1 elr_pfal_buf_1, 1 elr_pfal_xor2_1, 2 elr_pfal_and2_1 | m0 = pp00 (phase alignment); m1 = pp10 ^ pp01; m2 = pp11 & ~pp00; m3 = pp11 & pp00 |
| PHI3, PHI4 | none | their buses run in every row all the same |

8 gates: 6 and2, 1 xor2, 1 buf, as the reference paper counts them. m2 takes the complement
of pp00 from that gate's NAND rail (B = pp00_n, B_N = pp00) in place of an XOR: M2 = a1b1 XOR
a1a0b1b0 = a1b1 AND NOT a0b0 (reference paper, eq. 6). The inputs are read on PHI1, so they
come from gates on PHI4 outside; the product is valid on PHI2, two phases after the inputs
(block/mul2x2_port_phases.txt declares both for the phase check). Every signal is a
dual-rail pair.

## Floorplan and supplies

Numbers are in tech/elramp.tcl (`elr::block`); each stage is one Tcl file under block/.

- Rows (block/floorplan.tcl): 4 rows of 24 elr_site sites, made in the database at the
  core's origin (4.60, 1.36) um, R0 and MX alternating. initialize_floorplan is not used: it
  snaps the core to whole row heights from the die's origin. The core's origin lies on the
  li1, met1 and met2 tracks of the cells' pins and on met3's tracks for every row's buses
  (tests/test_tech.tcl). The tracks are the kit's own for sky130_fd_sc_hd (its OpenLane
  tracks.info).
- Taps: `tapcell -distance 5`. In OpenROAD 26Q2 it puts taps on one set of columns, 10 sites
  (4.60 um) apart: every column in the top and bottom rows, and alternate columns in the rows
  between (here: rows 0 and 3 at x = 9.20 and 13.80 um, row 1 at 13.80, row 2 at 9.20). The
  farthest site from a tap in its own row is 9.2 um away (row 1's left end), within the 15 um
  of the kit's latch-up rules LU.2 and LU.3 (its Magic technology file). That file applies
  15 um inside a chip's LOWTAPDENSITY marker, which leaves out 250 um at the die's edge, and
  6 um outside it, so the block must sit in a chip's core, as a library block does. block/rails.tcl stops the stage if a tap lies off the bottom row's columns or a row
  holds no tap. elr_tap_2 is CLASS CORE WELLTAP and the fills CLASS CORE SPACER, as the kit's
  own taps and fills are (architecture section 3).
- Rails (block/rails.tcl): met1 stripes over the whole core, 0.48 um wide, VGND on each of the
  5 row edges and VPWR at each row's middle, over the cells' own rails. pdngen's followpins
  are not used, because they assume power and ground on alternate row edges.
- Straps: over every tap column two met4 straps, VGND left and VPWR right, 0.33 um wide and
  0.30 um apart, from the lowest rail to the die's top edge, where each carries its block pin.
  VGND gets a via stack (via1, via2, via3) on each row edge that a tap of the column touches,
  and only one where two of those rows share an edge. VPWR gets one at the middle of each row
  with a tap in the column. The edges are compared in database units, because in um
  1.36 + 5.44 and 6.80 differ in the last bit. The via1 and via2 of a stack sit 0.23 um from
  the column's centre, inside the tap, and a met3 pad jogs to the strap (that pad overhangs
  the column's side by 0.045 um, the straps by 0.02 um; no via does). A first placement with
  them under the straps (0.315 um off centre) failed signoff's DRC on met2.2: the met2 pad
  came 0.095 um from a right neighbour's PHI bar. The top and bottom rows hold every column,
  so the straps join through their rails: one VGND and one VPWR net.
- Phase buses (block/phase_buses.tcl): in every row four met3 special wires at 1.02, 1.70,
  3.74 and 4.42 um above the row's base, PHI1 to PHI4. Each is 0.34 um wide (the track's
  0.30 um widened so that a via2's 0.33 um met3 pad lies inside it), runs from its phase's
  met4 stripe left of the core to the core's right edge, and is tied to the stripe by a via3.
  The four met4 stripes (x = 0.46, 1.38, 2.30, 3.22 um) carry the block's PHI1..PHI4 pins at
  the top edge. After placement a via2 joins each gate's PHI bar to the bus of the net on its
  PHI pin. The tracks are symmetric about VPWR, so flipped rows keep the same order. The
  phase, VPWR and VGND nets are special nets, drawn before routing, which the routers leave
  alone; the phases are also set dont_touch.
- Placement (block/place.tcl): global and detailed placement, then elr_fill_2 and elr_fill_1
  in every gap. A gap of 1 to 3 sites would otherwise leave two n-well bands closer than the
  1.27 um well spacing. Each row holds 24 sites and every cell but elr_pfal_buf_1 an even
  number, so the row that holds the buffer always has an odd gap and so an elr_fill_1: the
  block uses every row cell, as signoff's routed check asks. check_placement's count of
  failures goes to report.txt (`placement_violations`); the stage goes on either way.
- Routing (block/route.tcl): global and detailed routing of the 24 signal nets on met1 to met5,
  one thread. The detailed router stops after its iteration 8 (`-droute_end_iter`,
  block/block_lib.tcl), so a route that cannot converge still ends. Its count of violations
  goes to report.txt (`router_violations`) and the build goes on, because signoff's routed
  check judges the GDS. This block routes clean in iteration 3. Signal pins are on met2 at the
  bottom and top edges; the left edge holds the phase stripes.
- GDS (block/gds.tcl): Magic reads each cell's GDS read-only (so the block holds the cells as
  signoff judged them), the kit's technology LEF for its vias and the routed DEF, and writes
  build/block/6_final.gds.

## Figures

From build/block/report.txt, written by block/report.tcl from build/block/6_final.odb. Run:
`rm -rf build/block && taskset -c 0,1 make block phase-check` at commit 7365c68, on
2026-12-21, on an 8-core machine pinned to 2 cores. Three earlier builds from scratch of the
same block sources, before they were committed (one of them before the tap and fills took
their LEF classes), gave the same DEF and report.

| figure | value |
|---|---|
| die | 16.56 x 24.48 um = 405.39 um2 |
| core | 11.04 x 21.76 um = 240.23 um2 |
| cell area (gates and taps, fills aside) | 112.61 um2 |
| utilisation | 46.9 % |
| instances | 6 elr_pfal_and2_1, 1 elr_pfal_xor2_1, 1 elr_pfal_buf_1, 6 elr_tap_2, 25 elr_fill_2, 1 elr_fill_1 (40) |
| gates by phase | PHI1 4, PHI2 4, PHI3 0, PHI4 0 |
| placement check failures | 0 |
| detailed router violations | 0 |
| signal wire length | 461.8 um over 24 nets (report_wire_length of the detailed routes); the detailed router's own total: 462 um |
| special wires | PHI1 83.8, PHI2 79.5, PHI3 73.7, PHI4 69.4, VGND 108.2, VPWR 94.6 um (drawn length of each net's wires, vias aside) |

By hand: die 16.56 x 24.48 = 405.39 um2 and core 11.04 x 21.76 = 240.23 um2, as reported;
cell area 6 x 10.0096 + 15.0144 + 7.5072 + 6 x 5.0048 = 112.608 um2 (LEF sizes), and
112.608 / 240.23 = 46.9 %. VGND: 5 rails of 11.04 um, 2 straps of 23.285 um (from
y = 1.195 um to the top edge) and 10 stack pads counted at their 0.64 um height, 108.17 um
in all, so one pad per row edge and column.

## Checks

- signoff routed, in `taskset -c 0,1 signoff run signoff/elramp.toml` on the block of the
  block sources committed as 7365c68, built at commit 75b28f6 before they were committed
  (2026-12-21, an 8-core machine pinned to 2 cores): every standard row cell used as now drawn, LVS "66 devices match" (the routed
  check compares each transistor's body, so VPWR and VGND reach every n-well and substrate
  tie), Magic's DRC and the kit's KLayout deck with no violation. The three LVT gates are
  open there, since the block has none yet (signoff/pending). The block's timing, antennas
  and density are not checked there (signoff's note).
- The phase check (block/phase_check.tcl, R18): `make phase-check` prints `phase_check: PASS
  (8 gates, 30 inputs judged)`. It also fails a phase net on any pin but PHI and a PHI pin on
  any net but a phase, so in the netlist no phase reaches a rail pin. Its tcltest cases are
  tests/test_phase_check.tcl.
- No PHI net touches a met1 rail, and VPWR and VGND are one net each: the phases are drawn
  on met2 (the cells' bars), met3 and met4 only, and the LVS of the routed check matched the
  layout's nets to the database's, where PHI1..PHI4, VPWR and VGND are six separate nets.
- The re-phase fault (tests/faults/rephase_m3_and.patch, m3_and from PHI2 to PHI3) is caught:
  in the same signoff run, `make phase-check` on the patched copy exited with 2 and printed
  `phase_check: m3_and/A (PHI3) on net pp11: driver pp11_and/OUT on PHI1, needs PHI2`.
- tests/test_block.tcl holds the tcltest cases of the tap columns, the VGND stack edges, the
  wire length file and the cell area in plain tclsh, and one OpenROAD run on a two-row design
  (tests/cases/block/two_rows.tcl, 0.2 s): a tap column in both rows gets three VGND stacks,
  and check_placement's count and the stored counts come through as report.tcl reads them.

Not yet checked: whether the block computes the right product at 100 MHz after extraction.
That is the section 7.2 bench on the Magic-extracted routed block at tt and ss, and the load
check of its nets (the phase buses run over every cell, and the router may run a pair's two
rails side by side); both come later (signoff/pending, brief:bench:block_mul2x2).

## Time

`rm -rf build/block && taskset -c 0,1 make block phase-check`, cells already built, took 5.6,
12.4 and 7.0 s in three runs of the block sources of commit 7365c68 before they were
committed, and 12.2 s at 7365c68, on 2026-12-21, on an 8-core machine pinned to 2 cores. Detailed routing took 3 to 4 s of it by the router's own
count. docs/ci-budget.md holds the figure for CI.
