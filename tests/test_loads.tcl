# Tests of the load sweep and the limits written from it
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder loads]
source [file join $root bench load_sweep.tcl]
source [file join $root bench load_limits.tcl]
source [file join $root bench load_check.tcl]
set cases [file join $root tests cases loads]

# --- pass rule ---

foreach {case figures result} {
        right {wrong 0 residual_pct 0.0} 1
        residual-at-limit {wrong 0 residual_pct 5.0} 1
        residual-just-past {wrong 0 residual_pct 5.001} 0
        one-wrong {wrong 1 residual_pct 0.0} 0} {
    test passes-$case "a probe with $figures passes: $result" -body {
        elr::load_sweep::passes $figures
    } -result $result
}

foreach {case figures} {no-residual {wrong 0} not-a-number {wrong 0 residual_pct nan}} {
    test passes-$case "a probe without a numeric residual ($case) is an error" -body {
        elr::load_sweep::passes $figures
    } -returnCodes error -match glob -result {elr::load_sweep: a probe without a number for residual_pct*}
}

# --- search ---

# Gate passing up to threshold fF
proc up_to {threshold load} { expr {$load <= $threshold} }

test search-found "a gate that passes up to 3.36 fF: limit 3.36, the next probe failing within 10 %" -body {
    set result [elr::load_sweep::search {up_to 3.36}]
    list [dict get $result limit] [dict get $result bound] [dict get $result next] \
        [lmap point [dict get $result points] {lindex $point 0}]
} -result {3.36 found 3.67 {0.0 2.0 4.0 2.83 3.36 3.67}}

test search-ceiling "a gate that never fails up to 64 fF: limit 64, bound ceiling" -body {
    set result [elr::load_sweep::search {up_to 1000}]
    list [dict get $result limit] [dict get $result bound] [dict get $result next]
} -result {64.0 ceiling {}}

test search-fails-at-zero "a gate that fails with no load: limit 0, bound floor, one probe" -body {
    set result [elr::load_sweep::search {up_to -1}]
    list [dict get $result limit] [dict get $result bound] [llength [dict get $result points]]
} -result {0.0 floor 1}

test search-below-bottom "a gate that fails down to 0.125 fF: limit 0, floor, next 0.125" -body {
    set result [elr::load_sweep::search {up_to 0.05}]
    list [dict get $result limit] [dict get $result bound] [dict get $result next]
} -result {0.0 floor 0.125}

# Thresholds across the range, found going up and going down
test search-tolerance "for 40 thresholds from 0.13 to 60 fF, limit <= threshold < next <= 1.1 limit" -body {
    set bad {}
    for {set i 0} {$i < 40} {incr i} {
        set threshold [expr {0.13 * pow(60 / 0.13, $i / 39.0)}]
        set result [elr::load_sweep::search [list up_to $threshold]]
        dict with result {}
        if {$bound ne "found" || $limit > $threshold || $next <= $threshold || $next > 1.1 * $limit + 1e-9} {
            lappend bad [list $threshold $limit $bound $next]
        }
    }
    set bad
} -result {}

test search-bad-probe "a probe that answers neither 0 nor 1 is an error" -body {
    elr::load_sweep::search {apply {{load} { return maybe }}}
} -returnCodes error -result {elr::load_sweep: the probe at 0.0 fF gave 'maybe', not 0 or 1}

# Failure window between 0.9 and 1.1 fF, a known miss
# The search never probes there and states 64 fF. It assumes that a failure at one load means
# failure at every larger one, and the load deck signs off the stated point only, so the case
# is listed in tests/known_misses.txt.
test search-window-below "a failure window below the first probes is found (limit under 0.9 fF)" -body {
    set result [elr::load_sweep::search {apply {{load} { expr {$load < 0.9 || $load > 1.1} }}}]
    expr {[dict get $result limit] < 0.9}
} -result 1

test faults-error-line "an ngspice error line in a probe's output is a fault" -body {
    elr::load_sweep::faults "ngspice 12 -> tran 10p 1u\nError: no such vector out\ndone"
} -result {{Error: no such vector out}}

test faults-clean "a probe's output with no error line has no fault" -body {
    elr::load_sweep::faults "No. of Data Rows : 8125\nngspice 39 -> echo @@probe"
} -result {}

# --- result files ---

proc result_file {name text} {
    set path [file join $::run $name.txt]
    write_text $path $text
    return $path
}
set good "# elr_pfal_buf_1 ss 100 MHz, ground_both on both\nprobe 0.0 fF: wrong 0, residual_pct 0.024\nprobe 4.0 fF: wrong 0, residual_pct 19.359\nlimit elr_pfal_buf_1 ss 100 ground_both both 3.36 found 3.67\n"
set job {elr_pfal_buf_1 ss 100 ground_both both}

test result-read "a sweep's result file gives its limit, bound and next probe" -body {
    elr::load_limits::read_result [result_file good $good] {*}$job
} -result {3.36 found 3.67}

foreach {case text message} [list \
        two-limits "$good[lindex [split $good \n] end-1]\n" {*2 limit lines, not 1} \
        other-job [string map {ground_both pair} $good] {*the limit of elr_pfal_buf_1 ss 100 pair both, not of *} \
        garbled-line [string map {"probe 4.0" "probe four"} $good] {*:3: not a probe or limit line: 'probe four*} \
        bad-bound [string map {found guessed} $good] {*BOUND one of found ceiling floor*} \
        negative [string map {" 3.36 " " -3.36 "} $good] {*FF at least 0*} \
        no-probe [join [lsearch -all -inline -not [split $good \n] probe*] \n] {*no probe line}] {
    test result-$case "a result file that is not one sweep's ($case) is an error" -body {
        elr::load_limits::read_result [result_file $case $text] {*}$job
    } -returnCodes error -match glob -result $message
}

test result-missing "a missing result file is an error naming make loads" -body {
    elr::load_limits::read_result [file join $run nothing.txt] {*}$job
} -returnCodes error -match glob -result {no sweep result * (run make loads)}

# --- limits kept from a figures file ---

set kept_text "# made up\nlimit elr_pfal_lvt_buf_1 ss 100 pair both 1.54 found\nlimit elr_pfal_lvt_buf_1 tt 100 pair both 64 ceiling\nlimit elr_pfal_buf_1 ss 100 pair both 0.595 found\n"

test kept-read "kept limits: the named cell's limit lines, each with no next probe" -body {
    elr::load_limits::kept [result_file kept $kept_text] elr_pfal_lvt_buf_1
} -result {{elr_pfal_lvt_buf_1 ss 100 pair both} {1.54 found {}} {elr_pfal_lvt_buf_1 tt 100 pair both} {64 ceiling {}}}

foreach {case text message} [list \
        floor [string map {"1.54 found" "0 floor"} $kept_text] {*a floor cannot be kept without its sweep*} \
        short-line [string map {"1.54 found" "1.54"} $kept_text] {*a limit line is 'limit CELL CORNER F CLASS RAIL FF BOUND'*} \
        bad-bound [string map {"1.54 found" "1.54 guessed"} $kept_text] {*BOUND one of found ceiling floor*}] {
    test kept-$case "a kept limit line that cannot stand ($case) is an error" -body {
        elr::load_limits::kept [result_file kept-$case $text] elr_pfal_lvt_buf_1
    } -returnCodes error -match glob -result $message
}

test kept-missing-file "keeping limits from a missing figures file is an error" -body {
    elr::load_limits::kept [file join $run no_figures.txt] elr_pfal_lvt_buf_1
} -returnCodes error -match glob -result {no figures file * to keep limits from}

test kept-incomplete "kept cells lacking one of their limits are an error naming it" -body {
    elr::load_limits::results [elr::correct::gates] [result_file kept-incomplete $kept_text]
} -returnCodes error -match glob -result {elr::load_limits: * has no limit of elr_pfal_and2_1 tt 25 ground_both both to keep}

test kept-not-a-gate "keeping a cell that is not a PFAL gate is an error" -body {
    elr::load_limits::results nokit_buf_1 [result_file kept-nokit $kept_text]
} -returnCodes error -result {elr::load_limits: nokit_buf_1, to keep, is not a PFAL gate}

# --- figures ---

test own-classes "a cell's own capacitors sorted by the pin at their other end, the pair once" -body {
    set own [elr::load_limits::own elr_pfal_buf_1 [file join $cases own_buf.spice]]
    lsort -stride 2 -index 0 [dict map {key value} $own { format %.3f $value }]
} -result {{OUT ground} 0.300 {OUT other} 0.050 {OUT phi_own} 0.100 {OUT stage_before} 0.020 {OUT_N ground} 0.400 {both pair} 0.110}

test own-no-ground "a cell with no capacitor from an output to a supply is an error" -body {
    elr::load_limits::own elr_pfal_buf_1 [file join $cases own_buf_no_ground.spice]
} -returnCodes error -result {elr::load_limits: elr_pfal_buf_1 has no wiring capacitance from OUT_N to a supply}

test deck-fanout "the deck's fan-out: 0.36 um of gate at 1.25 fF/um and the buffer's 0.15 fF from A to the supplies" -body {
    format %.4f [elr::load_limits::deck_fanout elr_pfal_and2_1 1.25 [file join $cases own_buf.spice]]
} -result 0.6000

test deck-fanout-lvt "an LVT gate's deck fan-out is the LVT buffer's: 0.45 fF of gate and its 0.12 fF from A" -body {
    format %.4f [elr::load_limits::deck_fanout elr_pfal_lvt_and2_1 1.25 [file join $cases own_lvt_buf.spice]]
} -result 0.5700

foreach {case cell netlist message} {
        lvt-gate-standard-buffer elr_pfal_lvt_xor2_1 own_buf.spice {*own_buf.spice holds no .subckt elr_pfal_lvt_buf_1}
        standard-gate-lvt-buffer elr_pfal_xor2_1 own_lvt_buf.spice {*own_lvt_buf.spice holds no .subckt elr_pfal_buf_1}
        no-family nokit_buf_1 own_buf.spice {elr::correct: nokit_buf_1 is in neither PFAL family *}} {
    test deck-fanout-$case "the deck fan-out of $cell from $netlist is an error" -body {
        elr::load_limits::deck_fanout $cell 1.25 [file join $cases $netlist]
    } -returnCodes error -match glob -result $message
}

# Made-up ground limits at 100 MHz, alike for each gate
proc ground_results {cells ground both} {
    set results {}
    foreach cell $cells {
        foreach corner {tt ss} {
            foreach {class rail value} [list ground_both both $both ground OUT $ground ground OUT_N 9] {
                dict set results [list $cell $corner 100 $class $rail] [list $value found 1]
            }
        }
    }
    return $results
}

foreach {case ground both expected} {rail-lower 2.5 3.0 3.1 both-lower 3.0 2.5 3.1} {
    test max-capacitance-$case "max_capacitance is the lesser of rail alone and both rails ($case) plus the fan-out" -body {
        set results [ground_results elr_pfal_buf_1 $ground $both]
        set text [elr::load_limits::figures_text $results {} {tt 1.2 ss 1.3} {elr_pfal_buf_1 {tt 0.6 ss 0.6}} test]
        regexp -all -line -inline {^max_capacitance elr_pfal_buf_1 ss .*$} $text
    } -result [list "max_capacitance elr_pfal_buf_1 ss OUT $expected" "max_capacitance elr_pfal_buf_1 ss OUT_N [expr {min(9, $both) + 0.6}]"]
}

# Two families with equal limits and unequal fan-outs, in both orders
foreach {case standard lvt} {lvt-lower 0.6 0.4 lvt-higher 0.4 0.6} {
    test max-capacitance-family-$case "max_capacitance adds each family's own deck fan-out ($standard and $lvt fF)" -body {
        set cells {elr_pfal_buf_1 elr_pfal_lvt_buf_1}
        set fanouts [dict create elr_pfal_buf_1 [list tt 0.2 ss $standard] elr_pfal_lvt_buf_1 [list tt 0.2 ss $lvt]]
        set text [elr::load_limits::figures_text [ground_results $cells 2.5 3.0] {} {tt 1.2 ss 1.3} $fanouts test]
        concat [regexp -all -line -inline {^deck_fanout \S+ ss .*$} $text] \
            [regexp -all -line -inline {^max_capacitance \S+ ss OUT .*$} $text]
    } -result [list "deck_fanout elr_pfal_buf_1 ss $standard" "deck_fanout elr_pfal_lvt_buf_1 ss $lvt" \
        "max_capacitance elr_pfal_buf_1 ss OUT [expr {2.5 + $standard}]" \
        "max_capacitance elr_pfal_lvt_buf_1 ss OUT [expr {2.5 + $lvt}]"]
}

test max-capacitance-no-fanout "a gate with limits and no deck fan-out is an error" -body {
    set results [ground_results {elr_pfal_buf_1 elr_pfal_lvt_buf_1} 2.5 3.0]
    elr::load_limits::figures_text $results {} {tt 1.2 ss 1.3} {elr_pfal_buf_1 {tt 0.6 ss 0.6}} test
} -returnCodes error -result {elr::load_limits: no deck fan-out of elr_pfal_lvt_buf_1}

# Read back by the load check
test figures-read-by-load-check "the load check reads each family's deck fan-out and max_capacitance" -body {
    set cells {elr_pfal_and2_1 elr_pfal_lvt_and2_1}
    set fanouts [dict create elr_pfal_and2_1 {tt 0.62 ss 0.57} elr_pfal_lvt_and2_1 {tt 0.6 ss 0.55}]
    set path [file join $run figures.txt]
    write_text $path [elr::load_limits::figures_text [ground_results $cells 2.5 3.0] {} {tt 1.2 ss 1.3} $fanouts test]
    set figures [elr::load_check::read_figures $path]
    list [lmap cell $cells { elr::load_check::deck_fanout $figures $cell ss }] \
        [lmap cell $cells { dict get $figures max_capacitance [list $cell ss OUT] }]
} -result {{0.57 0.55} {3.07 3.05}}

test figures-committed "tech/load_limits.txt reads, with a deck fan-out for every gate and corner it limits" -body {
    set figures [elr::load_check::read_figures [file join $root tech load_limits.txt]]
    set missing {}
    foreach key [dict keys [dict get $figures limits]] {
        lassign $key cell corner
        if {[catch {elr::load_check::deck_fanout $figures $cell $corner}]} { lappend missing "$cell $corner" }
    }
    lsort -unique $missing
} -result {}

foreach {case limit bound next text} {
        found 3.36 found 3.67 3.36
        ceiling 64.0 ceiling {} {≥ 64}
        fails-at-zero 0.0 floor 0.0 {fails at 0}
        passed-at-zero 0.0 floor 0.125 {< 0.125}} {
    test shown-$case "a $bound limit of $limit fF, next probe '$next', reads '$text'" -body {
        elr::load_limits::shown $limit $bound $next
    } -result $text
}

# Every job of one gate at 100 MHz, made-up limits
proc made_up_results {} {
    set results {}
    set value 1.0
    foreach corner {tt ss} {
        foreach class_rail [elr::correct::class_rails] {
            set value [expr {$value + 0.5}]
            foreach f {25 50 100} {
                dict set results [list elr_pfal_buf_1 $corner $f {*}$class_rail] [list $value found [expr {$value * 1.05}]]
            }
        }
    }
    dict set results {elr_pfal_buf_1 ss 100 pair both} {64.0 ceiling {}}
    return $results
}

test rows-per-corner "the rows: per corner a wrong and a residual_pct row, each setting all 14 loads" -body {
    set text [elr::load_limits::rows_text [made_up_results] test]
    list [regexp -all -line {^name = } $text] [regexp -all -inline -line {^name = .*$} $text] \
        [lsort -unique [lmap line [regexp -all -inline -line {^at = .*$} $text] {llength [regexp -all -inline {=} $line]}]]
} -result {4 {{name = "load_buf_1_wrong_tt"} {name = "load_buf_1_residual_pct_tt"} {name = "load_buf_1_wrong_ss"} {name = "load_buf_1_residual_pct_ss"}} 15}

test rows-stated-load "the ss row sets each load to its ss limit at 100 MHz (pair at its 64 fF ceiling)" -body {
    set text [elr::load_limits::rows_text [made_up_results] test]
    set ss [lindex [regexp -all -inline -line {^at = .*$} $text] 2]
    concat [regexp -inline {gnd_b = [^,]+} $ss] [regexp -inline {pair = [^,]+} $ss]
} -result {{gnd_b = 8.5} {pair = 64}}

test tables-bound "the table shows a ceiling as >= and a found limit as the number" -body {
    set text [elr::load_limits::tables_text [made_up_results] test]
    regexp -line -inline {^\| pair \| both \|.*$} $text
} -result {{| pair | both | 3 | 3 | 3 | 10 | 10 | ≥ 64 |}}

test jobs-count "make loads runs 6 gates (3 a family) x 2 corners x 3 frequencies x 14 classes and rails" -body {
    set jobs [elr::load_limits::jobs]
    list [llength $jobs] [llength [lsort -unique $jobs]] [lindex $jobs 0] \
        [lsort -unique [lmap job $jobs {lindex [file split $job] 2}]]
} -result {504 504 build/loads/elr_pfal_and2_1/tt/25/ground_both-both/result.txt {elr_pfal_and2_1 elr_pfal_buf_1 elr_pfal_lvt_and2_1 elr_pfal_lvt_buf_1 elr_pfal_lvt_xor2_1 elr_pfal_xor2_1}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
