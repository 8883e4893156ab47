# The test runner, tests/all.tcl
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder runner]
set cases [file join $root tests cases runner]

# Runs the runner on some case files with a given list of misses; returns {exit lastline output}.
proc run_runner {files {misses ""}} {
    if {$misses eq ""} { set misses [file join $::run none.txt] }
    set env_misses [list ELR_KNOWN_MISSES=$misses]
    set code [catch {exec env {*}$env_misses tclsh [file join $::root tests all.tcl] \
        {*}[lmap f $files {file join $::cases $f}] 2>@1} out]
    # exec adds this line to the output of a process that exits non-zero.
    regsub {\nchild process exited abnormally$} $out {} out
    set last [lindex [split [string trimright $out \n] \n] end]
    return [list $code $last $out]
}

test runner-pass {two passing cases} -body {
    lrange [run_runner pass.tcl] 0 1
} -result {0 {2 passed, 0 failed}}

test runner-unlisted-failure {a failing case not listed fails the run} -body {
    lrange [run_runner {pass.tcl fail.tcl}] 0 1
} -result {1 {3 passed, 1 failed}}

test runner-listed-miss {a listed miss is printed and does not fail the run} -body {
    lassign [run_runner {pass.tcl fail.tcl} [file join $::cases misses_fail_bad.txt]] code last out
    list $code $last [regexp {listed misses: 1} $out] [regexp {listed miss: fail.tcl fail-bad} $out]
} -result {0 {3 passed, 0 failed} 1 1}

test runner-miss-absent {a listed miss that did not run fails the run} -body {
    lassign [run_runner {pass.tcl fail.tcl} [file join $::cases misses_absent.txt]] code last out
    list $code $last [regexp {listed miss fail.tcl fail-gone did not run} $out]
} -result {1 {3 passed, 2 failed} 1}

test runner-miss-passing {a listed miss that passes fails the run: the list is stale} -body {
    lassign [run_runner pass.tcl [file join $::cases misses_passing.txt]] code last out
    list $code $last [regexp {listed miss pass.tcl pass-1 passed} $out]
} -result {1 {2 passed, 1 failed} 1}

test runner-miss-other-file {in a run of named files, a listed miss of a file not named is not judged} -body {
    lrange [run_runner pass.tcl [file join $::cases misses_fail_bad.txt]] 0 1
} -result {0 {2 passed, 0 failed}}

# A full run: every test_*.tcl of a folder, no file named.
proc run_full {misses} {
    set code [catch {exec env ELR_KNOWN_MISSES=[file join $::cases $misses] \
        ELR_TEST_DIR=[file join $::cases full] tclsh [file join $::root tests all.tcl] 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $code [lindex [split [string trimright $out \n] \n] end] $out]
}

test runner-full-listed {a full run with its one listed miss passes} -body {
    lrange [run_full misses_full.txt] 0 1
} -result {0 {3 passed, 0 failed}}

test runner-full-file-gone {a full run fails on a listed miss whose test file is gone} -body {
    lassign [run_full misses_file_gone.txt] code last out
    list $code $last [regexp {listed miss test_gone.tcl gone-1 names no test file} $out]
} -result {1 {3 passed, 1 failed} 1}

test runner-skipped {a skipped case fails the run} -body {
    lrange [run_runner skip.tcl] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-crash {a file with no summary fails the run} -body {
    lassign [run_runner {crash.tcl pass.tcl}] code last out
    list $code $last [regexp {crash.tcl: no tcltest summary} $out]
} -result {1 {2 passed, 1 failed} 1}

test runner-garbled-misses {a list line without a reason fails the run} -body {
    lassign [run_runner pass.tcl [file join $::cases misses_garbled.txt]] code last out
    list $code $last [regexp {want 'file test reason'} $out]
} -result {1 {0 passed, 1 failed} 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
