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
