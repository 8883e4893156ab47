# CI budget

Each stage of `.ci/run` measured on 2 cores (`taskset -c 0,1`), against architecture
section 11. Measured 2026-12-20 at commit 9c3a5f3 on a fresh clone, on this session's
machine (runs pinned to cores 0 and 1), with no other run going.

| stage | budget (min) | measured | command |
|---|---|---|---|
| install | 3 | under 1 s when the Debian packages are present (dpkg checks only); an `apt-get update` and install of make and tcl8.6 is not measured here | `.ci/run` up to `make test` |
| own tests | 2 | 73 s (310 tests, no listed miss) | `taskset -c 0,1 tclsh tests/all.tcl` |
| layout, LEF, extraction, bench decks | 3 | 7 s (4 cells, 3 decks) | `taskset -c 0,1 make all` on the fresh clone |
| characterisation | 12 | not built yet | |
| block (OpenROAD) | 5 | not built yet | |
| CMOS flow | 5 | not built yet | |
| signoff run | 20 | 63 s (the three correctness benches at tt and ss, logic, the AND2 swap fault; no Liberty or block yet) | `taskset -c 0,1 signoff run signoff/elramp.toml` |
| margin | 10 | | |
| total | 60 | about 2.5 min | |

The own tests are mostly ngspice runs, two at a time, each spending about 6.5 s loading
the models: tests/test_second_measure.tcl runs two four-phase decks of elr_pfal_buf_1 at ss,
tests/test_schematics.tcl five .op decks and tests/test_extracted.tcl four. The correctness
benches run only in signoff, which runs each gate's deck once per corner and again for the
AND2 swap fault's corners.
