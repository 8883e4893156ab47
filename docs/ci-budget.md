# CI budget

Each stage of `.ci/run` measured on 2 cores (`taskset -c 0,1`), against architecture
section 11. Measured 2026-12-20 at commit fd7c40e on a fresh clone, on this session's
machine (runs pinned to cores 0 and 1), with no other run going; the whole `.ci/run` there
took 3 min 30 s and ended `425 passed, 0 failed`.

| stage | budget (min) | measured | command |
|---|---|---|---|
| install | 3 | under 1 s when the Debian packages are present (dpkg checks only); an `apt-get update` and install of make and tcl8.6 is not measured here | `.ci/run` up to `make test` |
| own tests | 2 | 98 s (424 tests, no listed miss) | `taskset -c 0,1 tclsh tests/all.tcl` |
| layout, LEF, extraction, bench decks | 3 | 9 s (6 cells, 3 decks) | `taskset -c 0,1 make layout extract decks` after removing build/gds, build/lef, build/extracted and build/bench |
| characterisation | 12 | not built yet | |
| block (OpenROAD) | 5 | 13 s (floorplan, placement, routing 9 s, report, Magic GDS, phase check) | `taskset -c 0,1 make block phase-check` after removing build/block |
| CMOS flow | 5 | not built yet | |
| signoff run | 20 | 79 s (drawn checks of 6 cells, the routed block (28 s of the run inside `.ci/run`), the three correctness benches at tt and ss, logic, both faults) | `taskset -c 0,1 signoff run signoff/elramp.toml` |
| margin | 10 | | |
| total | 60 | about 3.5 min | |

The own tests are mostly ngspice runs, two at a time, each spending about 6.5 s loading
the models: tests/test_second_measure.tcl runs two four-phase decks of elr_pfal_buf_1 at ss,
tests/test_schematics.tcl five .op decks and tests/test_extracted.tcl four. The correctness
benches run only in signoff, which runs each gate's deck once per corner and again for the
AND2 swap fault's corners.

The own tests now take 98 of their 120 s. tests/test_phase_check.tcl builds 21 odbs in
OpenROAD and checks each, two runs at a time (about 10 s on two free cores).
