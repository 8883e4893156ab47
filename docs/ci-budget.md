# CI budget

Each stage of `.ci/run` measured on 2 cores (`taskset -c 0,1`), against architecture
section 11. Measured 2026-12-20 at commit 2838277 on the 8-core machine of that session
(runs pinned to cores 0 and 1), with the other cores idle.

| stage | budget (min) | measured | command |
|---|---|---|---|
| install | 3 | under 1 s when the Debian packages are present (dpkg checks only); an `apt-get update` and install of make and tcl8.6 is not measured here | `.ci/run` up to `make test` |
| own tests | 2 | 93 s (258 tests, 2 listed misses) | `taskset -c 0,1 tclsh tests/all.tcl` |
| layout, LEF, extraction | 3 | 7 s (4 cells) | `make clean; taskset -c 0,1 make all` |
| characterisation | 12 | not built yet | |
| block (OpenROAD) | 5 | not built yet | |
| CMOS flow | 5 | not built yet | |
| signoff run | 20 | 21 s (no benches, Liberty or block yet) | `taskset -c 0,1 signoff run signoff/elramp.toml` |
| margin | 10 | | |
| total | 60 | about 2 min | |

The own tests are mostly ngspice runs, two at a time, each spending about 6.5 s loading
the models: tests/test_changes_ss.tcl runs three four-phase decks at ss (about 30 s),
tests/test_schematics.tcl five .op decks and tests/test_extracted.tcl four.
