# CI budget

Each stage of `.ci/run` is measured on 2 cores against its budget from architecture
section 11. Every stage in the table was measured on a fresh clone on an 8-core machine,
pinned to cores 0 and 1 with `taskset -c 0,1`. Each row names its commit and date.

| stage | budget (min) | measured | command |
|---|---|---|---|
| install | 3 | under 1 s when the Debian packages are present (dpkg checks only), at commit fd7c40e; an `apt-get update` and install of make and tcl8.6 is not measured here | `.ci/run` up to `make test` |
| own tests | 2 | 1 min 34 s (809 tests, one listed miss), at commit 4335552 on 2026-12-21 | `taskset -c 0,1 tclsh tests/all.tcl` |
| layout, LEF, extraction, bench decks | 3 | 25 s (9 cells and the elr_mul2x2 slice, 13 decks, the logic vectors, the slice's route plan of about 15 s), at commit 4335552 on 2026-12-21 | `taskset -c 0,1 make layout extract decks build/vectors/logic_vectors.toml build/slices/elr_mul2x2.tcl` after removing build/gds, build/lef, build/extracted, build/bench, build/vectors and build/slices |
| characterisation | 12 | not built yet | |
| block (OpenROAD) | 5 | 6.3 s (floorplan, placement, routing, report, Magic GDS, phase check), at commit b2212ba on 2026-12-21; earlier runs of the same sources took 5.6 to 12.4 s | `taskset -c 0,1 make block phase-check` after removing build/block |
| CMOS flow | 5 | not built yet | |
| signoff run | 20 | over budget. At commit 7bed494 on 2026-12-21, on 2 cores of a quiet 8-core machine, signoff ran from 13:35 to past 14:24 (49 min) and was stopped with 58 of the 64 mismatch samples of the triples chain done: the chain load decks took 13:47 to about 14:03 and the 64 samples, about 37 s each, the rest. The mismatch rows then moved to the shorter deck mismatch_xor2_1 (25 cycles, about 16 s a sample by hand); that run is not measured here. At 6d04532, before the chain benches, spec took 669 s | `taskset -c 0,1 signoff run signoff/elramp.toml` |
| margin | 10 | | |
| total | 60 | at commit 0f9230e (the triples chain, DC-fed load decks) `.ci/run` ended `836 passed, 0 failed` after 69 min, while a six-job load sweep ran on the other cores; at 7bed494 it was stopped after 54 min on a quiet machine (above); 13 min 47 s at 6d04532 before the chain benches | `taskset -c 0,1 bash .ci/run` in a fresh clone with shared/ beside it, an empty HOME and no other variables than PATH, PDK_ROOT and CI |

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

The load sweep (docs/loads.md) of the standard gates, with the third input buffer, ran as
`make -j6` of their 252 jobs at commit b828574 on 2026-12-21, from 11:30 to 13:12 UTC on an
8-core machine whose other two cores ran CI and benches by hand at the same time (28 jobs
first, then the rest after a restart). The jobs took 28,900 s together by their own start and
end times, about 4 h on 2 cores; it was not run on 2 cores. The LVT gates' 252 jobs, with the
earlier DC-fed deck, ran from 22:03 to 22:57 UTC on 2026-12-20 at commit edf04bb, six at once,
and took 18,702 s together, about 2 h 36 min on 2 cores.

`make leakage` (Hold leakage of all six gates at tt, docs/datasheet.md) took 18.5 s on 2
cores at commit deeffc5 on 2026-12-20.

The mismatch rows are now the largest cost: 64 runs of the 25-cycle chain of elr_pfal_xor2_1
at tt. The chain load decks come next (and2_1's about 230 s a corner), then the slice bench: 257 cycles of the extracted slice, its 8 driver
and 4 load buffers at 100 MHz (2.6 us at a 10 ps step, a 40 MB waveform of the judged rails).
signoff runs it four times (tt and ss, for spec and for the logic check's stand-in), about 22
CPU-minutes at 6d04532. The routed block's bench will add as much again (architecture section 11).
