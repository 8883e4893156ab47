# Closing count of make test, signoff as one more case

proc last_line {path} {
    if {![file isfile $path]} { return "" }
    set chan [open $path r]
    set lines [split [string trimright [read $chan] \n] \n]
    close $chan
    return [string trim [lindex $lines end]]
}

if {$argc != 3} {
    puts "usage: tclsh tests/total.tcl OWN_TESTS_LOG SIGNOFF_LOG SIGNOFF_EXIT"
    puts "0 passed, 1 failed"
    exit 1
}
lassign $argv own_log signoff_log signoff_exit

# Own tests' count (a log without one is one failure)
set own [last_line $own_log]
if {[regexp {^(\d+) passed, (\d+) failed$} $own -> passed failed]} {
    puts "own tests: $passed passed, $failed failed"
} else {
    puts "own tests: no count in $own_log (last line '$own')"
    lassign {0 1} passed failed
}

# Signoff passes on PASS or OPEN (every failing item pending) with exit 0
set verdict [last_line $signoff_log]
set word [lindex [regexp -inline {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\M} $verdict] 1]
if {![string is integer -strict $signoff_exit]} {
    set counted failed
    set why "exit status '$signoff_exit' is not a number"
} elseif {$word eq ""} {
    set counted failed
    set why "no verdict line in $signoff_log (exit $signoff_exit)"
} elseif {$word in {PASS OPEN} && $signoff_exit == 0} {
    set counted passed
    set why [expr {$word eq "OPEN" ? "every failing item is on signoff/pending" : "signed off"}]
} else {
    set counted failed
    set why "SIGNOFF $word, exit $signoff_exit"
}
incr $counted
puts "signoff: [expr {$word eq "" ? "no verdict" : "SIGNOFF $word"}] counts as 1 $counted ($why)"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
