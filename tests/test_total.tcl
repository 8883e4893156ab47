# Tests of the closing count
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder total]
set cases [file join $root tests cases total]

# tests/total.tcl run: {exit_status last_line output}
proc total {own signoff exit_status} {
    set code [catch {exec tclsh [file join $::root tests total.tcl] \
        [file join $::cases $own] [file join $::cases $signoff] $exit_status 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    list $code [lindex [split [string trimright $out \n] \n] end] $out
}

test total-open {own tests pass, SIGNOFF OPEN with exit 0: signoff counts as one more pass} -body {
    lrange [total own_pass.txt signoff_open.txt 0] 0 1
} -result {0 {181 passed, 0 failed}}

test total-pass {SIGNOFF PASS with exit 0 counts as a pass} -body {
    lrange [total own_pass.txt signoff_pass.txt 0] 0 1
} -result {0 {181 passed, 0 failed}}

test total-fail {SIGNOFF FAIL with exit 1 counts as a failure} -body {
    lassign [total own_pass.txt signoff_fail.txt 1] code last out
    list $code $last [regexp {SIGNOFF FAIL counts as 1 failed} $out]
} -result {1 {180 passed, 1 failed} 1}

test total-open-nonzero {an OPEN line with a non-zero exit counts as a failure} -body {
    lrange [total own_pass.txt signoff_open.txt 1] 0 1
} -result {1 {180 passed, 1 failed}}

test total-partial {SIGNOFF PARTIAL (checks left out) counts as a failure} -body {
    lrange [total own_pass.txt signoff_partial.txt 0] 0 1
} -result {1 {180 passed, 1 failed}}

test total-crash {a signoff log with no verdict line counts as a failure} -body {
    lassign [total own_pass.txt signoff_crash.txt 1] code last out
    list $code $last [regexp {no verdict} $out]
} -result {1 {180 passed, 1 failed} 1}

test total-missing-signoff-log {a missing signoff log counts as a failure} -body {
    lrange [total own_pass.txt no_such_log.txt 0] 0 1
} -result {1 {180 passed, 1 failed}}

test total-own-failures {the own tests' failures are carried into the total} -body {
    lrange [total own_fail.txt signoff_open.txt 0] 0 1
} -result {1 {179 passed, 2 failed}}

test total-own-garbled {an own-tests log with no count line counts as one failure} -body {
    lassign [total own_garbled.txt signoff_open.txt 0] code last out
    list $code $last [regexp {own tests: no count} $out]
} -result {1 {1 passed, 1 failed} 1}

test total-exit-garbled {an exit status that is not a number counts as a failure} -body {
    lrange [total own_pass.txt signoff_open.txt x] 0 1
} -result {1 {180 passed, 1 failed}}

test total-usage {a call with too few arguments fails} -body {
    set code [catch {exec tclsh [file join $::root tests total.tcl] a b} out]
    list $code [lindex [split $out \n] 1]
} -result {1 {0 passed, 1 failed}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
