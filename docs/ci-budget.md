# CI budget

Each stage of `.ci/run` is measured on 2 cores against its budget from architecture
section 11. Every stage in the table was measured on a fresh clone on an 8-core machine,
pinned to cores 0 and 1 with `taskset -c 0,1`. Each row names its commit and date.

| stage | budget (min) | measured | command |
|---|---|---|---|
| install | 3 | under 1 s when the Debian packages are present (dpkg checks only), at commit fd7c40e; an `apt-get update` and install of make and tcl8.6 is not measured here | `.ci/run` up to `make test` |
| own tests | 2 | 1 min 43 s (728 tests, one listed miss), at commit b2212ba on 2026-12-21 | `taskset -c 0,1 tclsh tests/all.tcl` |
| layout, LEF, extraction, bench decks | 3 | 9 s (9 cells, 12 decks, the logic vectors), at commit a539b09 on 2026-12-20 | `taskset -c 0,1 make layout extract decks build/vectors/logic_vectors.toml` after removing build/gds, build/lef, build/extracted, build/bench and build/vectors |
| characterisation | 12 | not built yet | |
| block (OpenROAD) | 5 | 6.3 s (floorplan, placement, routing, report, Magic GDS, phase check), at commit b2212ba on 2026-12-21; earlier runs of the same sources took 5.6 to 12.4 s | `taskset -c 0,1 make block phase-check` after removing build/block |
| CMOS flow | 5 | not built yet | |
| signoff run | 20 | within the whole run below at commit b2212ba on 2026-12-21: spec 345 s, logic 23 s, faults 19 s, the drawn checks and the routed block under 15 s each. At commit e83179a on 2026-12-20 it took 6 min 27 s (spec 366 s); the LVT option added three correctness decks (at most 10 s a corner) and three load decks (13 to 16 s for lvt_buf_1, 59 to 64 s for lvt_and2_1, 72 to 74 s for lvt_xor2_1), about 5 CPU-minutes; drawn checks, routed block, logic and both faults as before | `taskset -c 0,1 signoff run signoff/elramp.toml` |
| margin | 10 | | |
| total | 60 | 7 min 55 s for the whole `.ci/run` at commit b2212ba on 2026-12-21, ending `729 passed, 0 failed` (8 min 55 s at c4805cb on 2026-12-20) | `taskset -c 0,1 bash .ci/run` in a fresh clone with shared/ beside it, an empty HOME and no other variables than PATH, PDK_ROOT and CI |

The own tests are mostly ngspice runs, two at a time, each spending about 6.5 s loading
the models (measured at commit 8a63556). tests/test_second_measure.tcl runs six four-phase
decks (elr_pfal_buf_1 at ss, elr_pfal_lvt_buf_1 at ss and tt, each generated and written
apart), tests/test_leakage.tcl two Hold decks and two decks of single devices,
tests/test_schematics.tcl ten .op decks and tests/test_extracted.tcl six (a netlist with no
kit device skips the model library). The
correctness benches run only in signoff, which runs each gate's deck once per corner and
again for the AND2 swap fault's corners. tests/test_phase_check.tcl builds 21 odbs in
OpenROAD and checks each, two runs at a time (about 10 s on two free cores at commit
3a692b6).

The load decks are the largest new cost: each gate runs once a corner, with all 14 load
classes as copies of the chain, and the order of flips keeps a run to 3 cycles (buf_1), 7
(and2_1) or 9 (xor2_1) in place of the section 7.1 deck's 5, 17 and 17.

## Outside CI

`make -j6 loads` (the load sweep, docs/loads.md) ran from 20:10 to 21:00 UTC on 2026-12-20
at commit a1eed16, six jobs at once on an 8-core machine. Its 252 jobs took
17,248 s together by their own start and end times, so on 2 cores it would take about
2 h 24 min; it was not run on 2 cores. The LVT gates' 252 jobs ran the same way from 22:03
to 22:57 UTC at commit edf04bb and took 18,702 s together, about 2 h 36 min on 2 cores.

`make leakage` (Hold leakage of all six gates at tt, docs/datasheet.md) took 18.5 s on 2
cores at commit deeffc5 on 2026-12-20.
