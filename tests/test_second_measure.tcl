# Second measure of the correctness bench's judge (architecture section 12): residual_pct,
# delay_ps and plateau_v of the extracted elr_pfal_buf_1 at one operating point, from the generated
# deck and bench/judge_correct.tcl, against bench/second_measure_buf_1.sp, a deck written
# apart that measures them with ngspice's .meas. The point is the ss corner with a ground
# load on each output rail, where the residual is about a third of VCLK; within 5 %, which
# a factor of 2, a swapped rail (residual near 0 or near 100 %), a delay taken from the
# wrong edge or a plateau read in the wrong quarter (0 V or VCLK there) would break.
# Run: tclsh tests/test_second_measure.tcl   (needs PDK_ROOT, ngspice, iverilog, `make all`)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder second_measure]
source [file join $root bench gen_correct.tcl]
source [file join $root bench judge_correct.tcl]

set hand_deck [file join $root bench second_measure_buf_1.sp]
set corner_name ss
set corner [elr::corners::corner $corner_name]

# The written-apart deck's load and corner, so that the generated deck is made alike.
proc hand_ground_ff {} {
    if {![regexp -line {^COUT out 0 ([0-9.]+)f$} [read_text $::hand_deck] - ff]} {
        error "bench/second_measure_buf_1.sp has no 'COUT out 0 Cf' line"
    }
    return $ff
}

# The generated deck, as signoff's but for a run by hand at the corner, with the load.
set generated [file join $run generated]
queue_deck generated $generated {
    elr::correct::write $generated elr_pfal_buf_1 $corner_name [dict create loads [list [list ground_both both [hand_ground_ff]]]]
    read_text [file join $generated correct_buf_1.spice]
}
# The written-apart deck reads corner.sp from its run folder.
set apart [file join $run apart]
file mkdir $apart
if {[catch {
    set process [dict get $corner process]
    write_text [file join $apart corner.sp] [join [list ".lib \"[elr::ngspice::library $process]\" $process" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"] \n]\n
} message]} {
    elr::ngspice::record apart -1 "not started: $message"
} else {
    elr::ngspice::queue apart $apart $hand_deck
}

proc judged_generated {} {
    set faults [elr::ngspice::faults [elr::ngspice::result generated]]
    if {[llength $faults]} { error "generated deck: [join $faults {; }]" }
    dict remove [elr::judge::judge [file join $::generated correct_buf_1.expected.txt] \
        [file join $::generated correct_buf_1.wave.txt] [dict get $::corner vdd]] notes
}
proc measured_apart {figure} {
    set result [elr::ngspice::result apart]
    set faults [elr::ngspice::faults $result]
    if {[llength $faults]} { error "bench/second_measure_buf_1.sp: [join $faults {; }]" }
    if {![regexp -line "^$figure = (\\S+)\$" [lindex $result 1] - value] || ![string is double -strict $value]} {
        error "bench/second_measure_buf_1.sp printed no $figure"
    }
    return $value
}
# {first second}, or an error naming both, when they differ by more than 5 % of the second.
proc agree {first second} {
    if {abs($first - $second) > 0.05 * abs($second)} {
        error "judge $first, written-apart deck $second: more than 5 % apart"
    }
    return agree
}

test second-corner "the written-apart deck's thresholds (0.8 V, 1.6 V) are the ss corner's VCLK/2 and VCLK" -body {
    list [dict get $corner vdd] [measured_apart phi_half]
} -result {1.6 8.000000e-01}

test second-residual-far-from-0 "at this point the written-apart residual is far from 0 and from 100 % (20 to 60 %)" -body {
    set r [measured_apart residual_pct]
    expr {$r > 20 && $r < 60}
} -result 1

test second-residual "residual_pct: the judge and the written-apart deck within 5 %" -body {
    agree [dict get [judged_generated] residual_pct] [measured_apart residual_pct]
} -result agree

test second-delay "delay_ps: the judge and the written-apart deck within 5 %" -body {
    agree [dict get [judged_generated] delay_ps] [measured_apart delay_ps]
} -result agree

test second-plateau "plateau_v: the judge and the written-apart deck within 5 %" -body {
    agree [dict get [judged_generated] plateau_v] [measured_apart plateau_v]
} -result agree

test second-right "at this point the generated deck is judged right in all 4 cycles, all 4 pairs" -body {
    set result [judged_generated]
    list [dict get $result wrong] [dict get $result pairs]
} -result {0 4}

test agree-cases "the comparison fails 5.1 % apart in either order and passes 4.9 % apart" -body {
    list [catch {agree 105.1 100}] [catch {agree 100 105.4}] [agree 104.9 100] [agree 100 104.9]
} -result {1 1 agree agree}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
