# Tests of the hold leakage bench
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder leakage]
source [file join $root bench leakage_hold.tcl]
source [file join $root bench netlist.tcl]
set cases [file join $root tests cases leakage]

proc case_log {name} {
    read_text [file join $::cases $name.log]
}

# Picking the greater state

test greater-second "the greater state is picked when it comes second" -body {
    elr::leakage::greater {out_high 0.0208 out_n_high 0.0209}
} -result {0.0209 out_n_high}

test greater-first "the greater state is picked when it comes first" -body {
    elr::leakage::greater {out_high 0.0209 out_n_high 0.0208}
} -result {0.0209 out_high}

test greater-none "no state to pick from is an error" -body {
    elr::leakage::greater {}
} -returnCodes error -result {elr::leakage: no state to pick from}

test log-out-high-greater "a log whose OUT high state draws more gives that state as the figure" -body {
    set judged [elr::leakage::judge [case_log out_high_greater] 1.8]
    list [format %.5g [lindex [dict get $judged figure] 0]] [lindex [dict get $judged figure] 1]
} -result {0.020887 out_high}

test log-out-n-high-greater "a log whose OUT_N high state draws more gives that state as the figure" -body {
    set judged [elr::leakage::judge [case_log out_n_high_greater] 1.8]
    list [format %.5g [lindex [dict get $judged figure] 0]] [lindex [dict get $judged figure] 1]
} -result {0.020887 out_n_high}

# Settling, 1 % limit

test settled-just-inside "a change of 0.9 % over the last half of Hold counts as settled" -body {
    format %.2f [lindex [dict get [elr::leakage::judge [case_log settled_0p9_pct] 1.8] states out_high] 1]
} -result 0.90

test unsettled-rising "a current still rising by 1.1 % is an error, not a figure" -body {
    elr::leakage::judge [case_log unsettled_1p1_pct] 1.8
} -returnCodes error -result {elr::leakage: out_high has not settled: 1.1 % change over the last half of Hold, more than 1 %}

test unsettled-falling "a current still falling by 1.1 % is an error, not a figure" -body {
    elr::leakage::judge [case_log unsettled_falling_1p1_pct] 1.8
} -returnCodes error -result {elr::leakage: out_high has not settled: 1.1 % change over the last half of Hold, more than 1 %}

# Broken logs and inputs

test no-result "a log without one of the results is an error naming it" -body {
    elr::leakage::judge [case_log no_result] 1.8
} -returnCodes error -result {elr::leakage: no result out_n_high_power_w in the log}

test garbled-line "a .meas line whose value is not a number is an error" -body {
    elr::leakage::judge [case_log garbled_value] 1.8
} -returnCodes error -match glob -result {elr::leakage: garbled .meas line 'out_high_power_w    =  2.0887x1e-11 from=*'}

test nan-line "a .meas value of nan is an error, not a number" -body {
    elr::leakage::judge [case_log nan_value] 1.8
} -returnCodes error -match glob -result {elr::leakage: garbled .meas line 'out_high_power_w    =  nan *'}

test result-twice "a result given twice is an error" -body {
    set text [case_log out_high_greater]
    elr::leakage::judge "$text[lsearch -inline -glob [split $text \n] out_high_power_w*]\n" 1.8
} -returnCodes error -result {elr::leakage: 2 results out_high_power_w in the log}

test empty-log "an empty log is an error" -body {
    elr::leakage::judge "" 1.8
} -returnCodes error -result {elr::leakage: no result out_high_before_w in the log}

test rail-below-half "a copy whose rail due high is 1 mV below VCLK/2 is an error, not a figure" -body {
    elr::leakage::judge [case_log rail_below_half] 1.8
} -returnCodes error -match glob -result {elr::leakage: out_high is not held: OUT 8.990000e-01 V, OUT_N *}

test rail-above-half "a copy whose rail due high is 1 mV above VCLK/2 is judged" -body {
    lindex [dict get [elr::leakage::judge [case_log rail_above_half] 1.8] figure] 1
} -result out_high

test no-power "a state that draws no power from PHI is an error" -body {
    elr::leakage::state_power out_high {before_w 0 power_w 0 out_v 1.8 out_n_v 0} 1.8
} -returnCodes error -result {elr::leakage: out_high draws no power from PHI (0 W)}

test missing-netlist "a gate without an extracted netlist fails the run, naming the file, and leaves no figures file" -body {
    set outdir [file join $::run missing_netlist]
    file mkdir $outdir
    write_text [file join $outdir leakage.txt] "stale\n"
    list [catch {elr::leakage::run $outdir tt elr_pfal_nokit_1} message] \
        [string match "*no extracted netlist *build/extracted/elr_pfal_nokit_1.spice*" $message] \
        [file exists [file join $outdir leakage.txt]]
} -result {1 1 0}

test states-by-model "each state's Evaluate combination comes from the model: xor2 OUT high from A=0 B=1" -body {
    lmap state {out_high out_n_high} { elr::leakage::combination elr_pfal_xor2_1 {A B} $state }
} -result {{A 0 B 1} {A 0 B 0}}

test bad-state "a state other than out_high or out_n_high is an error" -body {
    elr::leakage::combination elr_pfal_buf_1 A out_low
} -returnCodes error -result {elr::leakage: a state is out_high or out_n_high, not 'out_low'}

# Second measure: off devices alone (needs PDK_ROOT, ngspice and make all)
# Each buffer's OUT high figure at tt is held against the summed currents of its off devices,
# each alone on the kit's model at its Hold bias, times vdd. With OUT high, PHI, OUT and VPWR
# sit at vdd and OUT_N, the inputs and VGND at 0 V. The off devices that leak are those whose
# drain and source differ (the latch pfet P2, the latch nfet N1 and the tree nfet on A_N),
# each drawing from its end at vdd, which PHI supplies.
# We hold the two within 1 %. They differ by 0.13 % (standard) and less than 0.01 % (LVT),
# while twice the current, or a second latch pfet counted off, is 100 % away. A buffer's two
# states are mirror images and draw alike, so the state is held by the off set (case
# second-off-set) and by the bench's check of each copy's rails.
set corner_name tt
set corner [elr::corners::corner $corner_name]
set vdd [dict get $corner vdd]
set buffers {elr_pfal_buf_1 elr_pfal_lvt_buf_1}

# Port level in a state: PHI, VPWR and the rail due high at vdd, the rest at 0 V
proc hold_level {port state vdd} {
    set port [string toupper $port]
    if {$port in {PHI VPWR} || $port eq [dict get {out_high OUT out_n_high OUT_N} $state]} {
        return $vdd
    }
    return 0
}

# Off devices of a schematic in a state: {instance model w l levels {d g s b}}
proc off_devices {cell state vdd} {
    set subckt [elr::netlist::read_subckt [file join $::root cells $cell.spice] $cell]
    set ports [dict get $subckt ports]
    set off {}
    foreach device [dict get $subckt transistors] {
        set levels {}
        foreach terminal {d g s b} {
            set node [dict get $device $terminal]
            if {[lsearch -exact -nocase $ports $node] < 0} {
                error "$cell: [dict get $device instance] meets the inner node $node, whose Hold level is not known"
            }
            lappend levels [hold_level $node $state $vdd]
        }
        lassign $levels d g s b
        set model [dict get $device model]
        set gate_off [expr {[string match *pfet* $model] ? $g == $vdd : $g == 0}]
        if {$gate_off && $d != $s} {
            lappend off [list [dict get $device instance] $model [dict get $device w] [dict get $device l] $levels]
        }
    }
    return $off
}

# Off devices of a cell in one deck, each on its own sources, with the bench's solver options
proc device_deck {cell devices} {
    set corner $::corner
    set process [dict get $corner process]
    if {![regexp -line {^\.option .*$} [elr::leakage::deck_text $cell $::corner_name] options]} {
        error "the bench's deck of $cell has no .option line"
    }
    set lines [list "* off devices of $cell (cells/$cell.spice), each alone at its Hold bias, OUT high, $::corner_name" \
        ".lib \"[elr::ngspice::library $process]\" $process" \
        ".temp [dict get $corner temp]" \
        $options]
    set prints {}
    foreach device $devices {
        lassign $device instance model w l levels
        set prefix [string tolower $instance]
        lappend lines ""
        foreach terminal {d g s b} level $levels {
            lappend lines "V${prefix}_$terminal ${prefix}_$terminal 0 $level"
        }
        lappend lines "X$prefix ${prefix}_d ${prefix}_g ${prefix}_s ${prefix}_b $model w=$w l=$l"
        lappend prints "i(v${prefix}_d)" "i(v${prefix}_s)"
    }
    lappend lines "" ".control" "set num_threads=1" "op" "print [join $prints { }]" ".endc" ".end"
    return [join $lines \n]\n
}

# Current from the device's end at vdd, A
proc device_current {cell device} {
    lassign $device instance model w l levels
    lassign $levels d g s b
    set result [elr::ngspice::result devices_$cell]
    set faults [elr::ngspice::faults $result]
    if {[llength $faults]} { error "$instance of $cell: [join $faults {; }]" }
    set terminal [expr {$d > $s ? "d" : "s"}]
    set source v[string tolower $instance]_$terminal
    if {![regexp -line "^i\\($source\\) = (\\S+)\$" [lindex $result 1] - current]
            || ![string is double -strict $current]} {
        error "$instance of $cell: the run printed no i($source)"
    }
    return [expr {-$current}]
}

# Runs queued
set off_sets {}
foreach cell $buffers {
    if {[catch {off_devices $cell out_high $vdd} devices]} {
        dict set off_sets $cell "not read: $devices"
        continue
    }
    dict set off_sets $cell $devices
    queue_deck devices_$cell [file join $run devices_$cell] { device_deck $cell $devices }
}
set bench_run [file join $run bench]
if {[catch {elr::leakage::run $bench_run $corner_name $buffers} bench_table]} {
    set bench_table "not run: $bench_table"
}

# Bench figure of a gate and state, nW
proc bench_figure {cell state} {
    if {[string match "not run:*" $::bench_table]} { error $::bench_table }
    set pattern "^state $cell $state (\\S+) \\S+\$"
    if {![regexp -line $pattern [read_text $::bench_table] - nw] || ![string is double -strict $nw]} {
        error "$::bench_table has no line for $cell $state"
    }
    return $nw
}

# Off devices' current times vdd, nW
proc device_sum {cell} {
    set devices [dict get $::off_sets $cell]
    if {[string match "not read:*" $devices]} { error $devices }
    set total 0.0
    foreach device $devices { set total [expr {$total + [device_current $cell $device]}] }
    return [expr {$total * $::vdd * 1e9}]
}

# Agreement within a share of the second, or an error naming both
proc within {first second share} {
    if {abs($first - $second) > $share * abs($second)} {
        error "bench $first nW, single devices $second nW: more than [expr {100 * $share}] % apart"
    }
    return agree
}

test second-off-set "the off devices of a buffer are P2, N1 and the A_N tree nfet with OUT high, their mirrors with OUT_N high" -body {
    lmap cell $buffers {
        lmap state {out_high out_n_high} { lmap device [off_devices $cell $state $vdd] { lindex $device 0 } }
    }
} -result [lrepeat 2 {{XP2 XN1 XFB_A_N} {XP1 XN2 XF_A}}]

test second-bias "the off latch pfet of the LVT buffer sees Vgs = 0 and the full swing, at its schematic's W and L" -body {
    lrange [lsearch -inline -index 0 [off_devices elr_pfal_lvt_buf_1 out_high $vdd] XP2] 1 end
} -result [list sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 [list 0 $vdd $vdd $vdd]]

foreach cell $buffers {
    test second-$cell "$cell: the bench's OUT high figure and the off devices' sum within 1 %" -body {
        within [bench_figure $cell out_high] [device_sum $cell] 0.01
    } -result agree
}

test within-cases "the comparison fails 1.1 % apart in either order and passes 0.9 % apart" -body {
    list [catch {within 101.1 100 0.01}] [catch {within 100 101.2 0.01}] \
        [within 100.9 100 0.01] [within 100 100.9 0.01]
} -result {1 1 agree agree}

# Figures, for the record
foreach cell $buffers {
    if {![catch {list [bench_figure $cell out_high] [device_sum $cell]} pair]} {
        puts [format "%s OUT high at %s: bench %s nW, off devices alone %.5g nW" $cell $corner_name {*}$pair]
    }
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
