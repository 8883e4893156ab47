# Runs every tests/test_*.tcl in its own tclsh; the last line is "N passed, N failed".

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc read_misses {path} {
    set misses {}
    if {![file exists $path]} { return $misses }
    set f [open $path]
    set lineno 0
    while {[gets $f line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] < 3} {
            close $f
            error "tests/known_misses.txt:$lineno: want 'file test reason', got '$line'"
        }
        dict set misses [lindex $line 0]/[lindex $line 1] [lrange $line 2 end]
    }
    close $f
    return $misses
}

# Another list and test folder for the runner's own tests
set misses_file [file join $root tests known_misses.txt]
if {[info exists ::env(ELR_KNOWN_MISSES)]} { set misses_file $::env(ELR_KNOWN_MISSES) }
set test_dir [file join $root tests]
if {[info exists ::env(ELR_TEST_DIR)]} { set test_dir $::env(ELR_TEST_DIR) }
if {[catch {read_misses $misses_file} misses]} { puts $misses; puts "0 passed, 1 failed"; exit 1 }
set files [lsort [glob -nocomplain -directory $test_dir test_*.tcl]]
set full_run [expr {$argc == 0}]
if {!$full_run} { set files [lmap a $argv {file normalize $a}] }
if {[llength $files] == 0} { puts "no test files"; puts "0 passed, 1 failed"; exit 1 }

# Each file prints a line per passed and failed case, so that a listed miss that did not
# run can be told from one that passed.
set ::env(TCLTEST_OPTIONS) "-verbose bpe"

# A failing case listed in tests/known_misses.txt (file test reason) is printed and counted
# as a listed miss and does not fail the run. Any other failure, a skipped case, a crash, a
# file with no tcltest summary, or a listed miss that passed or did not run fails it.
set passed 0
set failed 0
set listed 0
set problems {}
foreach file $files {
    set name [file tail $file]
    set code [catch {exec tclsh $file 2>@1} out opts]
    # The per-case pass lines are for the listed-miss check below, not for the reader.
    puts [join [lsearch -all -inline -not -glob [split $out \n] {++++ * PASSED}] \n]
    flush stdout
    set outputs($name) $out
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total p s f]} {
        incr failed
        lappend problems "$name: no tcltest summary (crash or exit before cleanupTests)"
        continue
    }
    incr passed $p
    if {$s > 0} {
        incr failed $s
        lappend problems "$name: $s skipped (nothing may be skipped)"
    }
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED} $out] {
        if {[dict exists $misses $name/$test]} {
            incr listed
            puts "listed miss: $name $test: [dict get $misses $name/$test]"
            dict unset misses $name/$test
        } else {
            incr failed
            lappend problems "$name: $test failed"
        }
    }
    # A failing count with no named test (error outside a test) still fails.
    set named [llength [regexp -all -inline -line {^==== \S+ FAILED} $out]]
    if {$f > $named} {
        incr failed [expr {$f - $named}]
        lappend problems "$name: [expr {$f - $named}] failures without a test name"
    }
    if {$code != 0 && $f == 0} {
        incr failed
        lappend problems "$name: exit status [dict get $opts -errorcode] with no failed test"
    }
}
# Misses still in the dict did not fail. A partial run leaves those of other files alone;
# a full run fails on a miss whose file is gone, so that a miss never vanishes with it.
set ran [lmap f $files {file tail $f}]
dict for {key reason} $misses {
    lassign [split $key /] name test
    if {$name ni $ran} {
        if {$full_run} {
            incr failed
            lappend problems "listed miss $name $test names no test file in $test_dir"
        }
        continue
    }
    incr failed
    if {[info exists outputs($name)] && [lsearch -exact [split $outputs($name) \n] "++++ $test PASSED"] >= 0} {
        lappend problems "listed miss $name $test passed: remove it from the list of misses"
    } else {
        lappend problems "listed miss $name $test did not run"
    }
}
foreach p $problems { puts "FAILED: $p" }
puts "listed misses: $listed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
