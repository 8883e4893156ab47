# Judge of the correctness bench

namespace eval elr::judge {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach {command file} {::elr::tech tech/elramp.tcl ::read_text bench/text_files.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::judge::root $file] }
}

proc elr::judge::positive {value} {
    return [expr {[string is double -strict $value] && $value > 0}]
}

# Expected-output file: period_ns hold_start_ns hold_ns phi outputs rows
proc elr::judge::read_expected {path} {
    if {![file isfile $path]} { error "no expected-output file $path" }
    set expected {}
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key in {period_ns hold_start_ns hold_ns}} {
            if {[llength $words] != 2 || ![positive [lindex $words 1]]} {
                error "$path:$number: $key needs one positive number: '$line'"
            }
        } elseif {$key eq "phi"} {
            if {[llength $words] != 2 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $words 1]]} {
                error "$path:$number: phi needs one node name: '$line'"
            }
        } elseif {$key eq "outputs"} {
            if {[llength $words] < 2 || [lsearch -not -regexp [lrange $words 1 end] {^[a-z][a-z0-9_]*$}] >= 0} {
                error "$path:$number: outputs needs one or more node names: '$line'"
            }
        } elseif {[string is integer -strict $key]} {
            if {![dict exists $expected outputs]} {
                error "$path:$number: a cycle before the outputs line"
            }
            set count [llength [dict get $expected outputs]]
            if {[llength $words] != 2 + $count || ![string is integer -strict [lindex $words 1]]
                    || [lindex $words 1] < 0 || [lsearch -not -regexp [lrange $words 2 end] {^[01]$}] >= 0} {
                error "$path:$number: a cycle line is 'cycle combination' and $count value(s) of 0 or 1: '$line'"
            }
            if {$key != [llength $rows]} {
                error "$path:$number: cycle $key where cycle [llength $rows] was due"
            }
            lappend rows [lrange $words 1 end]
            continue
        } else {
            error "$path:$number: unknown line '$line'"
        }
        if {[dict exists $expected $key]} { error "$path:$number: a second $key line" }
        dict set expected $key [lrange $words 1 end]
    }
    foreach key {period_ns hold_start_ns hold_ns phi outputs} {
        if {![dict exists $expected $key]} { error "$path: no $key line" }
    }
    if {[dict get $expected hold_ns] > [dict get $expected period_ns]} {
        error "$path: hold_ns is longer than period_ns"
    }
    if {[llength $rows] < 2} { error "$path: fewer than two cycles (cycle 0 only settles)" }
    dict set expected rows $rows
    return $expected
}

# Waveform of wrdata with wr_singlescale and wr_vecnames: time and each column's values
proc elr::judge::read_wave {path columns} {
    if {![file isfile $path]} { error "no waveform file $path" }
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list time {*}$columns]} {
        error "$path: header '[join $header { }]' is not 'time [join $columns { }]'"
    }
    set width [expr {[llength $columns] + 1}]
    set times {}
    set values [lrepeat [llength $columns] {}]
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "$path:$number: [llength $words] fields where $width are due"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]
                    || [string match -nocase *inf* $word]} {
                error "$path:$number: '$word' is not a number"
            }
        }
        set t [lindex $words 0]
        if {$t < $previous} { error "$path:$number: time $t goes back" }
        set previous $t
        lappend times $t
        foreach value [lrange $words 1 end] i [lsearch -all $columns *] {
            lset values $i end+1 $value
        }
    }
    if {[llength $times] < 2} { error "$path: fewer than two time points" }
    set wave [dict create time $times]
    foreach column $columns list $values { dict set wave $column $list }
    return $wave
}

# Column value at t (s), interpolated
proc elr::judge::at {times list t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0 || $i >= [llength $times] - 1} { error "time $t s lies outside the waveform" }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $list $i]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ([lindex $list $i+1] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First rise through level in [from, to] (s), empty if none
proc elr::judge::rise_time {times list from to level} {
    set i [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    while {$i < [llength $times] - 1 && [lindex $times $i] <= $to} {
        set v0 [lindex $list $i]
        set v1 [lindex $list $i+1]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $i]
            set t [expr {$t0 + ([lindex $times $i+1] - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$t >= $from && $t <= $to} { return $t }
        }
        incr i
    }
    return ""
}

# Highest value over [from, to] (s), ends interpolated
proc elr::judge::highest {times list from to} {
    set high [expr {max([at $times $list $from], [at $times $list $to])}]
    set i [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    while {$i < [llength $times] && [lindex $times $i] < $to} {
        set high [expr {max($high, [lindex $list $i])}]
        incr i
    }
    return $high
}

# Figures and notes of one run
# only names the outputs to judge, by default all of them. The load sweep judges each copy
# of the chain apart.
proc elr::judge::judge {expected_path wave_path vclk {only ""}} {
    if {![positive $vclk]} { error "VCLK must be a positive number of volts, not '$vclk'" }
    set expected [read_expected $expected_path]
    set outputs [dict get $expected outputs]
    set columns {}
    foreach output $outputs { lappend columns v($output) v(${output}_n) }
    set judged [lsearch -all $outputs *]
    if {[llength $only]} {
        set judged [lmap output $only {
            set i [lsearch -exact $outputs $output]
            if {$i < 0} { error "$expected_path has no output $output (it has: $outputs)" }
            set i
        }]
    }
    set phi [dict get $expected phi]
    lappend columns v($phi)
    set wave [read_wave $wave_path $columns]
    set times [dict get $wave time]
    set ns 1e-9
    set period [expr {[dict get $expected period_ns] * $ns}]
    set hold [expr {[dict get $expected hold_ns] * $ns}]
    set share [elr::bench_number hold_window]
    set rows [dict get $expected rows]
    # Hold, Recovery and Wait each last hold_ns (the trapezoid's quarters).
    set last_end [expr {([llength $rows] - 1) * $period + [dict get $expected hold_start_ns] * $ns + 3 * $hold}]
    if {[lindex $times end] < $last_end} {
        error "$wave_path ends at [lindex $times end] s, before the last cycle's Wait ends at $last_end s"
    }
    set half [expr {$vclk / 2.0}]
    set wrong 0
    set residual 0.0
    set worst ""
    set delay_ps ""
    set plateau_v ""
    set pairs {}
    set triples {}
    set vectors {}
    set notes {}
    # Judged cycles per output and change ("out 0->1")
    set changes {}
    # Judged cycles, from 1 (cycle 0 settles)
    for {set n 1} {$n < [llength $rows]} {incr n} {
        set previous [lindex $rows $n-1]
        set row [lindex $rows $n]
        dict set pairs [list [lindex $previous 0] [lindex $row 0]] 1
        # triples: the judged cycle with its two before (cycle 0's combination was driven)
        if {$n >= 2} { dict set triples [list [lindex $rows $n-2 0] [lindex $previous 0] [lindex $row 0]] 1 }
        dict set vectors [lindex $row 0] 1
        set start [expr {$n * $period + [dict get $expected hold_start_ns] * $ns}]
        set mid [expr {$start + $hold / 2}]
        set from [expr {$start + $hold * (1 - $share) / 2}]
        set to [expr {$start + $hold * (1 + $share) / 2}]
        set phi_rise [rise_time $times [dict get $wave v($phi)] [expr {$start - $hold}] $start $half]
        if {$phi_rise eq ""} {
            error "$wave_path: $phi does not rise through VCLK/2 in cycle $n's Evaluate"
        }
        foreach i $judged {
            set output [lindex $outputs $i]
            set due [lindex $row $i+1]
            set was [lindex $previous $i+1]
            set true [dict get $wave v($output)]
            set complement [dict get $wave v(${output}_n)]
            lassign [expr {$due ? [list $true $complement] : [list $complement $true]}] high low
            set high_mid [at $times $high $mid]
            set low_mid [at $times $low $mid]
            # residual_pct: the rail due low's peak over the middle hold_window share of Hold
            set low_peak [highest $times $low $from $to]
            # wrong: the rail due high below VCLK/2 or the rail due low above it at mid-Hold
            set failed [expr {$high_mid < $half || $low_mid > $half}]
            set delay ""
            set plateau ""
            if {!$failed} {
                # delay_ps: from PHI to the rail due high, each rising through VCLK/2
                set high_rise [rise_time $times $high [expr {$start - $hold}] $mid $half]
                if {$high_rise eq ""} {
                    error "$wave_path: cycle $n's rail due high is above VCLK/2 at mid-Hold but does not rise through it"
                }
                set delay [expr {($high_rise - $phi_rise) * 1e12}]
                if {$delay_ps eq "" || $delay > $delay_ps} { set delay_ps $delay }
                # plateau_v: the rail due high in its Wait, the |Vth,p| plateau that the
                # models read as 0
                set plateau [highest $times $high [expr {$start + 2 * $hold}] [expr {$start + 3 * $hold}]]
                if {$plateau_v eq "" || $plateau > $plateau_v} { set plateau_v $plateau }
            }
            set pct [expr {100.0 * $low_peak / $vclk}]
            set kind "$output $was->$due"
            dict incr changes $kind
            set line [format "cycle %d (%d -> %d): %s due %d, mid-Hold %s %.3f V, %s_n %.3f V, rail due low peaks at %.3f V (%.1f %%)%s" \
                $n [lindex $previous 0] [lindex $row 0] $output $due $output \
                [at $times $true $mid] $output [at $times $complement $mid] $low_peak $pct \
                [expr {$delay eq "" ? "" : [format ", PHI to rail due high %.1f ps, its Wait plateau %.3f V" $delay $plateau]}]]
            dict lappend notes cycles [expr {$failed ? "wrong: $line" : "right: $line"}]
            incr wrong $failed
            if {$pct > $residual || $worst eq ""} {
                set residual $pct
                set worst [format "cycle %d (%d -> %d): %s due %d, rail due low peaks at %.3f V in Hold" \
                    $n [lindex $previous 0] [lindex $row 0] $output $due $low_peak]
            }
        }
    }
    dict set notes worst $worst
    dict set notes changes $changes
    if {$delay_ps ne ""} {
        set delay_ps [format %.1f $delay_ps]
        set plateau_v [format %.3f $plateau_v]
    }
    return [dict create wrong $wrong residual_pct [format %.3f $residual] \
        pairs [dict size $pairs] triples [dict size $triples] vectors [dict size $vectors] delay_ps $delay_ps \
        plateau_v $plateau_v notes $notes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh bench/judge_correct.tcl EXPECTED WAVE VCLK"
        exit 2
    }
    if {[catch {elr::judge::judge {*}$argv} result]} {
        puts stderr "judge_correct: $result"
        exit 1
    }
    set notes [dict get $result notes]
    puts "judged changes per output (output previous->due: cycles): [dict get $notes changes]"
    foreach line [dict get $notes cycles] { puts $line }
    puts "highest residual in [dict get $notes worst]"
    if {[dict get $result delay_ps] eq ""} {
        puts "delay_ps and plateau_v: no right cycle to read them in"
        set result [dict remove $result delay_ps plateau_v]
    }
    foreach figure {wrong residual_pct pairs triples vectors delay_ps plateau_v} {
        if {[dict exists $result $figure]} { puts "$figure = [dict get $result $figure]" }
    }
}
