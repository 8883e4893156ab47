# Tests of the correctness bench
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder correct]
source [file join $root bench gen_correct.tcl]
source [file join $root bench judge_correct.tcl]
set cases [file join $root tests cases correct]

# --- input order ---

test de-bruijn-every-pair "the order holds every ordered pair once, for 2, 4 and 16 combinations" -body {
    lmap k {2 4 16} {
        set seq [elr::de_bruijn::pairs $k]
        list [llength $seq] [elr::de_bruijn::missing $seq $k]
    }
} -result {{5 {}} {17 {}} {257 {}}}

test de-bruijn-cut-short "an order cut one step short misses its last pair" -body {
    set seq [elr::de_bruijn::pairs 4]
    elr::de_bruijn::missing [lrange $seq 0 end-1] 4
} -result {{3 0}}

test de-bruijn-every-triple "the triples order holds every ordered triple once, for 1, 2 and 4 combinations" -body {
    lmap k {1 2 4} {
        set seq [elr::de_bruijn::triples $k]
        list [llength $seq] [elr::de_bruijn::missing_runs $seq $k 3]
    }
} -result {{3 {}} {10 {}} {66 {}}}

test de-bruijn-triples-cut-short "a triples order cut one step short misses its last triple" -body {
    set seq [elr::de_bruijn::triples 4]
    list [lrange $seq end-2 end] [elr::de_bruijn::missing_runs [lrange $seq 0 end-1] 4 3]
} -result {{3 0 0} {{3 0 0}}}

test de-bruijn-pairs-no-triples "the pairs order of 4 combinations misses triples" -body {
    llength [elr::de_bruijn::missing_runs [elr::de_bruijn::pairs 4] 4 3]
} -result 49

test de-bruijn-bad-k "a number of combinations that is not a whole number is an error" -body {
    elr::de_bruijn::pairs 2.5
} -returnCodes error -match glob -result {*whole number of at least 1, not '2.5'}

# --- generator (needs iverilog and vvp) ---

# Each cell's bench, written once
set generated {}
foreach cell {elr_pfal_buf_1 elr_pfal_and2_1 elr_pfal_xor2_1 elr_pfal_lvt_buf_1 elr_pfal_lvt_and2_1 elr_pfal_lvt_xor2_1} {
    set dir [file join $run generated]
    if {[catch {elr::correct::write $dir $cell} message]} {
        dict set generated $cell "not written: $message"
    } else {
        dict set generated $cell [file join $dir [elr::correct::bench_name $cell]]
    }
}
proc generated {cell suffix} {
    set base [dict get $::generated $cell]
    if {[string match "not written:*" $base]} { error $base }
    return [read_text $base$suffix]
}

# Judged rows of an expected file, {combination value} each
proc expected_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(\d+) (\d+) ([01])$} $line - cycle c value] && $cycle > 0} {
            lappend rows [list $c $value]
        }
    }
    return $rows
}

# Expected OUT against the gate's function of the same cycle (first input most significant)
# A latency off by one cycle gives another combination's value.
foreach {cell function} {elr_pfal_buf_1 {$c} elr_pfal_and2_1 {$c == 3} elr_pfal_xor2_1 {$c == 1 || $c == 2}
        elr_pfal_lvt_buf_1 {$c} elr_pfal_lvt_and2_1 {$c == 3} elr_pfal_lvt_xor2_1 {$c == 1 || $c == 2}} {
    test expected-$cell "$cell: the models' expected OUT is F of the same cycle's combination" -body {
        set rows [expected_rows [generated $cell .expected.txt]]
        set misses [lmap row $rows {
            lassign $row c value
            if {$value == [expr $function]} continue
            set row
        }]
        list [llength $rows] $misses
    } -result [list [expr {[string match *buf_1 $cell] ? 4 : 16}] {}]
}

# --- families ---

test buffer-family "each gate is driven and loaded by the buffer of its own family" -body {
    lmap cell {elr_pfal_buf_1 elr_pfal_xor2_1 elr_pfal_lvt_buf_1 elr_pfal_lvt_and2_1} { elr::correct::buffer $cell }
} -result {elr_pfal_buf_1 elr_pfal_buf_1 elr_pfal_lvt_buf_1 elr_pfal_lvt_buf_1}

foreach cell {nokit_buf_1 elr_tap_2 elr_pfal_} {
    test buffer-no-family-$cell "$cell is in neither family: an error" -body {
        elr::correct::buffer $cell
    } -returnCodes error -result "elr::correct: $cell is in neither PFAL family (elr_pfal_NAME, elr_pfal_lvt_NAME)"
}

test deck-no-family "a deck of a cell outside both families is an error" -body {
    elr::correct::deck_text nokit_buf_1 [elr::de_bruijn::pairs 2] ""
} -returnCodes error -match glob -result {elr::correct: nokit_buf_1 is not a PFAL gate*}

# Cell of each instance line of a deck
proc deck_cells {text} {
    set cells {}
    foreach line [regexp -all -line -inline {^X\S+ .*$} $text] {
        dict set cells [lindex $line 0] [lindex $line end]
    }
    return $cells
}

test deck-lvt-buffers "the LVT and2 deck: both input stages and each load are LVT buffers, no standard cell" -body {
    set text [generated elr_pfal_lvt_and2_1 .spice]
    list [deck_cells $text] [regexp -all {elr_pfal_buf_1} $text]
} -result {{Xa1 elr_pfal_lvt_buf_1 Xa2 elr_pfal_lvt_buf_1 Xb1 elr_pfal_lvt_buf_1 Xb2 elr_pfal_lvt_buf_1 Xdut elr_pfal_lvt_and2_1 Xload_out elr_pfal_lvt_buf_1} 0}

test deck-standard-no-lvt "the standard gates' decks and testbenches place no LVT cell" -body {
    set found {}
    foreach cell {elr_pfal_buf_1 elr_pfal_and2_1 elr_pfal_xor2_1} {
        foreach suffix {.spice .tb.v} {
            lappend found [regexp -all {lvt} [generated $cell $suffix]]
        }
    }
    set found
} -result {0 0 0 0 0 0}

test deck-lvt-hand-corner "an LVT deck by hand includes the LVT gate's and the LVT buffer's netlists alone" -body {
    set text [elr::correct::deck_text elr_pfal_lvt_xor2_1 [elr::de_bruijn::pairs 2] tt]
    lmap line [regexp -all -line -inline {^\.include .*$} $text] { file tail [string trim [lindex $line 1] \"] }
} -result {elr_pfal_lvt_buf_1.spice elr_pfal_lvt_xor2_1.spice}

test deck-lvt-head "the LVT deck's head names the LVT buffer as the input stages and the load" -body {
    regexp -all -line -inline {^\* (?:Inputs|gate on) .*$} [generated elr_pfal_lvt_buf_1 .spice]
} -result {{* Inputs from two elr_pfal_lvt_buf_1 stages (PHI1, PHI2) fed by ideal dual-rail sources; the} {* gate on PHI3; each output pair loaded by one elr_pfal_lvt_buf_1 on PHI4. Cycle n's input}}

test testbench-lvt-buffers "the LVT and2 testbench drives the gate from LVT buffer models" -body {
    regexp -all -line -inline {^\s*elr_pfal\S+ x\w+} [generated elr_pfal_lvt_and2_1 .tb.v]
} -result {{    elr_pfal_lvt_buf_1 xa1} {    elr_pfal_lvt_buf_1 xa2} {    elr_pfal_lvt_buf_1 xb1} {    elr_pfal_lvt_buf_1 xb2} {    elr_pfal_lvt_and2_1 xdut}}

test expected-lvt-models "the LVT expected outputs come from the LVT gate's and the LVT buffer's models" -body {
    regexp -line {^# (\S+) and (\S+) give in} [generated elr_pfal_lvt_xor2_1 .expected.txt] - first second
    list $first $second
} -result {elr_pfal_lvt_buf_1.v elr_pfal_lvt_xor2_1.v}

test expected-lvt-stuck-buffer "an LVT gate's expected outputs are run through the buffer models given" -body {
    set dir [file join $run stuck_lvt]
    file mkdir $dir
    set seq [elr::de_bruijn::pairs 4]
    write_text [file join $dir correct_lvt_and2_1.tb.v] [elr::correct::testbench_text elr_pfal_lvt_and2_1 $seq]
    elr::correct::expected_text elr_pfal_lvt_and2_1 $seq $dir \
        [list [file join $root cells elr_pfal_lvt_and2_1.v] [file join $root cells elr_pfal_buf_1.v]]
} -returnCodes error -match glob -result {elr::correct: the models of elr_pfal_lvt_and2_1 did not run: *elr_pfal_lvt_buf_1*}

# LVT load deck, with the stage-before aggressor chain
set lvt_load_dir [file join $run load_lvt]
if {[catch {elr::correct::write $lvt_load_dir elr_pfal_lvt_xor2_1 "" [elr::correct::load_deck_options]} message]} {
    set lvt_load_text "not written: $message"
} else {
    set lvt_load_text [read_text [file join $lvt_load_dir load_lvt_xor2_1.spice]]
}

test load-deck-lvt "the LVT xor2 load deck: 14 copies of 8 instances and 2 aggressor chains of 4, all LVT" -body {
    set cells [deck_cells $lvt_load_text]
    list [dict size $cells] [lsort -unique [dict values $cells]] [regexp -all {elr_pfal_buf_1} $lvt_load_text] \
        [lsort -unique [lmap {instance cell} $cells { if {![string match Xaggressor* $instance]} continue; set cell }]]
} -result {120 {elr_pfal_lvt_buf_1 elr_pfal_lvt_xor2_1} 0 elr_pfal_lvt_buf_1}

# Gate's instance line: inputs from the second buffer stage, PHI3, the judged outputs
test deck-gate-ports "the deck joins each and2 port to its node, in the model's order" -body {
    regexp -line {^Xdut (.*) elr_pfal_and2_1$} [generated elr_pfal_and2_1 .spice] - nodes
    set nodes
} -result {a2 a2_n b2 b2_n phi3 out out_n vpwr vgnd}

test deck-saves-outputs "the deck writes the waveform the judge reads, with the columns it reads" -body {
    regexp -line {^wrdata (.*)$} [generated elr_pfal_xor2_1 .spice] - saved
    set saved
} -result {correct_xor2_1.wave.txt v(out) v(out_n) v(phi3)}

test deck-no-corner "signoff's deck has no cells, models, temperature or vdd of its own" -body {
    regexp -all -line {^\.(lib|temp|param|include)\M} [generated elr_pfal_buf_1 .spice]
} -result 0

test deck-hand-corner "a deck for a run by hand at ss has the ss models, 100 C, 1.6 V and both cells" -body {
    set seq [elr::de_bruijn::pairs 2]
    set text [string map [list [elr::ngspice::library ss] PDK] [elr::correct::deck_text elr_pfal_buf_1 $seq ss]]
    list [regexp -all -line -inline {^\.(?:lib \S+ ss|temp 100|param vdd=1.6)$} $text] \
        [regexp -all -line {^\.include "\S+/build/extracted/elr_pfal_buf_1.spice"$} $text]
} -result {{{.lib "PDK" ss} {.temp 100} {.param vdd=1.6}} 1}

test deck-runs-to-last-wait "the transient runs a quarter past the last cycle's Wait (cycle 4's ends at 57.5 ns)" -body {
    regexp -line {^tran \S+ (\S+)$} [generated elr_pfal_buf_1 .spice] - stop
    set stop
} -result 60n

test generator-bad-load "an added ground load below 0 fF is an error" -body {
    elr::correct::deck_text elr_pfal_buf_1 [elr::de_bruijn::pairs 2] "" {loads {{ground_both both -1}}}
} -returnCodes error -result {elr::correct: a load is a number of fF of at least 0 or a parameter name, not '-1'}

# --- load copies, frequency and the order of flips ---

foreach {case options message} {
        unknown-class {loads {{ground_far OUT 1}}} {elr::correct: no load class 'ground_far' (classes: *}
        rail-of-pair {loads {{pair OUT 1}}} {elr::correct: a pair load is on both rails, not 'OUT'}
        rail-of-phi {loads {{phi_own both 1}}} {elr::correct: a phi_own load is on OUT or OUT_N, not 'both'}
        copy-twice {loads {{ground OUT 1} {ground OUT 2}}} {elr::correct: two loads of the copy gnd_t}
        zero-frequency {f_mhz 0} {elr::correct: a frequency is a positive number of MHz, not '0'}
        unknown-order {order gray} {elr::correct: an order is de_bruijn, triples, flips or de_bruijn_flips, not 'gray'}
        unknown-drive {drive ac} {elr::correct: a drive is dc or chain, not 'ac'}
        unknown-bench {bench chains} {elr::correct: a bench is correct, load, chain or mismatch, not 'chains'}
        unknown-option {period 10} {elr::correct: no option 'period'}} {
    test generator-options-$case "deck options ($case) that cannot be meant are an error" -body {
        elr::correct::deck_text elr_pfal_buf_1 [elr::de_bruijn::pairs 2] "" $options
    } -returnCodes error -match glob -result $message
}

# Each step of the order a flip of F, each flip once
foreach {cell function flips} {
        elr_pfal_buf_1 {$c} 2
        elr_pfal_and2_1 {$c == 3} 6
        elr_pfal_xor2_1 {$c == 1 || $c == 2} 8} {
    test order-flips-$cell "$cell: the order of flips from the models steps through each of its $flips flips once" -body {
        set seq [elr::correct::order $cell flips [file join $run flips]]
        set pairs {}
        foreach a [lrange $seq 0 end-1] c [lrange $seq 1 end] {
            set before [expr [string map [list {$c} $a] $function]]
            lappend pairs [list $a $c [expr {$before != [expr $function]}]]
        }
        list [lindex $seq 0] [llength $pairs] [llength [lsort -unique $pairs]] [lsearch -all -inline -index 2 $pairs 0]
    } -result [list 0 $flips $flips {}]
}

test order-both "de_bruijn_flips is the de Bruijn order, then the flips from its last combination" -body {
    elr::correct::order elr_pfal_and2_1 de_bruijn_flips [file join $run flips]
} -result {0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0 3 1 3 2 3 0}

test flips-two-outputs "with two outputs, a pair flips when either differs (10 of the 12 ordered pairs here)" -body {
    set seq [elr::de_bruijn::flips {{0 1} {1 0} {1 1} {0 1}}]
    list [llength $seq] [lsort -unique [lmap a [lrange $seq 0 end-1] c [lrange $seq 1 end] {list $a $c}]]
} -result {11 {{0 1} {0 2} {1 0} {1 2} {1 3} {2 0} {2 1} {2 3} {3 1} {3 2}}}

test flips-constant "a function with no flip is an error" -body {
    elr::de_bruijn::flips {1 1 1 1}
} -returnCodes error -match glob -result {*no combination's outputs differ from combination 0's*}

# --- the chain deck: a third buffer on PHI4 ---

set chain_dir [file join $run chain]
if {[catch {elr::correct::write $chain_dir elr_pfal_xor2_1 "" [elr::correct::chain_deck_options]} message]} {
    set chain_text "not written: $message"
} else {
    set chain_text [read_text [file join $chain_dir chain_xor2_1.spice]]
}

test chain-instances "the chain deck drives each input through buffers on PHI4, PHI1 and PHI2" -body {
    regexp -all -line -inline {^X\S+ .*$} $chain_text
} -result {{Xa0 a a_n phi4 a0 a0_n vpwr vgnd elr_pfal_buf_1} {Xa1 a0 a0_n phi1 a1 a1_n vpwr vgnd elr_pfal_buf_1} {Xa2 a1 a1_n phi2 a2 a2_n vpwr vgnd elr_pfal_buf_1} {Xb0 b b_n phi4 b0 b0_n vpwr vgnd elr_pfal_buf_1} {Xb1 b0 b0_n phi1 b1 b1_n vpwr vgnd elr_pfal_buf_1} {Xb2 b1 b1_n phi2 b2 b2_n vpwr vgnd elr_pfal_buf_1} {Xdut a2 a2_n b2 b2_n phi3 out out_n vpwr vgnd elr_pfal_xor2_1} {Xload_out out out_n phi4 load_out load_out_n vpwr vgnd elr_pfal_buf_1}}

test chain-phi4-early "in the chain deck PHI4 rises from 0 ns, the other phases as in the plain deck" -body {
    regexp -all -line -inline {^VPHI\d .*$} $chain_text
} -result {{VPHI1 phi1 0 PULSE(0 {vdd} 2.5n 2.5n 2.5n 2.5n 10n)} {VPHI2 phi2 0 PULSE(0 {vdd} 5n 2.5n 2.5n 2.5n 10n)} {VPHI3 phi3 0 PULSE(0 {vdd} 7.5n 2.5n 2.5n 2.5n 10n)} {VPHI4 phi4 0 PULSE(0 {vdd} 0n 2.5n 2.5n 2.5n 10n)}}

# B changes first into cycle 3 (combination 1), in PHI4's Wait 1.5 ns before the cycle.
test chain-source-switch "the chain deck's sources switch in PHI4's Wait, 1.5 ns before their cycle" -body {
    regexp -line {^Vb b 0 PWL\(0 0 (\S+) 0 (\S+) \{vdd\}} $chain_text - start end
    list $start $end
} -result {28.5n 28.6n}

test chain-expected "the chain deck expects XOR of each cycle's combination over all 66 cycles of every triple" -body {
    set text [read_text [file join $chain_dir chain_xor2_1.expected.txt]]
    set rows [regexp -all -line -inline {^\d+ \d+ [01]$} $text]
    set misses [lmap row $rows {
        lassign $row cycle c value
        if {$value == ($c == 1 || $c == 2)} continue
        set row
    }]
    list [llength $rows] $misses
} -result {66 {}}

test chain-testbench "the chain testbench models the PHI4 buffer, its PHI4 from 1.25 ns" -body {
    set text [read_text [file join $chain_dir chain_xor2_1.tb.v]]
    list [regexp -all -line -inline {^\s*elr_pfal_buf_1 xa\d .*$} $text] [regexp -line -inline {^.*#1.25; forever begin phi4.*$} $text]
} -match glob -result {{{*xa0 (.A(a), .A_N(a_n), .PHI(phi4), .OUT(a0)*} {*xa1 (.A(a0), .A_N(a0_n), .PHI(phi1)*} {*xa2 (.A(a1)*}} {*phi4 = 1*}}

test mismatch-deck "the mismatch deck: the chain over the de Bruijn order and then the flips, 25 cycles for xor2" -body {
    set options [elr::correct::chain_deck_options mismatch]
    list [dict get $options drive] [dict get $options order] [elr::correct::bench_name elr_pfal_xor2_1 mismatch] \
        [llength [elr::correct::order elr_pfal_xor2_1 [dict get $options order] [file join $run flips]]]
} -result {chain de_bruijn_flips mismatch_xor2_1 25}

set load_deck [elr::correct::load_deck_options]
set load_dir [file join $run load]
if {[catch {elr::correct::write $load_dir elr_pfal_and2_1 "" $load_deck} message]} {
    set load_text "not written: $message"
    set load_expected ""
} else {
    set load_text [read_text [file join $load_dir load_and2_1.spice]]
    set load_expected [read_text [file join $load_dir load_and2_1.expected.txt]]
}

test load-deck-parameters "the load deck holds the 14 loads as parameters at 0 fF" -body {
    regexp -line {^\.param (.*)$} $load_text - line
    lmap word $line { lindex [split $word =] 1 }
} -result [lrepeat 14 0]

# Each class's capacitor and its nodes
# The gate is on PHI3, so own is phi3, next phi4, opposite phi1 and before phi2. The
# aggressor is the copy's PHI2 buffer.
foreach {class line} {
        gnd_b {Cground_out_gnd_b out_gnd_b 0 {gnd_b*1e-15}}
        gnd_c {Cground_out_gnd_c_n out_gnd_c_n 0 {gnd_c*1e-15}}
        pair {Cpair_out_pair out_pair out_pair_n {pair*1e-15}}
        own_t {Cphi_own_out_own_t out_own_t phi3 {own_t*1e-15}}
        next_c {Cphi_next_out_next_c_n out_next_c_n phi4 {next_c*1e-15}}
        opp_t {Cphi_opposite_out_opp_t out_opp_t phi1 {opp_t*1e-15}}
        prev_t {Cphi_before_out_prev_t out_prev_t phi2 {prev_t*1e-15}}
        stage_c {Cstage_before_out_stage_c_n out_stage_c_n aggressor2_stage_c {stage_c*1e-15}}} {
    test load-deck-$class "the load copy $class puts its capacitor between the nodes its class means" -body {
        lsearch -all -inline -exact [split $load_text \n] $line
    } -result [list $line]
}

test load-deck-aggressor "the stage-before aggressor is a PHI2 buffer of a constant 1 through PHI4 and PHI1, loaded by a PHI3 buffer" -body {
    regexp -all -line -inline {^Xaggressor\d_stage_t .*$} $load_text
} -result {{Xaggressor0_stage_t aggressor aggressor_n phi4 aggressor0_stage_t aggressor0_stage_t_n vpwr vgnd elr_pfal_buf_1} {Xaggressor1_stage_t aggressor0_stage_t aggressor0_stage_t_n phi1 aggressor1_stage_t aggressor1_stage_t_n vpwr vgnd elr_pfal_buf_1} {Xaggressor2_stage_t aggressor1_stage_t aggressor1_stage_t_n phi2 aggressor2_stage_t aggressor2_stage_t_n vpwr vgnd elr_pfal_buf_1} {Xaggressor3_stage_t aggressor2_stage_t aggressor2_stage_t_n phi3 aggressor3_stage_t aggressor3_stage_t_n vpwr vgnd elr_pfal_buf_1}}

test load-deck-expected "every copy expects the same outputs, cycle by cycle, over the 6 flips of and2" -body {
    set rows [regexp -all -line -inline {^\d+ \d+ [01 ]+$} $load_expected]
    list [llength $rows] [lsort -unique [lmap row $rows { llength [lsort -unique [lrange $row 2 end]] }]] \
        [llength [lrange [lindex $rows 0] 2 end]]
} -result {7 1 14}

test load-deck-saved "the load deck writes each copy's rails, in the expected file's order, then phi3" -body {
    regexp -line {^outputs (.*)$} $load_expected - outputs
    regexp -line {^wrdata \S+ (.*)$} $load_text - saved
    expr {$saved eq "[join [lmap o $outputs {list v($o) v(${o}_n)}] { }] v(phi3)"}
} -result 1

test deck-frequency "at 25 MHz the quarter is 10 ns, the step 40 ps, and the expected period 40 ns" -body {
    set dir [file join $run slow]
    elr::correct::write $dir elr_pfal_buf_1 "" {f_mhz 25}
    set text [read_text [file join $dir correct_buf_1.spice]]
    regexp -line {^VPHI1 .*$} $text phi1
    regexp -line {^tran (\S+) } $text - step
    regexp -line {^period_ns (\S+)$} [read_text [file join $dir correct_buf_1.expected.txt]] - period
    list $phi1 $step $period
} -result {{VPHI1 phi1 0 PULSE(0 {vdd} 10n 10n 10n 10n 40n)} 0.04n 40}

test generator-unpaired "a model whose inputs are not dual-rail pairs is an error" -body {
    elr::correct::pins elr_pfal_unpaired_1 [file join $cases elr_pfal_unpaired_1.v]
} -returnCodes error -result {elr::correct: elr_pfal_unpaired_1's inputs (A A_N B) are not dual-rail pairs X X_N}

test generator-no-module "a model without the cell's module line is an error" -body {
    elr::correct::pins elr_pfal_and2_1 [file join $cases elr_pfal_unpaired_1.v]
} -returnCodes error -match glob -result {elr::correct: *elr_pfal_unpaired_1.v has no 'module elr_pfal_and2_1 (PORTS);' line}

test generator-stuck-model "a model whose outputs are x gives no expected file" -body {
    set dir [file join $run stuck]
    file mkdir $dir
    set seq [elr::de_bruijn::pairs 4]
    write_text [file join $dir correct_and2_1.tb.v] [elr::correct::testbench_text elr_pfal_and2_1 $seq]
    elr::correct::expected_text elr_pfal_and2_1 $seq $dir \
        [list [file join $cases elr_pfal_and2_1_stuck.v] [file join $root cells elr_pfal_buf_1.v]]
} -returnCodes error -result {elr::correct: the models give OUT = x, OUT_N = x in cycle 0 of elr_pfal_and2_1}

# --- judge, on made-up waveforms ---

set vclk 1.8
set expected [file join $cases buf.expected.txt]

# Value at t of a PWL wave of sorted {t v} points, flat beyond its ends
proc pwl_at {points t} {
    lassign [lindex $points 0] t0 v0
    if {$t <= $t0} { return $v0 }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        lassign $point t0 v0
    }
    return $v0
}

# Made-up waveform for buf.expected.txt
# Times are in ns, and cycle n's Hold runs 2.5 ns from 10 n + 10. phi3 rises over the 2.5 ns
# before each Hold, holds and falls over the next 2.5 ns. The rail due high follows PHI,
# delay ns behind it, and the rail due low stays at 0 V. Options:
#   -levels: cycle -> {out V out_n V}, the two rails' Hold levels in that cycle in place of
#           VCLK and 0 V (a raised low rail steps up at Hold's start)
#   -delays: cycle -> ns behind PHI (default 0.1)
#   -spikes: {cycle rail share V}, a 20 ps wide peak on a rail at that share of Hold
#   -plateaus: cycle -> V, the rail due high holding that level through the Wait after
#           its Recovery (from 5 to 7.5 ns after Hold starts) in place of 0 V
#   -header: the waveform's header words
proc fake_wave {name args} {
    set options [dict merge {-levels {} -spikes {} -header {time v(out) v(out_n) v(phi3)} -delays {} -plateaus {}} $args]
    foreach key {levels spikes header delays plateaus} { set $key [dict get $options -$key] }
    set phi {{0 0}}
    set rails [dict create out {{0 0}} out_n {{0 0}}]
    foreach {n due} {0 0 1 0 2 1 3 1 4 0} {
        set s [expr {10.0 * $n + 10}]
        lappend phi [list [expr {$s - 2.5}] 0] [list $s $::vclk] [list [expr {$s + 2.5}] $::vclk] [list [expr {$s + 5}] 0]
        set high [expr {$due ? "out" : "out_n"}]
        set low [expr {$due ? "out_n" : "out"}]
        set level [dict create $high $::vclk $low 0]
        if {[dict exists $levels $n]} { set level [dict get $levels $n] }
        set d [expr {[dict exists $delays $n] ? [dict get $delays $n] : 0.1}]
        set wait_level [expr {[dict exists $plateaus $n] ? [dict get $plateaus $n] : 0}]
        dict lappend rails $high [list [expr {$s - 2.5 + $d}] 0] [list [expr {$s + $d}] [dict get $level $high]] \
            [list [expr {$s + 2.5}] [dict get $level $high]] [list [expr {$s + 5}] $wait_level] \
            [list [expr {$s + 7.5}] $wait_level] [list [expr {$s + 7.51}] 0]
        if {[dict get $level $low] != 0} {
            dict lappend rails $low [list [expr {$s - 0.01}] 0] [list $s [dict get $level $low]] \
                [list [expr {$s + 2.5}] [dict get $level $low]] [list [expr {$s + 2.51}] 0]
        }
    }
    lappend phi {60 0}
    dict for {rail points} $rails { dict set rails $rail [lsort -real -index 0 [lappend points {60 0}]] }
    foreach spike $spikes {
        lassign $spike cycle rail share peak
        set t [expr {10.0 * $cycle + 10 + 2.5 * $share}]
        set points [dict get $rails $rail]
        set before [pwl_at $points [expr {$t - 0.01}]]
        set after [pwl_at $points [expr {$t + 0.01}]]
        lappend points [list [expr {$t - 0.01}] $before] [list $t $peak] [list [expr {$t + 0.01}] $after]
        dict set rails $rail [lsort -real -index 0 $points]
    }
    set times {}
    foreach points [list $phi {*}[dict values $rails]] {
        foreach point $points { lappend times [lindex $point 0] }
    }
    set lines [list " [join $header {  }]"]
    foreach t [lsort -real -unique $times] {
        lappend lines [format " %.7e  %.7e  %.7e  %.7e" [expr {$t * 1e-9}] \
            [pwl_at [dict get $rails out] $t] [pwl_at [dict get $rails out_n] $t] [pwl_at $phi $t]]
    }
    set path [file join $::run $name.wave.txt]
    write_text $path [join $lines \n]\n
    return $path
}
proc judged {wave {expected_path ""}} {
    if {$expected_path eq ""} { set expected_path $::expected }
    set result [elr::judge::judge $expected_path $wave $::vclk]
    dict remove $result notes
}
set half [expr {$vclk / 2}]

test judge-right "right rails everywhere: nothing wrong, no residual, 4 pairs of 2 combinations" -body {
    judged [fake_wave right]
} -result {wrong 0 residual_pct 0.000 pairs 4 triples 3 vectors 2 delay_ps 100.0 plateau_v 0.000}

foreach {case rail cycle level result} [list \
        out-high-just-low out 2 [expr {$half - 0.001}] 1 \
        out-high-just-high out 2 [expr {$half + 0.001}] 0 \
        out_n-high-just-low out_n 4 [expr {$half - 0.001}] 1 \
        out_n-high-just-high out_n 4 [expr {$half + 0.001}] 0] {
    test judge-$case "the rail due high ($rail, cycle $cycle) at [format %.3f $level] V at mid-Hold: wrong = $result" -body {
        set levels [expr {$rail eq "out" ? [list out $level out_n 0] : [list out 0 out_n $level]}]
        dict get [judged [fake_wave $case -levels [dict create $cycle $levels]]] wrong
    } -result $result
}

foreach {case rail cycle level result} [list \
        out-low-just-high out 4 [expr {$half + 0.001}] 1 \
        out-low-just-low out 4 [expr {$half - 0.001}] 0 \
        out_n-low-just-high out_n 2 [expr {$half + 0.001}] 1 \
        out_n-low-just-low out_n 2 [expr {$half - 0.001}] 0] {
    test judge-$case "the rail due low ($rail, cycle $cycle) at [format %.3f $level] V at mid-Hold: wrong = $result" -body {
        set levels [expr {$rail eq "out" ? [list out $level out_n $::vclk] : [list out $::vclk out_n $level]}]
        dict get [judged [fake_wave $case -levels [dict create $cycle $levels]]] wrong
    } -result $result
}

# Residual limit of 5 % of 1.8 V (0.09 V), 1 mV either side
foreach {case rail cycle level result} {
        out-residual-past out 4 0.091 5.056
        out-residual-under out 4 0.089 4.944
        out_n-residual-past out_n 2 0.091 5.056
        out_n-residual-under out_n 2 0.089 4.944} {
    test judge-$case "the rail due low ($rail, cycle $cycle) peaks at $level V inside Hold: residual_pct $result" -body {
        dict get [judged [fake_wave $case -spikes [list [list $cycle $rail 0.2 $level]]]] residual_pct
    } -result $result
}

# Edges of the judged window at 10 % and 90 % of Hold
# Each 20 ps peak below lies wholly on one side of an edge, on the rail due low of cycle 4.
foreach {case share result} {
        before-start 0.09 0.000
        after-start 0.11 50.000
        before-end 0.89 50.000
        after-end 0.91 0.000} {
    test judge-window-$case "a 0.9 V peak at [expr {round($share * 100)}] % of Hold: residual_pct $result" -body {
        dict get [judged [fake_wave window-$case -spikes [list [list 4 out $share 0.9]]]] residual_pct
    } -result $result
}

foreach {case spikes} {
        higher-later {{2 out_n 0.5 0.054} {4 out 0.5 0.072}}
        higher-first {{2 out_n 0.5 0.072} {4 out 0.5 0.054}}} {
    test judge-residual-$case "unequal residuals in two cycles ($case): the higher one, 4 %, is the figure" -body {
        dict get [judged [fake_wave residual-$case -spikes $spikes]] residual_pct
    } -result 4.000
}

test judge-worst-named "the note names the cycle of the highest residual" -body {
    set result [elr::judge::judge $expected [fake_wave worst -spikes {{2 out_n 0.5 0.054} {4 out 0.5 0.072}}] $vclk]
    dict get $result notes worst
} -match glob -result {cycle 4 (1 -> 0): out due 0, rail due low peaks at 0.072 V in Hold}

test judge-swapped-columns "a waveform whose header names the rails in the other order is an error" -body {
    judged [fake_wave swapped-header -header {time v(out_n) v(out) v(phi3)}]
} -returnCodes error -match glob -result {*header 'time v(out_n) v(out) v(phi3)' is not 'time v(out) v(out_n) v(phi3)'}

test judge-rails-inverted "rails that each hold the other's level are wrong in all four judged cycles" -body {
    set levels {}
    foreach {n value} {1 0 2 1 3 1 4 0} {
        dict set levels $n [expr {$value ? [list out 0 out_n $::vclk] : [list out $::vclk out_n 0]}]
    }
    judged [fake_wave inverted -levels $levels]
} -result {wrong 4 residual_pct 100.000 pairs 4 triples 3 vectors 2 delay_ps {} plateau_v {}}

# PHI crosses VCLK/2 1.25 ns before Hold, and a rail delay ns behind it crosses delay later.
test judge-delay "a rail 0.3 ns behind PHI in every cycle: delay_ps 300.0" -body {
    dict get [judged [fake_wave delay-300 -delays {1 0.3 2 0.3 3 0.3 4 0.3}]] delay_ps
} -result 300.0

foreach {case delays} {
        longer-later {1 0.2 4 0.45}
        longer-first {1 0.45 4 0.2}} {
    test judge-delay-$case "unequal delays in two cycles ($case): the longer one, 450 ps, is the figure" -body {
        dict get [judged [fake_wave delay-$case -delays $delays]] delay_ps
    } -result 450.0
}

test judge-delay-wrong-cycle "a wrong cycle's late rail is not a delay: only right cycles are timed" -body {
    set result [judged [fake_wave delay-wrong -levels [dict create 2 [list out 0.8 out_n 0]] -delays {2 2.0}]]
    list [dict get $result wrong] [dict get $result delay_ps]
} -result {1 100.0}

# Wait plateau of a right cycle
test judge-plateau "a rail left at 0.700 V through its Wait in cycle 2: plateau_v 0.700" -body {
    dict get [judged [fake_wave plateau -plateaus {2 0.7}]] plateau_v
} -result 0.700

foreach {case plateaus} {
        higher-later {1 0.62 4 0.69}
        higher-first {1 0.69 4 0.62}} {
    test judge-plateau-$case "unequal plateaus in two cycles ($case): the higher one, 0.690 V, is the figure" -body {
        dict get [judged [fake_wave plateau-$case -plateaus $plateaus]] plateau_v
    } -result 0.690
}

test judge-plateau-wrong-cycle "a wrong cycle's Wait is not read for the plateau" -body {
    set result [judged [fake_wave plateau-wrong -levels [dict create 3 [list out 0.85 out_n 0]] -plateaus {3 1.2 2 0.6}]]
    list [dict get $result wrong] [dict get $result plateau_v]
} -result {1 0.600}

test judge-no-phi-rise "a waveform whose PHI never rises is an error" -body {
    set path [fake_wave flat-phi]
    set lines [lmap line [split [string trim [read_text $path]] \n] {
        if {[string match *time* $line]} { set line } else { lreplace $line end end 0 }
    }]
    write_text $path [join $lines \n]\n
    judged $path
} -returnCodes error -match glob -result {*phi3 does not rise through VCLK/2 in cycle 1's Evaluate}

test judge-cut-short "an order cut one step short judges 3 of the 4 pairs and 2 of the 3 triples" -body {
    set result [judged [fake_wave cut] [file join $cases buf_cut_short.expected.txt]]
    list [dict get $result pairs] [dict get $result triples]
} -result {3 2}

test judge-one-triple "an order that repeats one combination judges one triple" -body {
    dict get [judged [fake_wave one-triple] [file join $cases buf_one_triple.expected.txt]] triples
} -result 1

test judge-no-wave "a missing waveform is an error" -body {
    judged [file join $run nothing.wave.txt]
} -returnCodes error -match glob -result {no waveform file *}

test judge-truncated-wave "a waveform that stops before the last Wait ends is an error" -body {
    set path [fake_wave truncated]
    set lines [split [string trim [read_text $path]] \n]
    write_text $path [join [lrange $lines 0 end-3] \n]\n
    judged $path
} -returnCodes error -match glob -result {*before the last cycle's Wait ends at 5.75e-8 s}

test judge-garbled-wave "a waveform with a word for a number is an error" -body {
    set path [fake_wave garbled]
    write_text $path [string map {" 1.8000000e+00" " 1.8O00000e+00"} [read_text $path]]
    judged $path
} -returnCodes error -match glob -result {*'1.8O00000e+00' is not a number}

test judge-short-row "a waveform row with a field missing is an error" -body {
    set path [fake_wave short-row]
    set lines [split [read_text $path] \n]
    lset lines 5 [lrange [lindex $lines 5] 0 1]
    write_text $path [join $lines \n]
    judged $path
} -returnCodes error -match glob -result {*:6: 2 fields where 4 are due}

test judge-time-back "a waveform whose time goes back is an error" -body {
    set path [fake_wave back]
    set lines [split [read_text $path] \n]
    lset lines 4 [lindex $lines 2]
    write_text $path [join $lines \n]
    judged $path
} -returnCodes error -match glob -result {*:5: time * goes back}

foreach {case file message} {
        skipped-cycle buf_skipped_cycle.expected.txt {*cycle 3 where cycle 2 was due}
        bad-value buf_bad_value.expected.txt {*a cycle line is 'cycle combination' and 1 value(s) of 0 or 1: '3 1 x'}
        no-outputs buf_no_outputs.expected.txt {*a cycle before the outputs line}
        no-phi buf_no_phi.expected.txt {*: no phi line}
        missing no_such.expected.txt {no expected-output file *}} {
    test judge-expected-$case "a garbled or missing expected file ($case) is an error" -body {
        judged [fake_wave expected-$case] [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# Two outputs in one deck, the second wrong in every judged cycle
proc two_output_files {name} {
    set lines [split [string trim [read_text [fake_wave $name]]] \n]
    set wave [list " time  v(out) v(out_n) v(second) v(second_n) v(phi3)"]
    foreach line [lrange $lines 1 end] {
        lassign $line t out out_n phi
        lappend wave " $t $out $out_n $out_n $out $phi"
    }
    write_text [file join $::run $name.wave.txt] [join $wave \n]\n
    set rows {}
    foreach line [split [read_text $::expected] \n] {
        if {[regexp {^outputs } $line]} { set line "outputs out second" }
        if {[regexp {^\d+ \d+ [01]$} $line]} { append line " [lindex $line end]" }
        lappend rows $line
    }
    write_text [file join $::run $name.expected.txt] [join $rows \n]\n
    return [list [file join $::run $name.expected.txt] [file join $::run $name.wave.txt]]
}

foreach {case only result} {all {} 4 first out 0 second second 4} {
    test judge-only-$case "two outputs, the second inverted: judging [expr {$only eq "" ? "both" : $only}] gives wrong = $result" -body {
        lassign [two_output_files only-$case] expected_path wave
        dict get [elr::judge::judge $expected_path $wave $vclk $only] wrong
    } -result $result
}

test judge-only-unknown "judging an output the expected file does not have is an error" -body {
    lassign [two_output_files only-unknown] expected_path wave
    elr::judge::judge $expected_path $wave $vclk {third}
} -returnCodes error -match glob -result {*has no output third (it has: out second)}

test judge-bad-vclk "a VCLK that is not a positive number is an error" -body {
    elr::judge::judge $expected [fake_wave vclk] 0
} -returnCodes error -result {VCLK must be a positive number of volts, not '0'}

# Command line, as signoff's post step calls it
test judge-command-figures "the command prints the seven figures as 'name = number'" -body {
    lassign [run_logged $run judge-good.log tclsh [file join $root bench judge_correct.tcl] \
        $expected [fake_wave command] $vclk] status log
    list $status [regexp -all -line -inline {^\w+ = \S+$} $log]
} -result {0 {{wrong = 0} {residual_pct = 0.000} {pairs = 4} {triples = 3} {vectors = 2} {delay_ps = 100.0} {plateau_v = 0.000}}}

test judge-command-fails "on a truncated waveform the command prints no figure and exits 1" -body {
    set path [fake_wave command-bad]
    write_text $path [join [lrange [split [read_text $path] \n] 0 3] \n]\n
    lassign [run_logged $run judge-bad.log tclsh [file join $root bench judge_correct.tcl] \
        $expected $path $vclk] status log
    list $status [regexp -all -line {^\w+ = } $log]
} -result {1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
