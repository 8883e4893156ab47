# The load probe's decisions (bench/probe_load_verdict.tcl, bench/spec_limits.tcl) on the
# small files in tests/cases/probe_load_*, with no ngspice run: the residual limit read from
# a limits file, a point at the limit passing and just past it or with a wrong output
# failing, unequal loads in either printed order giving one verdict, a non-monotonic sweep
# said so, wire capacitance of a node, and every missing, truncated or garbled input an
# error or a corner with no result, never a 0 or a pass.
# Run: tclsh tests/test_probe_load.tcl
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cases [file join $root tests cases]
set run [run_folder probe_load]

source [file join $root bench probe_load_verdict.tcl]

set case_limits [file join $cases probe_load_limits.toml]
set case_deck [file join $cases probe_load_deck.sp]
proc case_log {name} {
    return [read_text [file join $::cases probe_load_log_$name.txt]]
}
proc case_result {name} {
    return [list 0 [case_log $name]]
}
proc summary {verdict} {
    dict with verdict {
        return [list $largest_pass $first_fail $passes_above]
    }
}

# The limit

test limit-case-file "the max of the correct_buf_1.residual_pct row, not of a decoy row" -body {
    elr::probe_load::residual_limit $case_limits
} -result 2.5

test limit-locked-file "the locked specification gives the residual limit as a number above 0" -body {
    set limit [elr::probe_load::residual_limit]
    list [regexp {^[0-9]+(\.[0-9]+)?$} $limit] [expr {$limit > 0}]
} -result {1 1}

test limit-missing-file "a missing limits file is an error naming it" -body {
    set absent [file join $cases probe_load_limits_absent.toml]
    list [file exists $absent] [catch {elr::probe_load::residual_limit $absent} message] $message
} -match glob -result {0 1 {elr::spec: no file */tests/cases/probe_load_limits_absent.toml}}

test limit-no-row "a file with no row for the figure is an error naming the figure" -body {
    list [catch {elr::probe_load::residual_limit [file join $cases probe_load_limits_no_row.toml]} message] $message
} -match glob -result {1 {elr::spec: */probe_load_limits_no_row.toml has no spec row for correct_buf_1.residual_pct}}

test limit-no-max "a row with a min and no max is an error naming the row" -body {
    list [catch {elr::probe_load::residual_limit [file join $cases probe_load_limits_no_max.toml]} message] $message
} -match glob -result {1 {elr::spec: */probe_load_limits_no_max.toml: spec row buf_1_residual (correct_buf_1.residual_pct) has no max}}

test limit-garbled-max "a max that is not a number is an error naming the line" -body {
    list [catch {elr::probe_load::residual_limit [file join $cases probe_load_limits_garbled_max.toml]} message] $message
} -match glob -result {1 {elr::spec: */probe_load_limits_garbled_max.toml:5: spec row buf_1_residual (correct_buf_1.residual_pct): max = 2.5% is not a number}}

test limit-garbled-line "a row line that is no key = value is an error naming the line" -body {
    list [catch {elr::probe_load::residual_limit [file join $cases probe_load_limits_garbled_line.toml]} message] $message
} -match glob -result {1 {elr::spec: */probe_load_limits_garbled_line.toml:5: not a line 'key = value': max 2.5}}

test limit-row-twice "two rows for the figure are an error naming both" -body {
    list [catch {elr::probe_load::residual_limit [file join $cases probe_load_limits_twice.toml]} message] $message
} -match glob -result {1 {elr::spec: * has more than one spec row for correct_buf_1.residual_pct: buf_1_residual, buf_1_residual_again}}

# The case logs are written against the limit of probe_load_limits.toml: at it, and 0.001 above.
set case_limit [elr::probe_load::residual_limit $case_limits]

# Points just at and past the limit

test at-and-past-limit "residual at the limit passes, limit + 0.001 fails, wrong = 1 fails" -body {
    set verdict [elr::probe_load::judge [elr::probe_load::points [case_log ascending]] $case_limit]
    dict get $verdict rows
} -result {{0 0 0.0241388 1} {1.5 0 2.5 1} {4 0 2.501 0} {10 1 0.2 0} {33 3 90.686 0}}

test wrong-alone-fails "one wrong output fails a point whose residual is far below the limit" -body {
    summary [elr::probe_load::judge [elr::probe_load::points [case_log wrong]] $case_limit]
} -result {0 2 {}}

test locked-limit-edge "at the locked limit a point passes; 0.001 above it, it fails" -body {
    set limit [elr::probe_load::residual_limit]
    set points [list [list 1 0 $limit] [list 2 0 [expr {$limit + 0.001}]]]
    lmap row [dict get [elr::probe_load::judge $points $limit] rows] {lindex $row 3}
} -result {1 0}

# Unequal loads in either order

test ascending "unequal loads printed ascending: largest pass 1.5 fF, first fail 4 fF" -body {
    summary [elr::probe_load::corner_verdict [case_result ascending] \
        [elr::probe_load::deck_loads $case_deck] $case_limit]
} -result {1.5 4 {}}

test descending "the same loads printed descending give the same verdict and rows" -body {
    set loads [elr::probe_load::deck_loads $case_deck]
    set up [elr::probe_load::corner_verdict [case_result ascending] $loads $case_limit]
    set down [elr::probe_load::corner_verdict [case_result descending] $loads $case_limit]
    list [summary $down] [expr {$up eq $down}]
} -result {{1.5 4 {}} 1}

test non-monotonic "passes above the first failing load are listed, not counted as the largest pass" -body {
    summary [elr::probe_load::judge [elr::probe_load::points [case_log nonmonotonic]] $case_limit]
} -result {0 3 {5 12}}

test non-monotonic-line "the report says non-monotonic for such a corner" -body {
    set report [elr::probe_load::report {tt} [dict create tt [case_result nonmonotonic]] {0 3 5 8 12} $case_limit]
    lsearch -inline -all [dict get $report lines] tt:*
} -result {{tt: largest CL that passes = 0 fF; first failing CL = 3 fF} {tt: non-monotonic: passes again above the first failing CL, at 5, 12 fF}}

test all-fail "a sweep whose smallest load fails has no largest pass" -body {
    summary [elr::probe_load::judge {{2 0 9} {0 0 3}} $case_limit]
} -result {none 0 {}}

test all-pass "a sweep with no failing load has no first fail" -body {
    summary [elr::probe_load::judge {{2 0 1} {0 0 0.5}} $case_limit]
} -result {2 none {}}

test load-twice "two points at one load are an error" -body {
    list [catch {elr::probe_load::judge {{2 0 1} {2.0 0 0.5}} $case_limit} message] $message
} -result {1 {elr::probe_load: two points at CL = 2.0 fF}}

test limit-not-number "a limit that is not a number is an error, not a comparison" -body {
    list [catch {elr::probe_load::judge {{0 0 1}} nan} message] $message
} -result {1 {elr::probe_load: residual limit 'nan' is not a number}}

# Garbled, truncated and missing points

test truncated-point "a point line cut off is an error naming the line" -body {
    list [catch {elr::probe_load::points [case_log truncated_point]} message] $message
} -result {1 {elr::probe_load: log line 3 is not a judged point: point CL_fF = 1.5 vclk = 1.6 wrong = 0 residual_pct =}}

test nan-point "a residual of nan is an error naming the line" -body {
    list [catch {elr::probe_load::points [case_log nan_point]} message] $message
} -result {1 {elr::probe_load: log line 3 is not a judged point: point CL_fF = 1.5 vclk = 1.6 wrong = 0 residual_pct = nan}}

test no-point "a log with no point line is an error" -body {
    list [catch {elr::probe_load::corner_verdict [case_result no_point] {0} $case_limit} message] $message
} -result {1 {no judged point}}

test no-point-judge "judging no points is an error" -body {
    list [catch {elr::probe_load::judge {} $case_limit} message] $message
} -result {1 {elr::probe_load: no judged point}}

test missing-point "a load of the deck with no point is an error naming the load" -body {
    list [catch {elr::probe_load::corner_verdict [case_result missing_point] \
        [elr::probe_load::deck_loads $case_deck] $case_limit} message] $message
} -result {1 {no point at CL = 10 fF (of 5 loads, 4 points)}}

test extra-point "a point at a load the deck does not sweep is an error" -body {
    list [catch {elr::probe_load::corner_verdict [case_result ascending] {0 1.5 4 10} $case_limit} message] $message
} -result {1 {a point at CL = 33 fF, which the deck does not sweep}}

test fault-voids "an error line in the log voids the corner though every point is there" -body {
    list [catch {elr::probe_load::corner_verdict [case_result fault] \
        [elr::probe_load::deck_loads $case_deck] $case_limit} message] $message
} -match glob -result {1 {ngspice failed: Error: unknown subckt: *}}

# Every corner of the specification

test report-both "two corners, one printed ascending and one descending, each get their verdict" -body {
    set results [dict create tt [case_result ascending] ss [case_result descending]]
    set report [elr::probe_load::report {tt ss} $results [elr::probe_load::deck_loads $case_deck] $case_limit]
    list [lsearch -inline -all [dict get $report lines] *largest*] [dict get $report first_fail] \
        [dict get $report no_result]
} -result {{{tt: largest CL that passes = 1.5 fF; first failing CL = 4 fF} {ss: largest CL that passes = 1.5 fF; first failing CL = 4 fF}} {tt 4 ss 4} {}}

test report-table "a judged corner's table rows, by load" -body {
    set report [elr::probe_load::report {ss} [dict create ss [case_result descending]] \
        [elr::probe_load::deck_loads $case_deck] $case_limit]
    lrange [dict get $report lines] 0 4
} -result {{ss  CL =     0 fF  wrong = 0  residual_pct =   0.024  pass} {ss  CL =   1.5 fF  wrong = 0  residual_pct =   2.500  pass} {ss  CL =     4 fF  wrong = 0  residual_pct =   2.501  FAIL} {ss  CL =    10 fF  wrong = 1  residual_pct =   0.200  FAIL} {ss  CL =    33 fF  wrong = 3  residual_pct =  90.686  FAIL}}

test report-not-run "a corner that did not run has no result; the one that ran keeps its verdict" -body {
    set report [elr::probe_load::report {tt ss} [dict create tt [case_result ascending]] \
        [elr::probe_load::deck_loads $case_deck] $case_limit]
    list [lsearch -inline -all [dict get $report lines] {*: *}] [dict get $report first_fail] \
        [dict get $report no_result]
} -result {{{tt: largest CL that passes = 1.5 fF; first failing CL = 4 fF} {ss: no result: did not run}} {tt 4} {ss {did not run}}}

test report-bad-corners "a fault, a garbled point and no point each leave their corner with no result" -body {
    set results [dict create tt [case_result ascending] ss [case_result fault] \
        hot [case_result nan_point] cold [case_result no_point] never [list -1 "not started: no PDK_ROOT"]]
    set report [elr::probe_load::report {tt ss hot cold never} $results \
        [elr::probe_load::deck_loads $case_deck] $case_limit]
    list [dict keys [dict get $report first_fail]] [dict keys [dict get $report no_result]] \
        [dict get $report no_result cold]
} -result {tt {ss hot cold never} {no judged point}}

# The deck's sweep

test deck-loads "the loads of the deck's foreach cl_ff line, as written" -body {
    elr::probe_load::deck_loads $case_deck
} -result {0 1.5 4 10 33}

test deck-loads-probe "the probe's own deck sweeps numbers, none twice" -body {
    set loads [elr::probe_load::deck_loads [file join $root bench probe_load_buf.sp]]
    list [expr {[llength $loads] > 0}] [expr {[llength [lsort -unique -real $loads]] == [llength $loads]}]
} -result {1 1}

test deck-no-sweep "a deck with no foreach cl_ff line is an error" -body {
    list [catch {elr::probe_load::deck_loads [file join $cases probe_load_deck_no_sweep.sp]} message] $message
} -match glob -result {1 {elr::probe_load: */probe_load_deck_no_sweep.sp has 0 'foreach cl_ff' lines, not one}}

test deck-bad-load "a load that is not a number is an error naming it" -body {
    list [catch {elr::probe_load::deck_loads [file join $cases probe_load_deck_bad_load.sp]} message] $message
} -match glob -result {1 {elr::probe_load: */probe_load_deck_bad_load.sp: load '3x' is not a number}}

test deck-missing "a missing deck is an error" -body {
    list [catch {elr::probe_load::deck_loads [file join $cases probe_load_deck_absent.sp]} message] $message
} -match glob -result {1 {elr::probe_load: no deck */probe_load_deck_absent.sp}}

# Wire capacitance

test wire-cap "the Cw lines on a node summed in fF, node names in any case" -body {
    set netlist [file join $cases probe_load_netlist.spice]
    lmap node {OUT OUT_N} {format %.6f [elr::probe_load::wire_cap_ff $netlist elr_pfal_buf_1 $node]}
} -result {0.400000 0.650000}

test wire-cap-missing-node "a node with no Cw line is an error naming it, not 0 fF" -body {
    set netlist [file join $cases probe_load_netlist.spice]
    list [catch {elr::probe_load::wire_cap_ff $netlist elr_pfal_buf_1 PHI} message] $message
} -match glob -result {1 {elr::probe_load: */probe_load_netlist.spice: .subckt elr_pfal_buf_1 has no Cw line on node PHI}}

test wire-cap-bad-value "a Cw value that is not a SPICE number is an error" -body {
    set netlist [file join $cases probe_load_netlist_bad_cap.spice]
    list [catch {elr::probe_load::wire_cap_ff $netlist elr_pfal_buf_1 A} message] $message
} -match glob -result {1 {elr::probe_load: */probe_load_netlist_bad_cap.spice: Cw1: elr::netlist: '2.5x-16' is not a SPICE number}}

test wire-cap-truncated "a netlist cut off inside its .subckt is an error" -body {
    set netlist [file join $cases probe_load_netlist_truncated.spice]
    list [catch {elr::probe_load::wire_cap_ff $netlist elr_pfal_buf_1 OUT} message] $message
} -match glob -result {1 {elr::netlist: */probe_load_netlist_truncated.spice: .subckt elr_pfal_buf_1 has no .ends*}}

test wire-cap-missing-file "a missing netlist is an error" -body {
    set netlist [file join $cases probe_load_netlist_absent.spice]
    list [catch {elr::probe_load::wire_cap_ff $netlist elr_pfal_buf_1 OUT} message] $message
} -match glob -result {1 {elr::netlist: no netlist file */probe_load_netlist_absent.spice}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
