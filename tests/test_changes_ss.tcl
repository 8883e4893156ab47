# Cases for the correctness bench (architecture section 7.1, issue 3): at ss, does an
# extracted gate's output change both ways, 0 to 1 and 1 to 0, under the four-phase
# protocol? signoff's logic check (stepped PHI, not the protocol) saw elr_pfal_buf_1
# re-latch its old value at ss and elr_pfal_xor2_1's OUT_N read 0.146 V where 1 was due.
# Here each gate sits in the section 7.1 arrangement: every input pair through two
# elr_pfal_buf_1 stages (PHI1, PHI2) from ideal dual-rail sources, the gate on PHI3, one
# elr_pfal_buf_1 on PHI4 as its load; trapezoids at 100 MHz, VCLK = VPWR = vdd; inputs in a
# de Bruijn order (every ordered pair of input combinations). Each cycle is judged at
# mid-Hold (the rail due high above VCLK/2, the other below) and over the middle 80 % of
# Hold (the low rail at most the locked residual limit). A failing case stays in as a
# listed miss. The bench of issue 3 (bench/gen_correct.tcl and its tested judge) is to take
# these cases over.
# Run: tclsh tests/test_changes_ss.tcl   (needs PDK_ROOT, ngspice, and `make all` done)
# Each deck runs by hand: cd build/tests/changes_ss/CELL && ngspice -b deck.spice
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder changes_ss]

source [file join $root bench corners.tcl]
source [file join $root bench spec_limits.tcl]

set gates {
    elr_pfal_buf_1  {inputs {A}   function {$A}      figure correct_buf_1}
    elr_pfal_and2_1 {inputs {A B} function {$A & $B} figure correct_and2_1}
    elr_pfal_xor2_1 {inputs {A B} function {$A ^ $B} figure correct_xor2_1}
}
set corner [elr::corners::corner ss]
set vclk [dict get $corner vdd]
set period_ns 10

# A de Bruijn sequence over k symbols of order 2, made linear: every ordered pair (a, b)
# of symbols is (s[n-1], s[n]) for exactly one n in 1..k*k.
proc de_bruijn_pairs {k} {
    set seq {}
    for {set a 0} {$a < $k} {incr a} {
        lappend seq $a
        for {set b [expr {$a + 1}]} {$b < $k} {incr b} { lappend seq $a $b }
    }
    # The Lyndon words 0, 0 1, 0 2, ..., 1, 1 2, ... in order make the cyclic sequence;
    # its first symbol again closes the cycle.
    lappend seq [lindex $seq 0]
    return $seq
}

# F of combination c of a gate (its first input the most significant bit).
proc gate_value {cell c} {
    set inputs [dict get $::gates $cell inputs]
    foreach input $inputs at [lreverse [lsearch -all $inputs *]] {
        set $input [expr {($c >> $at) & 1}]
    }
    expr [dict get $::gates $cell function]
}

# A PWL source for one rail: level of each cycle, switching 1 ns into the cycle (PHI1's
# Wait) over 0.1 ns.
proc rail_pwl {name node levels} {
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    set n 0
    foreach level $levels {
        if {$level != $previous} {
            set t [expr {$n * $::period_ns + 1}]
            lappend points ${t}n $previous [format %.1fn [expr {$t + 0.1}]] $level
        }
        set previous $level
        incr n
    }
    return "$name $node 0 PWL([join $points { }])"
}

proc deck_text {cell seq} {
    set inputs [dict get $::gates $cell inputs]
    set process [dict get $::corner process]
    set q [expr {$::period_ns / 4.0}]
    set lines [list "* $cell (extracted) at $process: every ordered pair of input combinations" \
        "* under the four-phase protocol at 100 MHz; cycle n's input combination is the" \
        "* sequence's n-th, judged in cycle n's Hold of PHI3" \
        ".lib \"[elr::ngspice::library $process]\" $process" \
        ".temp [dict get $::corner temp]" \
        ""]
    foreach netlist [lsort -unique [list $cell elr_pfal_buf_1]] {
        lappend lines ".include \"[file join $::root build extracted $netlist.spice]\""
    }
    lappend lines "" "VVPWR vpwr 0 $::vclk" "VVGND vgnd 0 0" \
        "* Power-clocks: Wait, Evaluate, Hold, Recovery of ${q} ns each; PHIk a quarter behind PHI(k-1)."
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "VPHI$k phi$k 0 PULSE(0 $::vclk [expr {$k * $q}]n ${q}n ${q}n ${q}n ${::period_ns}n)"
    }
    set dut_ports {}
    foreach input $inputs at [lreverse [lsearch -all $inputs *]] {
        set node [string tolower $input]
        set bits [lmap c $seq {expr {($c >> $at) & 1}}]
        lappend lines "" [rail_pwl V$node $node [lmap b $bits {expr {$b * $::vclk}}]] \
            [rail_pwl V${node}_n ${node}_n [lmap b $bits {expr {(1 - $b) * $::vclk}}]] \
            "X${node}1 $node ${node}_n phi1 ${node}1 ${node}1_n vpwr vgnd elr_pfal_buf_1" \
            "X${node}2 ${node}1 ${node}1_n phi2 ${node}2 ${node}2_n vpwr vgnd elr_pfal_buf_1"
        lappend dut_ports ${node}2 ${node}2_n
    }
    lappend lines "" "Xdut $dut_ports phi3 out out_n vpwr vgnd $cell" \
        "Xload out out_n phi4 load load_n vpwr vgnd elr_pfal_buf_1" "" \
        ".control" "set num_threads=1" \
        "tran 10p [expr {([llength $seq] + 1) * $::period_ns}]n"
    # PHI3's Hold in cycle n: (n + 1) T to (n + 1.25) T.
    for {set n 1} {$n < [llength $seq]} {incr n} {
        set hold [expr {($n + 1) * $::period_ns}]
        set mid [expr {$hold + $q / 2}]
        set from [expr {$hold + 0.1 * $q}]
        set to [expr {$hold + 0.9 * $q}]
        lappend lines \
            "meas tran out_mid find v(out) at=${mid}n" \
            "meas tran out_n_mid find v(out_n) at=${mid}n" \
            "meas tran out_max max v(out) from=${from}n to=${to}n" \
            "meas tran out_n_max max v(out_n) from=${from}n to=${to}n" \
            "echo \"cycle $n \$&out_mid \$&out_n_mid \$&out_max \$&out_n_max\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Each judged cycle as {n from_value to_value wrong residual_pct}; a deck fault, or a
# cycle that the log does not print, is an error.
proc judged_cycles {cell seq {run ""}} {
    set result [elr::ngspice::result [expr {$run eq "" ? $cell : $run}]]
    set faults [elr::ngspice::faults $result]
    if {[llength $faults]} { error "$cell: [join $faults {; }]" }
    set log [lindex $result 1]
    set cycles {}
    for {set n 1} {$n < [llength $seq]} {incr n} {
        set number {([-+0-9.eE]+)}
        if {![regexp -line "^cycle $n $number $number $number $number\$" $log - om onm ox onx]} {
            error "$cell: cycle $n has no measured line in the log"
        }
        set from [gate_value $cell [lindex $seq [expr {$n - 1}]]]
        set to [gate_value $cell [lindex $seq $n]]
        lassign [expr {$to ? [list $om $onm $onx] : [list $onm $om $ox]}] high_mid low_mid low_max
        set wrong [expr {$high_mid < $::vclk / 2.0 || $low_mid > $::vclk / 2.0}]
        lappend cycles [list $n $from $to $wrong [expr {100.0 * $low_max / $::vclk}]]
    }
    return $cycles
}

# The cycles of one kind of change that fail the section 7.1 criterion, each as
# "cycle N: combination a -> b, ...". A kind with no cycle at all is an error.
proc failing_changes {cell seq from to {run ""}} {
    set limit [elr::spec::max [dict get $::gates $cell figure].residual_pct]
    set found 0
    set failing {}
    foreach cycle [judged_cycles $cell $seq $run] {
        lassign $cycle n f t wrong residual
        if {$f != $from || $t != $to} continue
        incr found
        if {$wrong || $residual > $limit} {
            lappend failing [format "cycle %d: combination %d -> %d, wrong %d, residual %.1f %%" \
                $n [lindex $seq [expr {$n - 1}]] [lindex $seq $n] $wrong $residual]
        }
    }
    if {!$found} { error "$cell: no cycle changes from $from to $to" }
    return $failing
}

set sequences {}
dict for {cell spec} $gates {
    set seq [de_bruijn_pairs [expr {1 << [llength [dict get $spec inputs]]}]]
    dict set sequences $cell $seq
    queue_deck $cell [file join $run $cell] [list deck_text $cell $seq]
}

test de-bruijn "the input order holds every ordered pair of combinations once (2 and 4 combinations)" -body {
    lmap k {2 4} {
        set seq [de_bruijn_pairs $k]
        set pairs {}
        for {set n 1} {$n < [llength $seq]} {incr n} { lappend pairs [lrange $seq $n-1 $n] }
        list [llength $pairs] [llength [lsort -unique $pairs]]
    }
} -result {{4 4} {16 16}}

# The judge on made-up logs of elr_pfal_buf_1 (sequence 0 0 1 1 0: cycle 2 changes 0 to 1,
# cycle 4 changes 1 to 0), one rail just past each threshold. Levels in V at VCLK = vdd.
set limit_pct [elr::spec::max correct_buf_1.residual_pct]
# A log line per cycle: out_mid out_n_mid out_max out_n_max, as the deck prints it.
proc fake_log {cycle2 {cycle4 ""}} {
    set v $::vclk
    set lines [list "cycle 1 0 $v 0 $v" "cycle 2 $cycle2" "cycle 3 $v 0 $v 0"]
    if {$cycle4 ne ""} { lappend lines "cycle 4 $cycle4" }
    join $lines \n
}
proc judge_fake {name log from to} {
    elr::ngspice::record $name 0 $log
    failing_changes elr_pfal_buf_1 {0 0 1 1 0} $from $to $name
}
set half [expr {$vclk / 2.0}]
set at_limit [expr {$vclk * $limit_pct / 100.0}]

test judge-pass "right levels, the low rail exactly at the residual limit: no failing change" -body {
    judge_fake fake-pass [fake_log "$vclk 0 $vclk $at_limit" "0 $vclk $at_limit $vclk"] 0 1
} -result {}

test judge-high-just-low "the rail due high 0.001 V below VCLK/2 at mid-Hold is wrong" -body {
    judge_fake fake-high-low [fake_log "[expr {$half - 0.001}] 0 $vclk 0" "0 $vclk 0 $vclk"] 0 1
} -match glob -result {{cycle 2: combination 0 -> 1, wrong 1, *}}

test judge-low-just-high "the rail due low 0.001 V above VCLK/2 at mid-Hold is wrong (1 to 0)" -body {
    judge_fake fake-low-high [fake_log "$vclk 0 $vclk 0" "[expr {$half + 0.001}] $vclk $vclk $vclk"] 1 0
} -match glob -result {{cycle 4: combination 1 -> 0, wrong 1, *}}

test judge-residual-just-past "the low rail 0.001 V past the residual limit in Hold fails" -body {
    judge_fake fake-residual [fake_log "$vclk 0 $vclk [expr {$at_limit + 0.001}]" "0 $vclk 0 $vclk"] 0 1
} -match glob -result {{cycle 2: combination 0 -> 1, wrong 0, residual *}}

test judge-rails-swapped "a 1-to-0 judge reads OUT_N as the high rail: OUT high there fails" -body {
    judge_fake fake-swapped [fake_log "$vclk 0 $vclk 0" "$vclk 0 $vclk 0"] 1 0
} -match glob -result {{cycle 4: combination 1 -> 0, wrong 1, residual 100.0 %}}

test judge-missing-cycle "a log without cycle 4 is an error, not a pass" -body {
    judge_fake fake-missing [fake_log "$vclk 0 $vclk 0"] 1 0
} -returnCodes error -result {elr_pfal_buf_1: cycle 4 has no measured line in the log}

test judge-garbled-cycle "a cycle line with a word for a number is an error" -body {
    judge_fake fake-garbled [fake_log "$vclk zero $vclk 0" "0 $vclk 0 $vclk"] 0 1
} -returnCodes error -result {elr_pfal_buf_1: cycle 2 has no measured line in the log}

test judge-run-fault "an ngspice run that failed is an error, whatever it printed" -body {
    elr::ngspice::record fake-fault 1 [fake_log "$vclk 0 $vclk 0" "0 $vclk 0 $vclk"]
    failing_changes elr_pfal_buf_1 {0 0 1 1 0} 0 1 fake-fault
} -returnCodes error -match glob -result {elr_pfal_buf_1: ngspice exited with 1*}

dict for {cell spec} $gates {
    set seq [dict get $sequences $cell]
    foreach {from to} {0 1 1 0} {
        test $cell-$from-to-$to "$cell at ss: every cycle where OUT changes from $from to $to is right (section 7.1)" -body {
            failing_changes $cell $seq $from $to
        } -result {}
    }
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
