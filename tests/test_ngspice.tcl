# Tests of the ngspice runner
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder ngspice]

test clean-log "a clean log and exit 0 give no fault" -body {
    elr::ngspice::faults [list 0 "Circuit: x\nv(out) = 1.2\n"]
} -result {}

test nan-entry "the device listing's NAN entries are not faults" -body {
    elr::ngspice::faults [list 0 "   gm   <<NAN, error = 7>>\n"]
} -result {}

test error-line "an error line is a fault" -body {
    elr::ngspice::faults [list 0 "ok\nError: unknown subckt: x1 foo\n"]
} -result {{Error: unknown subckt: x1 foo}}

test nan-and-error "a NAN entry does not hide a real error on the same line" -body {
    llength [elr::ngspice::faults [list 0 "<<NAN, error = 7>> error on line 3\n"]]
} -result 1

test warning-line "a warning line is a fault" -body {
    elr::ngspice::faults [list 0 "Warning: singular matrix\n"]
} -result {{Warning: singular matrix}}

test model-bin "a missing model bin is a fault" -body {
    llength [elr::ngspice::faults [list 0 "could not find a valid modelname\n"]]
} -result 1

test nonzero-exit "a non-zero exit with a clean log is a fault" -body {
    elr::ngspice::faults [list 1 "looks fine\n"]
} -result {{ngspice exited with 1}}

test not-started "a run that never started is a fault" -body {
    elr::ngspice::faults [list -1 "not started: ngspice is not on PATH"]
} -result {{ngspice exited with -1} {not started: ngspice is not on PATH}}

test library-no-section "a section the library does not hold is an error" -body {
    list [catch {elr::ngspice::library no_such_corner} message] $message
} -match glob -result {1 {elr::ngspice: * has no section no_such_corner}}

test library-no-pdk "no PDK_ROOT is an error" -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    unset -nocomplain ::env(PDK_ROOT)
    set code [catch {elr::ngspice::library tt} message]
    if {$saved ne ""} { set ::env(PDK_ROOT) $saved }
    list $code $message
} -result {1 {elr::ngspice: PDK_ROOT is not set}}

test unknown-run "waiting for a run that was never queued is an error" -body {
    list [catch {elr::ngspice::result never_queued} message] $message
} -result {1 {elr::ngspice: no run named never_queued}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
