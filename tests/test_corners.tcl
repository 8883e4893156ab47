# Tests of the corners reader
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cases [file join $root tests cases]
set run [run_folder corners]

source [file join $root bench corners.tcl]

test good-file {every [[corner]] in file order, other tables and comments passed over} -body {
    elr::corners::table [file join $cases corners_good.toml]
} -result {typical {process tt vdd 1.75 temp -40} slow {process ss vdd 1.5 temp 1.25e2}}

test one-corner "one corner of a good file by its name" -body {
    elr::corners::corner slow [file join $cases corners_good.toml]
} -result {process ss vdd 1.5 temp 1.25e2}

test no-vdd "a corner without vdd is an error naming the corner" -body {
    list [catch {elr::corners::table [file join $cases corners_no_vdd.toml]} message] $message
} -match glob -result {1 {elr::corners: */tests/cases/corners_no_vdd.toml: corner ss has no vdd}}

test vdd-not-a-number {vdd = "abc" is an error naming the line and the corner} -body {
    list [catch {elr::corners::table [file join $cases corners_bad_vdd.toml]} message] $message
} -match glob -result {1 {elr::corners: */tests/cases/corners_bad_vdd.toml:5: corner tt: vdd = "abc" is not a number}}

test garbled-line "a line in a corner that is no key = value is an error naming the line" -body {
    list [catch {elr::corners::table [file join $cases corners_garbled_line.toml]} message] $message
} -match glob -result {1 {elr::corners: */corners_garbled_line.toml:5:*}}

test key-twice "a key given twice in one corner is an error naming the line" -body {
    list [catch {elr::corners::table [file join $cases corners_key_twice.toml]} message] $message
} -match glob -result {1 {elr::corners: */corners_key_twice.toml:6: vdd given twice in one corner}}

test unquoted-name "a name without quotes is an error naming the line" -body {
    list [catch {elr::corners::table [file join $cases corners_unquoted_name.toml]} message] $message
} -match glob -result {1 {elr::corners: */corners_unquoted_name.toml:3: name = tt is not a quoted name}}

test missing-file "a missing file is an error naming it" -body {
    set absent [file join $cases corners_absent.toml]
    list [file exists $absent] [catch {elr::corners::table $absent} message] $message
} -match glob -result {0 1 {elr::corners: no file */tests/cases/corners_absent.toml}}

test missing-corner "asking for a corner the file does not have is an error listing those it has" -body {
    list [catch {elr::corners::corner ff [file join $cases corners_good.toml]} message] $message
} -match glob -result {1 {elr::corners: */corners_good.toml has no corner ff (it has: typical, slow)}}

test name-twice "two corners of one name are an error" -body {
    list [catch {elr::corners::table [file join $cases corners_twice.toml]} message] $message
} -match glob -result {1 {elr::corners: */corners_twice.toml:8: a second corner tt}}

test locked-file "the locked specification has tt at 1.8 V, 25 C and ss at 1.6 V, 100 C" -body {
    set corners [elr::corners::table]
    lmap name {tt ss} {
        list $name [dict get $corners $name process] [dict get $corners $name vdd] [dict get $corners $name temp]
    }
} -result {{tt tt 1.8 25} {ss ss 1.6 100}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
