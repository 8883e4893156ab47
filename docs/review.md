# Review table

Each finding of the design review of the architecture (one round, three readings: ordinary
operation O, limits and mode changes L, budgets B), with the test or run that covers it and
its state now. "Open" rows are on signoff/pending with their reasons.

| id | finding (short) | covered by | state |
|---|---|---|---|
| O1 / L4 | The middle VPWR rail cannot be strapped by pdngen followpins; a VPWR via stack at mid-row would sit beside buses at 2.38/3.06 | Template side: cells carry no met3 and no VPWR via; the PHI met2 bar spans y 0.80 to 4.64 so that a via2 reaches any bus track at 1.02, 1.70, 3.74, 4.42 (tests/test_layout.tcl checks the span from tech/elramp.tcl); elr_tap_2 holds no met2 at all (same test), so via stacks can land in tap columns. Block side: signoff routed on the first block (issue 4) | template done; block open (elramp:routed) |
| O2 | Both outputs three-state in Wait is not what the circuit does | signoff logic at tt and ss with `legal`, `levels` (measured plateau) and protocol-true vectors | open (elramp:logic): signoff's logic run on the extracted cells reads the Wait plateau, 0.69 V at tt and 0.62 V at ss on elr_pfal_buf_1, as a 1 where the model says 0; `levels` come with the bench |
| O3 / L1a | The Liberty transition index was the full ramp, not the 20-80 % time | signoff arcs; one hand-run deck per arc kind | open (no Liberty yet; brief:views:liberty) |
| O4 | PHI energy was to be a `tool:` row | `[models] differs` for energy and capacitance; the project's own PHI energy check | open (no Liberty yet) |
| L1b / B4 | The Liberty index covered ramps where the gates fail, and stopped short of 1 MHz | characteriser tests; signoff arcs at ss | open (no characteriser yet) |
| L2 | The correctness bench judged few transitions | de Bruijn input order; locked `*_pairs` rows (4, 16, 16); generator tests | open (elramp:spec:*, next issue) |
| L3 | A gate on the wrong phase passes every check | block/phase_check.tcl and its tests; its [[fault]] | open (brief:check:phase_check, brief:fault:rephase) |
| L5 | eta could be published where the circuit is wrong | study decks print `wrong` and `residual_pct`; eta only where both designs are correct | open (brief:study:*) |
| B1 | The 256-pair study does not fit CI and would run three times | CI gates only A-against-B agreement and correctness at 100 MHz at tt; `make` runs no bench | holds so far: `make` runs no bench (Makefile); study open |
| B2 | Characterisation would take about 21 minutes per corner | docs/ci-budget.md times | open (no characteriser yet) |
| B3 | The CI budget had 3 minutes of margin and left costs out | docs/ci-budget.md: each stage measured on 2 cores with taskset | stages built so far measured (docs/ci-budget.md) |
| B5 | Work order and item sizes did not fit | issues filed in the planned order | holds: issues 2, 3, 4 follow architecture section 13 |

## Second review (issue 6)

Cases from a second reading of the plan, each tried with the shortest simulation that would
show it, and entered here where it held.

| case | held? | run | state |
|---|---|---|---|
| 1. No load limit: a gate that passes at fan-out 1 can latch wrong values at 100 MHz with modest wiring | yes, at ss | `tclsh bench/probe_load.tcl` (deck bench/probe_load_buf.sp), 2026-12-20, this session's machine, on the extracted elr_pfal_buf_1 of commit d9cf561: stage 3 of a four-phase buffer chain at 100 MHz, a load CL on each output. ss: passes up to 3 fF, residual 18 % at 4 fF, wrong values from 10 fF; tt: passes up to 25 fF, residual 13 % at 30 fF, wrong from 50 fF. Fan-out 1 alone passes at both corners. The extracted output node carries 0.65 fF of wiring. | open, listed as brief:figure:max_capacitance: the rule (the largest load at which the section 7.1 bench passes at 100 MHz, per corner, on both rails and on either alone, written as max_capacitance and checked on every slice and block net) waits for the bench and the characteriser. The probe's in-deck judge has no tests of its own (brief:tests:probe_load_judge). |
