# Second measures of the correctness judge
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder second_measure]
source [file join $root bench gen_correct.tcl]
source [file join $root bench judge_correct.tcl]

# Points compared
# Each point is a gate, a corner and the written-apart deck that measures it. elr_pfal_buf_1
# is taken at ss with a ground load on each output rail, where the residual is about a third
# of VCLK. The LVT buffer is taken with no load at ss and at tt for its lower Wait plateau.
# The two must agree within 5 %, so a factor of 2, a swapped rail (residual near 0 or near
# 100 %), a delay from the wrong edge or a plateau read in the wrong quarter (0 V or VCLK
# there) fails.
set points {
    buf_ss     {cell elr_pfal_buf_1     corner ss deck second_measure_buf_1.sp}
    lvt_buf_ss {cell elr_pfal_lvt_buf_1 corner ss deck second_measure_lvt_buf_1.sp}
    lvt_buf_tt {cell elr_pfal_lvt_buf_1 corner tt deck second_measure_lvt_buf_1.sp}
}
proc point {name key} { dict get $::points $name $key }

# Ground load of the buf_1 deck
# The generated deck at that point carries the written-apart deck's own load.
proc hand_ground_ff {deck} {
    if {![regexp -line {^COUT out 0 ([0-9.]+)f$} [read_text $deck] - ff]} {
        error "[file tail $deck] has no 'COUT out 0 Cf' line"
    }
    return $ff
}

# Decks queued (needs PDK_ROOT, ngspice, iverilog and make all)
dict for {name point} $points {
    set cell [dict get $point cell]
    set corner_name [dict get $point corner]
    set hand_deck [file join $root bench [dict get $point deck]]
    set generated [file join $run generated_$name]
    queue_deck generated_$name $generated {
        set given {}
        if {[regexp -line {^COUT } [read_text $hand_deck]]} {
            set given [dict create loads [list [list ground_both both [hand_ground_ff $hand_deck]]]]
        }
        elr::correct::write $generated $cell $corner_name $given
        read_text [file join $generated [elr::correct::bench_name $cell].spice]
    }

    # The written-apart deck reads corner.sp from its run folder.
    set apart [file join $run apart_$name]
    file mkdir $apart
    if {[catch {
        set corner [elr::corners::corner $corner_name]
        set process [dict get $corner process]
        write_text [file join $apart corner.sp] [join [list ".lib \"[elr::ngspice::library $process]\" $process" \
            ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"] \n]\n
    } message]} {
        elr::ngspice::record apart_$name -1 "not started: $message"
    } else {
        elr::ngspice::queue apart_$name $apart $hand_deck
    }
}

proc vdd {name} {
    dict get [elr::corners::corner [point $name corner]] vdd
}

proc judged_generated {name} {
    set faults [elr::ngspice::faults [elr::ngspice::result generated_$name]]
    if {[llength $faults]} { error "generated deck at $name: [join $faults {; }]" }
    set bench [elr::correct::bench_name [point $name cell]]
    set dir [file join $::run generated_$name]
    dict remove [elr::judge::judge [file join $dir $bench.expected.txt] \
        [file join $dir $bench.wave.txt] [vdd $name]] notes
}

proc measured_apart {name figure} {
    set deck bench/[point $name deck]
    set result [elr::ngspice::result apart_$name]
    set faults [elr::ngspice::faults $result]
    if {[llength $faults]} { error "$deck at $name: [join $faults {; }]" }
    if {![regexp -line "^$figure = (\\S+)\$" [lindex $result 1] - value] || ![string is double -strict $value]} {
        error "$deck at $name printed no $figure"
    }
    return $value
}

# Cells of the generated deck, in instance order
proc generated_cells {name} {
    set bench [elr::correct::bench_name [point $name cell]]
    set text [read_text [file join $::run generated_$name $bench.spice]]
    lmap {line cell} [regexp -all -inline -line {^X\S+\s.*\s(\S+)$} $text] { set cell }
}

# Agreement within 5 % of the second, or an error naming both
proc agree {first second} {
    if {abs($first - $second) > 0.05 * abs($second)} {
        error "judge $first, written-apart deck $second: more than 5 % apart"
    }
    return agree
}

# elr_pfal_buf_1 at ss, 5 fF

test second-corner "the buf_1 deck's thresholds (0.8 V, 1.6 V) are the ss corner's VCLK/2 and VCLK" -body {
    list [vdd buf_ss] [measured_apart buf_ss phi_half]
} -result {1.6 8.000000e-01}

test second-residual-far-from-0 "at this point the written-apart residual is far from 0 and from 100 % (20 to 60 %)" -body {
    set r [measured_apart buf_ss residual_pct]
    expr {$r > 20 && $r < 60}
} -result 1

test second-residual "residual_pct: the judge and the written-apart deck within 5 %" -body {
    agree [dict get [judged_generated buf_ss] residual_pct] [measured_apart buf_ss residual_pct]
} -result agree

test second-delay "delay_ps: the judge and the written-apart deck within 5 %" -body {
    agree [dict get [judged_generated buf_ss] delay_ps] [measured_apart buf_ss delay_ps]
} -result agree

test second-plateau "plateau_v: the judge and the written-apart deck within 5 %" -body {
    agree [dict get [judged_generated buf_ss] plateau_v] [measured_apart buf_ss plateau_v]
} -result agree

test second-right "at this point the generated deck is judged right in all 4 cycles, all 4 pairs" -body {
    set result [judged_generated buf_ss]
    list [dict get $result wrong] [dict get $result pairs]
} -result {0 4}

# elr_pfal_lvt_buf_1 at ss and tt, no load

foreach name {lvt_buf_ss lvt_buf_tt} {
    set corner_name [point $name corner]

    test lvt-family-$corner_name "$corner_name: the generated deck's drivers and load are LVT buffers, as in the written-apart deck" -body {
        generated_cells $name
    } -result [lrepeat 4 elr_pfal_lvt_buf_1]

    test lvt-right-$corner_name "$corner_name: the written-apart deck runs at the corner's vdd and holds the rail due high above VCLK/2" -body {
        set vclk [measured_apart $name vclk]
        list [expr {abs($vclk - [vdd $name]) < 1e-6}] [expr {[measured_apart $name hold_low_v] > $vclk / 2}]
    } -result {1 1}

    test lvt-plateau-$corner_name "$corner_name: plateau_v of the LVT buffer, the judge and the written-apart deck within 5 %" -body {
        agree [dict get [judged_generated $name] plateau_v] [measured_apart $name plateau_v]
    } -result agree

    test lvt-judged-right-$corner_name "$corner_name: the generated LVT deck is judged right in all 4 cycles, all 4 pairs" -body {
        set result [judged_generated $name]
        list [dict get $result wrong] [dict get $result pairs]
    } -result {0 4}
}

# The comparison itself

test agree-cases "the comparison fails 5.1 % apart in either order and passes 4.9 % apart" -body {
    list [catch {agree 105.1 100}] [catch {agree 100 105.4}] [agree 104.9 100] [agree 100 104.9]
} -result {1 1 agree agree}

# Figures, for the record
foreach name [dict keys $points] {
    if {![catch {list [dict get [judged_generated $name] plateau_v] [measured_apart $name plateau_v]} pair]} {
        puts "plateau_v at $name: judge [lindex $pair 0] V, written-apart deck [lindex $pair 1] V"
    }
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
