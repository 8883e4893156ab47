# Correctness bench of a slice or routed block (architecture section 7.2)

namespace eval elr::slice {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

foreach {command file} {::elr::correct::rail_source bench/gen_correct.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::slice::root $file] }
}

# Ports of a slice from its Verilog model's module line: input pairs (x x_n), PHI1..PHI4,
# output pairs, VPWR, VGND
proc elr::slice::ports {design model} {
    if {![file isfile $model]} { error "elr::slice: no model $model" }
    if {![regexp -line "^\\s*module\\s+$design\\s*\\((\[^)\]*)\\)\\s*;" \
            [regsub -all {\n[ \t]+} [read_text $model] { }] - list]} {
        error "elr::slice: $model has no 'module $design (PORTS);' line"
    }
    set ports [regexp -all -inline {[^\s,]+} $list]
    set first [lsearch -exact $ports PHI1]
    if {$first < 0 || [lrange $ports $first $first+3] ne {PHI1 PHI2 PHI3 PHI4}
            || [lrange $ports end-1 end] ne {VPWR VGND}} {
        error "elr::slice: $design's ports ($ports) are not input pairs, PHI1..PHI4, output pairs, VPWR, VGND"
    }
    set found [dict create ports $ports]
    foreach {side from to} [list inputs 0 [expr {$first - 1}] outputs [expr {$first + 4}] end-2] {
        set list [lrange $ports $from $to]
        set trues {}
        foreach {true complement} $list {
            if {$complement ne "${true}_n"} {
                error "elr::slice: $design's $side ($list) are not dual-rail pairs x x_n"
            }
            lappend trues $true
        }
        if {![llength $trues]} { error "elr::slice: $design has no $side" }
        dict set found $side $trues
    }
    return $found
}

# Driver phase of the inputs and phase of the outputs, from a port-phases file (the phase
# check's): every input of one phase, every output of one
proc elr::slice::port_phases {path ports} {
    if {![file isfile $path]} { error "elr::slice: no port-phases file $path" }
    set phases {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "phases"} {
            if {[lrange $words 1 end] ne {PHI1 PHI2 PHI3 PHI4}} {
                error "elr::slice: $path:$number: phases are PHI1 PHI2 PHI3 PHI4, not '[lrange $words 1 end]'"
            }
            continue
        }
        lassign $words side name phase
        if {[llength $words] != 3 || $side ni {input output} || ![regexp {^PHI([1-4])$} $phase - k]} {
            error "elr::slice: $path:$number: not 'input|output NAME PHIk': '$line'"
        }
        dict set phases $side $name $k
    }
    set found {}
    foreach side {inputs outputs} key {input output} {
        set names {}
        foreach true [dict get $ports $side] { lappend names $true ${true}_n }
        foreach name $names {
            if {![dict exists $phases $key $name]} { error "elr::slice: $path declares no phase of $key $name" }
        }
        set distinct [lsort -unique [lmap name $names {dict get $phases $key $name}]]
        if {[llength $distinct] != 1} { error "elr::slice: $path gives the ${key}s phases $distinct, not one" }
        dict set found $key [lindex $distinct 0]
    }
    return $found
}

# Phase of each stage and the bench's times (ns), for a slice whose outputs come latency
# phases after its inputs are read. Stage 0 and 1 are the driver buffers, so the slice's
# first gates are stage 2 and its outputs stage 1 + latency; their Hold starts
# hold_start_ns into the cycle whose inputs they answer.
proc elr::slice::plan {phases latency f_mhz} {
    if {![string is integer -strict $latency] || $latency < 1} {
        error "elr::slice: a latency is a whole number of phases of at least 1, not '$latency'"
    }
    set input [dict get $phases input]
    set output [dict get $phases output]
    set first [expr {($input + 2) % 4 + 1}]
    set due [expr {($input + $latency - 1) % 4 + 1}]
    if {$due != $output} {
        error "elr::slice: inputs from PHI$input and a latency of $latency put the outputs on PHI$due, but they are declared on PHI$output"
    }
    set times [elr::correct::timing $f_mhz]
    set quarter [dict get $times quarter]
    set last_stage [expr {1 + $latency}]
    dict set times hold_start [expr {($first + $last_stage + 1) * $quarter}]
    # The ideal sources switch in the first driver's Wait.
    dict set times switch [expr {(($first + 3) % 4) * $quarter + [elr::bench_number input_switch_ns]}]
    return [dict merge $times [dict create driver1 $first driver2 [expr {$first % 4 + 1}] \
        output $output load [expr {$output % 4 + 1}]]]
}

proc elr::slice::bits {c n} {
    return [lmap i [lsort -integer -decreasing [lsearch -all [lrepeat $n x] x]] {expr {($c >> $i) & 1}}]
}

# The deck: ideal rails, two buffer stages per input pair, the slice, a buffer on each
# output pair. corner_name: empty for signoff's deck, else a corner for a run by hand.
proc elr::slice::deck_text {bench design ports plan seq buffer corner_name netlists} {
    dict with plan {}
    set inputs [dict get $ports inputs]
    set n [llength $inputs]
    set last_wait_end [expr {([llength $seq] - 1) * $period + $hold_start + 3 * $quarter}]
    set lines [list "* $bench: $design (extracted) by architecture section 7.2, generated by bench/gen_slice.tcl" \
        "* Each input pair from two $buffer stages (PHI$driver1, PHI$driver2) fed by ideal dual-rail" \
        "* sources; each output pair loaded by one $buffer on PHI$load. Cycle n's input vector is the" \
        "* n-th of a de Bruijn order of [llength $seq] vectors; its outputs hold from [elr::correct::ns $hold_start] ns into cycle n." \
        "* bench/judge_correct.tcl reads $bench.wave.txt."]
    if {$corner_name eq ""} {
        lappend lines "* signoff supplies the extracted cells and each corner's models, temperature and vdd."
    } else {
        set corner [elr::corners::corner $corner_name]
        set process [dict get $corner process]
        lappend lines "* The $corner_name corner, for a run by hand." \
            ".lib \"[elr::ngspice::library $process]\" $process" \
            ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
        foreach netlist $netlists { lappend lines ".include \"$netlist\"" }
    }
    lappend lines "" "VVPWR vpwr 0 {vdd}" "VVGND vgnd 0 0" \
        "* Power-clocks: Evaluate, Hold, Recovery, Wait of [elr::correct::ns $quarter] ns each; PHIk rises from k quarters."
    for {set k 1} {$k <= 4} {incr k} {
        set q [elr::correct::ns $quarter]
        lappend lines "VPHI$k phi$k 0 PULSE(0 {vdd} [elr::correct::ns [expr {$k * $quarter}]]n ${q}n ${q}n ${q}n [elr::correct::ns $period]n)"
    }
    set dut {}
    foreach input $inputs i [lsearch -all $inputs *] {
        set levels [lmap c $seq {lindex [bits $c $n] $i}]
        lappend lines "" "* $input" \
            [elr::correct::rail_source V$input $input $levels $period $switch] \
            [elr::correct::rail_source V${input}_n ${input}_n [lmap b $levels {expr {1 - $b}}] $period $switch] \
            "X${input}_d1 $input ${input}_n phi$driver1 ${input}_d1 ${input}_d1_n vpwr vgnd $buffer" \
            "X${input}_d2 ${input}_d1 ${input}_d1_n phi$driver2 ${input}_d2 ${input}_d2_n vpwr vgnd $buffer"
        lappend dut ${input}_d2 ${input}_d2_n
    }
    lappend dut phi1 phi2 phi3 phi4
    set saved {}
    set loads {}
    foreach bit [dict get $ports outputs] {
        lappend dut $bit ${bit}_n
        lappend saved v($bit) v(${bit}_n)
        lappend loads "X${bit}_load $bit ${bit}_n phi$load ${bit}_load ${bit}_load_n vpwr vgnd $buffer"
    }
    lappend saved v(phi$output)
    lappend lines "" "Xdut [join $dut { }] vpwr vgnd $design" {*}$loads \
        "" ".control" "set num_threads=1" \
        "tran [elr::correct::ns $step]n [elr::correct::ns [expr {$last_wait_end + $quarter}]]n" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $bench.wave.txt [join $saved { }]" ".endc" ".end"
    return [join $lines \n]\n
}

# The same arrangement of Verilog models, printing every output at the middle of its Hold
proc elr::slice::testbench_text {bench design ports plan seq buffer} {
    dict with plan {}
    set inputs [dict get $ports inputs]
    set n [llength $inputs]
    set lines [list "// $bench: the Verilog models in the arrangement of the deck, generated by" \
        "// bench/gen_slice.tcl. PHIk is 1 from the middle of its Evaluate to the middle of its" \
        "// Recovery." "`timescale 1ns/1ps" "module tb;" \
        "    reg phi1 = 0, phi2 = 0, phi3 = 0, phi4 = 0;"]
    set regs {}
    set wires {}
    set connections {}
    set instances {}
    foreach input $inputs {
        lappend regs $input ${input}_n
        lappend wires ${input}_d1 ${input}_d1_n ${input}_d2 ${input}_d2_n
        lappend instances \
            "    $buffer x${input}_d1 (.A($input), .A_N(${input}_n), .PHI(phi$driver1), .OUT(${input}_d1), .OUT_N(${input}_d1_n), .VPWR(), .VGND());" \
            "    $buffer x${input}_d2 (.A(${input}_d1), .A_N(${input}_d1_n), .PHI(phi$driver2), .OUT(${input}_d2), .OUT_N(${input}_d2_n), .VPWR(), .VGND());"
        lappend connections .$input\(${input}_d2) .${input}_n(${input}_d2_n)
    }
    set shown {}
    foreach bit [dict get $ports outputs] {
        lappend wires $bit ${bit}_n
        lappend connections .$bit\($bit) .${bit}_n(${bit}_n)
        lappend shown $bit ${bit}_n
    }
    lappend lines "    reg [join $regs {, }];" "    wire [join $wires {, }];" {*}$instances \
        "    $design xdut ([join $connections {, }], .PHI1(phi1), .PHI2(phi2), .PHI3(phi3), .PHI4(phi4), .VPWR(), .VGND());"
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "    initial begin #[elr::correct::ns [expr {($k + 0.5) * $quarter}]]; forever begin phi$k = 1; #[elr::correct::ns [expr {2 * $quarter}]]; phi$k = 0; #[elr::correct::ns [expr {2 * $quarter}]]; end end"
    }
    set events {}
    foreach c $seq cycle [lsearch -all $seq *] {
        set assign {}
        foreach input $inputs b [bits $c $n] {
            lappend assign "$input = $b; ${input}_n = [expr {1 - $b}];"
        }
        lappend events [list [expr {$cycle ? $cycle * $period + $switch : 0}] [join $assign { }]]
        set format "cycle $cycle[string repeat { %b} [llength $shown]]"
        lappend events [list [expr {$cycle * $period + $hold_start + $quarter / 2}] \
            "\$display(\"$format\", [join $shown {, }]);"]
    }
    lappend lines "    initial begin"
    set now 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event t statement
        lappend lines "        #[elr::correct::ns [expr {$t - $now}]] $statement"
        set now $t
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    return [join $lines \n]\n
}

# Runs the testbench in dir; each cycle's true output values. A rail pair that is not 01 or
# 10 at the middle of the outputs' Hold (outputs read in the wrong phase) is an error.
proc elr::slice::model_outputs {bench design ports seq dir models} {
    if {[catch {elr::correct::run_models $dir $bench $models} shown]} {
        error "elr::slice: the models of $design did not run: $shown"
    }
    set outputs [dict get $ports outputs]
    set cycles {}
    foreach c $seq cycle [lsearch -all $seq *] {
        set found [regexp -inline -line "^cycle $cycle[string repeat { ([01xz]) ([01xz])} [llength $outputs]]\$" $shown]
        if {![llength $found]} { error "elr::slice: the models printed no line for cycle $cycle of $design" }
        set values {}
        foreach {true complement} [lrange $found 1 end] output $outputs {
            if {"$true$complement" ni {01 10}} {
                error "elr::slice: the models give $output = $true, ${output}_n = $complement in cycle $cycle of $design (is the latency right?)"
            }
            lappend values $true
        }
        lappend cycles $values
    }
    return $cycles
}

proc elr::slice::expected_text {bench design ports plan seq cycles models} {
    dict with plan {}
    set lines [list "# Expected outputs of $bench (architecture section 7.2): what the Verilog models" \
        "# [join [lmap m $models {file tail $m}] { and }] give in the deck's arrangement, run by iverilog;" \
        "# generated by bench/gen_slice.tcl, not written by hand." \
        "period_ns [elr::correct::ns $period]" "hold_start_ns [elr::correct::ns $hold_start]" \
        "hold_ns [elr::correct::ns $quarter]" "phi phi$output" "outputs [dict get $ports outputs]" \
        "# cycle, input vector (first input most significant), each output's value;" \
        "# cycle 0 settles and is not judged."]
    foreach c $seq values $cycles cycle [lsearch -all $seq *] {
        lappend lines "$cycle $c [join $values { }]"
    }
    return [join $lines \n]\n
}

# Writes BENCH.spice, BENCH.tb.v and BENCH.expected.txt into dir. options: model (default
# cells/DESIGN.v), phases (the port-phases file), latency, f_mhz, corner, seq (an input
# order in place of the de Bruijn one, for tests), netlists (for a run by hand).
proc elr::slice::write {dir bench design options} {
    variable root
    set options [dict merge [dict create model [file join $root cells $design.v] \
        f_mhz [elr::bench_number f_clk_mhz] corner "" seq "" netlists ""] $options]
    foreach key {phases latency} {
        if {![dict exists $options $key]} { error "elr::slice: no $key given" }
    }
    set buffer elr_pfal_buf_1
    set ports [ports $design [dict get $options model]]
    set plan [plan [port_phases [dict get $options phases] $ports] [dict get $options latency] [dict get $options f_mhz]]
    set k [expr {1 << [llength [dict get $ports inputs]]}]
    set seq [dict get $options seq]
    if {$seq eq ""} { set seq [elr::de_bruijn::pairs $k] }
    set models [list [dict get $options model] [file join $root cells $buffer.v]]
    set netlists [dict get $options netlists]
    if {$netlists eq ""} {
        set netlists [lmap cell [list $design $buffer] {file join $root build extracted $cell.spice}]
    }
    file mkdir $dir
    write_text [file join $dir $bench.spice] \
        [deck_text $bench $design $ports $plan $seq $buffer [dict get $options corner] $netlists]
    write_text [file join $dir $bench.tb.v] [testbench_text $bench $design $ports $plan $seq $buffer]
    set cycles [model_outputs $bench $design $ports $seq $dir $models]
    write_text [file join $dir $bench.expected.txt] [expected_text $bench $design $ports $plan $seq $cycles $models]
}

# By hand: cd OUTDIR && ngspice -b BENCH.spice, then
#   tclsh bench/judge_correct.tcl OUTDIR/BENCH.expected.txt OUTDIR/BENCH.wave.txt VDD
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh bench/gen_slice.tcl OUTDIR BENCH DESIGN --phases FILE --latency N ?--model FILE? ?--corner NAME? ?--netlist FILE ...? ?--f-mhz F?"
    set arguments [lassign $argv dir bench design]
    if {$design eq "" || [llength $arguments] % 2} { puts stderr $usage; exit 2 }
    set options {}
    foreach {option value} $arguments {
        switch -- $option {
            --phases  { dict set options phases $value }
            --latency { dict set options latency $value }
            --model   { dict set options model $value }
            --corner  { dict set options corner $value }
            --netlist { dict lappend options netlists $value }
            --f-mhz   { dict set options f_mhz $value }
            default   { puts stderr $usage; exit 2 }
        }
    }
    if {[catch {elr::slice::write $dir $bench $design $options} message]} {
        puts stderr $message
        exit 1
    }
}
