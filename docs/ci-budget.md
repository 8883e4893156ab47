# CI budget

Each stage of `.ci/run` measured on 2 cores (`taskset -c 0,1`), against architecture
section 11. Measured 2026-12-20 at commit b39f6aa on this session's machine (8 cores, runs
pinned to cores 0 and 1), with the other cores idle.

| stage | budget (min) | measured | command |
|---|---|---|---|
| install | 3 | under 1 s when the Debian packages are present (dpkg checks only); an `apt-get update` and install of make and tcl8.6 is not measured here | `.ci/run` up to `make test` |
| own tests | 2 | 42 s (174 tests; measured at b60fecd) | `taskset -c 0,1 tclsh tests/all.tcl` |
| layout, LEF, extraction | 3 | 5 s (4 cells) | `make clean; taskset -c 0,1 make all` |
| characterisation | 12 | not built yet | |
| block (OpenROAD) | 5 | not built yet | |
| CMOS flow | 5 | not built yet | |
| signoff run | 20 | 13 s (no benches, Liberty or block yet) | `taskset -c 0,1 signoff run signoff/elramp.toml` |
| margin | 10 | | |
| total | 60 | under 1 min | |

The own tests are mostly ngspice start-ups (about 6.5 s each to load the tt models):
tests/test_schematics.tcl runs six decks (four cells, two broken copies) and
tests/test_extracted.tcl four, two at a time.
