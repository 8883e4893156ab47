# Elramp

Elramp is a Positive Feedback Adiabatic Logic (PFAL) standard-cell library for SKY130
(sky130A). Each cell is painted, labelled and written by Magic Tcl procedures; each gate is
a cross-coupled latch with NMOS evaluation trees, powered and clocked by one of four
trapezoidal power-clocks PHI1..PHI4. Cells are double height (5.44 um, site `elr_site`
0.46 x 5.44 um) with VGND on both outer met1 rails, VPWR (n-well bias only) on the middle
rail, signal pins on li1 on the kit's routing grid and PHI on a met2 bar.

Cells now: `elr_pfal_buf_1`, `elr_pfal_and2_1` (AND/NAND, and OR/NOR with the input
pairs swapped), `elr_pfal_xor2_1`, `elr_tap_2`, and the fills `elr_fill_1` and `elr_fill_2`.
See docs/datasheet.md.

## Commands

    make          # build every view under build/: GDS and LEF from layout/, the
                  # extracted netlists (signoff extract), the bench decks, the routed
                  # block and its phase check
    make test     # the project's own tests, the build, then `signoff run` whole; the last
                  # line "N passed, N failed" counts the own tests and signoff's verdict

`make views` refreshes the committed LEF in lef/ from build/lef/.

## Routed block

`make block` places and routes the 2x2 multiplier's gates (block/mul2x2.v) with OpenROAD in
elr_site rows: explicit met1 rails, VGND and VPWR straps over the tap columns, four met3
phase buses per row with a via2 from every gate's PHI bar to the bus of its phase, and the
GDS written by Magic with the cells' own GDS in it (build/block/6_final.{odb,gds}).
`make phase-check` fails unless every gate is fed only from the phase before its own
(block/phase_check.tcl). See docs/block.md.

## Tools it needs

Magic, netgen, ngspice, Icarus Verilog, KLayout (with its Python module at $PYTHON_EXE),
OpenROAD (the block, the phase check and the LEF test), tclsh (Tcl 8.6, whose tcltest package the
tests use), GNU make, the sky130A kit under $PDK_ROOT, and **`signoff`**, the machine's
sign-off command. `signoff run signoff/elramp.toml` judges drawn layouts
(DRC, abutment, LVS, extraction, LEF, originality), models, the specification rows and the
routed block. Its last line is the verdict: only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means every failing item is on the pending list (signoff/pending), and
SIGNOFF FAIL means something failed that is not.

## Benches

Each PFAL gate has a correctness bench (architecture section 7.1): `make` writes its deck,
a Verilog testbench of the models and the expected outputs under build/bench/
(bench/gen_correct.tcl, with iverilog); `signoff run` simulates the deck at tt and ss on the
extracted netlists and bench/judge_correct.tcl prints `wrong`, `residual_pct`, `pairs`,
`vectors` and `delay_ps`. For a run by hand at a corner:

    tclsh bench/gen_correct.tcl DIR elr_pfal_xor2_1 --corner ss
    (cd DIR && ngspice -b correct_xor2_1.spice)
    tclsh bench/judge_correct.tcl DIR/correct_xor2_1.expected.txt DIR/correct_xor2_1.wave.txt 1.6

## Load limits

A gate that computes at fan-out 1 can still fail with wiring on its outputs, so each output
has load limits in four classes (architecture section 6): capacitance to ground, between
the two rails of its pair, to each power-clock, and to a signal of the stage before. `make
-j N loads` (outside `make` and CI, about an hour on 8 cores) searches each limit at tt and
ss and at 25, 50 and 100 MHz with the section 7.1 deck (bench/load_sweep.tcl), then

    tclsh bench/load_limits.tcl write "RUN"

writes tech/load_limits.txt (the figures the characteriser and the load check read),
signoff/load_limits.toml (the rows that sign off each 100 MHz limit on the short load deck,
build/bench/load_CELL.spice) and the tables of docs/loads.md. `tclsh bench/load_check.tcl
NETLIST VERILOG DECLARATIONS tech/load_limits.txt` sorts every capacitor of an extracted
slice or block by class and reports each net against its driver's limits.

## Open now

signoff/pending lists every open item with its reason, and every cell, slice, figure and
fault of the plan not built yet; `make test` prints it. At this point the drawn checks, the
logic check, the nine correctness rows of the three gates at tt and ss, the stated load
limits of buf_1 and and2_1 at both corners and of xor2_1 at tt, the routed block and both
faults pass. xor2_1 has no load limit at ss and 100 MHz (docs/loads.md); Liberty, the LVT
latch option, the slices, the block's own bench and the study are open.
