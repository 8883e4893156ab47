# Elramp datasheet

Figures come from these runs at commit 2838277, 2026-12-20, on the 8-core machine of that
session (the extracted netlists and the GDS are the same as at d9cf561, where the cells were
first drawn: issue 8 compared them byte for byte and by a KLayout XOR of every layer):

- area and wiring capacitance: `signoff run signoff/elramp.toml` (figures CELL.area_um2 and
  CELL.wiring_fF in build/signoff/elramp/report.json);
- transistor counts: the same run's lvs check, which printed `N devices and M ports match`
  for each cell on build/extracted/ from `make` (`signoff extract`); the ngspice load at tt:
  `tclsh tests/test_extracted.tcl`.

All cells are 5.44 um high (double height, site `elr_site` 0.46 x 5.44 um). Devices: nfets
sky130_fd_pr__special_nfet_01v8 W 0.36 um, latch pfets sky130_fd_pr__pfet_01v8 W 0.42 um,
all L 0.15 um.

| cell | function | sites | width (um) | area (um2) | transistors (extracted) | wiring C (fF, extracted) | nearest kit cell, area (um2) |
|---|---|---|---|---|---|---|---|
| elr_pfal_buf_1 | OUT = A | 3 | 1.38 | 7.5072 | 6 | 2.96 | sky130_fd_sc_hd__buf_1, 3.7536 |
| elr_pfal_and2_1 | OUT = A & B (OR/NOR with pairs swapped) | 4 | 1.84 | 10.0096 | 8 | 3.76 | sky130_fd_sc_hd__and2_1, 6.2560 |
| elr_pfal_xor2_1 | OUT = A ^ B | 6 | 2.76 | 15.0144 | 12 | 6.80 | sky130_fd_sc_hd__xor2_1, 8.7584 |
| elr_tap_2 | n-well and substrate taps | 2 | 0.92 | 5.0048 | 0 | 0.54 | sky130_fd_sc_hd__tapvpwrvgnd_1, 1.2512 (single height; from its LEF SIZE) |

Each PFAL gate is also a pipeline stage (a latch clocked by its power-clock), so the kit's
transparent latch sky130_fd_sc_hd__dlxtp_1 (15.0144 um2) is the fairer comparison for a gate
with its register: buf_1 is half of it, and2_1 two thirds, xor2_1 equal. Kit areas are
from sky130_fd_sc_hd__tt_025C_1v80.lib, the tap's from sky130_fd_sc_hd.lef.

## Widths

Each gate puts N1 and its F tree on one nfet strip per half (the F-bar tree on the other),
contacted columns at 0.43 um pitch, and keeps its diffusion 0.135 um in from each side (half
the 0.27 um diffusion spacing) so that any neighbour may abut. A strip of n columns needs
(n - 1) x 0.43 + 0.52 um: buf 3 columns (1.38 um, 3 sites), and2 4 columns (1.81 um, 4
sites), xor2 6 columns (2.67 um, 6 sites). Each cell is the fewest sites that hold its strip;
none is wider than that.

## Pins

Signal pins are li1, their labels centred on the kit's routing grid (x 0.23 + k 0.46,
y 0.17 + m 0.34); PHI is a met2 bar from y 0.80 to 4.64 um, on a met2 track, reaching each of
the four phase-bus tracks (1.02, 1.70, 3.74, 4.42 um). In the LEF, PHI's PIN is that bar alone
(USE CLOCK); the li1 taps and met1 straps that join it to the devices are OBS. VGND is on both
outer met1 rails, VPWR on the middle one (n-well bias only).

elr_pfal_xor2_1 joins its two A_N contacts inside the cell with a met2 jumper along the
bottom edge and up the left column, so A_N is one pin. A li1/met1 join does not fit in its 6
sites. met1 cannot cross the full-width VPWR rail (y 2.48 to 2.96 um), so the join would cross
the middle on li1, where the latch's two cross rows lie: OUT at y 2.325 to 2.495 um from x 0.65
to 2.405 um, OUT_N at y 2.945 to 3.115 um from x 0.355 to 2.11 um. A 0.17 um li1 wire, 0.17 um
from other li1 (li.3), passes them only left of x 0.185 um or right of x 2.575 um; kept 0.085 um
(half of li.3) from each side, so that the cell can abut its own mirror image, those corridors
are 0.10 um wide. Between the two rows there are 0.45 um, and a wire with its spacing on both
sides needs 0.51 um. On the right, the upper half's PHI tap (li1 x 2.37 to 2.54 um, y 3.395 to
3.725 um) also stands in the corridor, and the 0.46 um of met1 between VPWR and the upper PHI
strap (y 3.42 um) hold no mcon pad (0.23 um) with 0.14 um spacing (met1.2) on both sides.

## Open

Correctness at tt and ss (wrong, residual_pct, pairs), the Wait plateau, load limits, Liberty
timing and energy are not measured yet: see signoff/pending. A probe on the extracted
elr_pfal_buf_1 found that at ss it holds its value at 100 MHz only up to 3 fF of added load on
each output (docs/review.md, second review, case 1); no max_capacitance is stated yet.
