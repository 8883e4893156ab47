# Writes the correctness bench of architecture section 7.1 for one gate:
#   OUTDIR/correct_NAME.spice         the plain ngspice deck (NAME: the cell less elr_pfal_)
#   OUTDIR/correct_NAME.tb.v          the same arrangement of Verilog models, for iverilog
#   OUTDIR/correct_NAME.expected.txt  the outputs the models give, read by the judge
# The gate's inputs come from two elr_pfal_buf_1 stages on PHI1 and PHI2, fed by ideal
# dual-rail sources; the gate is on PHI3; each output pair drives one elr_pfal_buf_1 on PHI4.
# Input combinations follow a de Bruijn order, so that every ordered pair occurs.
# Run: tclsh bench/gen_correct.tcl OUTDIR CELL ?--corner NAME? ?--ground-ff C?
# Without --corner the deck has no cells, models, temperature or vdd: signoff puts in the
# extracted cells and each corner's. With one (a run by hand) it includes the corner's and
# the cells that `make` extracted. --ground-ff adds C fF from each output rail to ground.
# Then by hand: cd OUTDIR && ngspice -b correct_NAME.spice
#               tclsh bench/judge_correct.tcl OUTDIR/correct_NAME.expected.txt \
#                   OUTDIR/correct_NAME.wave.txt VDD

namespace eval elr::correct {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # Phase of each stage: the two input buffers, the gate, its load.
    variable phase {input1 1 input2 2 dut 3 load 4}
}

foreach {command file} {::elr::tech tech/elramp.tcl
        ::elr::de_bruijn::pairs bench/de_bruijn.tcl ::elr::corners::corner bench/corners.tcl
        ::elr::ngspice::library bench/ngspice.tcl ::read_text bench/text_files.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::correct::root $file] }
}

proc elr::correct::bench_name {cell} {
    if {![regexp {^elr_pfal_(\w+)$} $cell - name]} {
        error "elr::correct: $cell is not a PFAL gate (elr_pfal_NAME)"
    }
    return correct_$name
}

# The gate's dual-rail input and output pairs, by their true rail, from the port order of
# its Verilog model (the reference the deck is judged against): inputs in pairs, PHI,
# outputs in pairs, VPWR, VGND (architecture section 2). The deck places the gate by this
# order, so a schematic whose ports stray from it is caught by the bench, not followed.
proc elr::correct::pins {cell {model ""}} {
    if {$model eq ""} { set model [file join $::elr::correct::root cells $cell.v] }
    if {![file isfile $model]} { error "elr::correct: no model $model" }
    if {![regexp -line "^\\s*module\\s+$cell\\s*\\((\[^)\]*)\\)\\s*;" [read_text $model] - list]} {
        error "elr::correct: $model has no 'module $cell (PORTS);' line"
    }
    set ports [regexp -all -inline {[^\s,]+} $list]
    set phi [lsearch -exact $ports PHI]
    if {$phi < 0 || [lrange $ports end-1 end] ne {VPWR VGND}} {
        error "elr::correct: $cell's ports ($ports) are not inputs, PHI, outputs, VPWR, VGND"
    }
    set pins {}
    foreach {side from to} [list inputs 0 [expr {$phi - 1}] outputs [expr {$phi + 1}] end-2] {
        set list [lrange $ports $from $to]
        set trues {}
        foreach {true complement} $list {
            if {$complement ne "${true}_N"} {
                error "elr::correct: $cell's $side ($list) are not dual-rail pairs X X_N"
            }
            lappend trues $true
        }
        if {![llength $trues]} { error "elr::correct: $cell has no $side" }
        dict set pins $side $trues
    }
    return $pins
}

# Times of the arrangement, in ns: period, quarter, and the start of the gate's first Hold.
proc elr::correct::timing {} {
    set period [expr {1000.0 / [elr::bench_number f_clk_mhz]}]
    set quarter [expr {$period / 4}]
    # PHIk rises over [k q, (k+1) q] and holds over [(k+1) q, (k+2) q].
    set hold_start [expr {([dict get $::elr::correct::phase dut] + 1) * $quarter}]
    return [dict create period $period quarter $quarter hold_start $hold_start]
}

# ns as a SPICE or Verilog time, without float noise.
proc elr::correct::ns {value} {
    return [format %.6g $value]
}

# Bit of input i (0 = the first, most significant) in combination c of n inputs.
proc elr::correct::bit {c i n} {
    return [expr {($c >> ($n - 1 - $i)) & 1}]
}

# A PWL source for one rail of an ideal input: levels 0 or 1 per cycle (1 is {vdd}),
# switching input_switch_ns into a cycle over source_edge_ns.
proc elr::correct::rail_source {name node levels} {
    set period [dict get [timing] period]
    set edge [elr::bench_number source_edge_ns]
    set level_of {0 0 1 {{vdd}}}
    set previous [lindex $levels 0]
    set points [list 0 [dict get $level_of $previous]]
    set n 0
    foreach level $levels {
        if {$level != $previous} {
            set t [expr {$n * $period + [elr::bench_number input_switch_ns]}]
            lappend points [ns $t]n [dict get $level_of $previous] \
                [ns [expr {$t + $edge}]]n [dict get $level_of $level]
        }
        set previous $level
        incr n
    }
    return "$name $node 0 PWL([join $points { }])"
}

# corner_name: empty for signoff's deck, else a corner of the limits file (a run by hand).
# ground_ff: capacitance added from each of the gate's output rails to ground, beyond its
# fan-out (0: none; the locked rows are judged at fan-out 1 alone).
proc elr::correct::deck_text {cell seq corner_name {ground_ff 0}} {
    variable phase
    if {![string is double -strict $ground_ff] || $ground_ff < 0} {
        error "elr::correct: an added ground load is a number of fF of at least 0, not '$ground_ff'"
    }
    set name [bench_name $cell]
    set pins [pins $cell]
    set inputs [dict get $pins inputs]
    set n [llength $inputs]
    set times [timing]
    dict with times {}
    # The last cycle's Hold, Recovery and Wait (where the judge reads the plateau).
    set last_wait_end [expr {([llength $seq] - 1) * $period + $hold_start + 3 * $quarter}]
    set lines [list "* $name: $cell (extracted) by architecture section 7.1, generated by bench/gen_correct.tcl" \
        "* Inputs from two elr_pfal_buf_1 stages (PHI1, PHI2) fed by ideal dual-rail sources; the" \
        "* gate on PHI3; each output pair loaded by one elr_pfal_buf_1 on PHI4. Cycle n's input" \
        "* combination is the n-th of the de Bruijn order [join $seq { }]; its outputs hold in" \
        "* cycle n+1's first quarter and wait in its third. bench/judge_correct.tcl reads $name.wave.txt."]
    if {$corner_name eq ""} {
        lappend lines "* signoff supplies the extracted cells and each corner's models, temperature and" \
            "* vdd; for a run by hand, tclsh bench/gen_correct.tcl DIR $cell --corner NAME writes them in."
    } else {
        set corner [elr::corners::corner $corner_name]
        set process [dict get $corner process]
        lappend lines "* The $corner_name corner, for a run by hand." \
            ".lib \"[elr::ngspice::library $process]\" $process" \
            ".temp [dict get $corner temp]" \
            ".param vdd=[dict get $corner vdd]"
        foreach netlist [lsort -unique [list $cell elr_pfal_buf_1]] {
            lappend lines ".include \"[file join $::elr::correct::root build extracted $netlist.spice]\""
        }
    }
    lappend lines "" "* VCLK and VPWR are the corner's vdd." "VVPWR vpwr 0 {vdd}" "VVGND vgnd 0 0" \
        "* Power-clocks: Evaluate, Hold, Recovery, Wait of [ns $quarter] ns each; PHIk rises from k quarters."
    for {set k 1} {$k <= 4} {incr k} {
        set q [ns $quarter]
        lappend lines "VPHI$k phi$k 0 PULSE(0 {vdd} [ns [expr {$k * $quarter}]]n ${q}n ${q}n ${q}n [ns $period]n)"
    }
    set dut_nodes {}
    foreach input $inputs i [lsearch -all $inputs *] {
        set node [string tolower $input]
        set bits [lmap c $seq {bit $c $i $n}]
        lappend lines "" "* $input: ideal rails, then buffers on PHI[dict get $phase input1] and PHI[dict get $phase input2]" \
            [rail_source V$node $node $bits] \
            [rail_source V${node}_n ${node}_n [lmap b $bits {expr {1 - $b}}]] \
            "X${node}1 $node ${node}_n phi[dict get $phase input1] ${node}1 ${node}1_n vpwr vgnd elr_pfal_buf_1" \
            "X${node}2 ${node}1 ${node}1_n phi[dict get $phase input2] ${node}2 ${node}2_n vpwr vgnd elr_pfal_buf_1"
        lappend dut_nodes ${node}2 ${node}2_n
    }
    lappend dut_nodes phi[dict get $phase dut]
    set saved {}
    set loads {}
    foreach output [dict get $pins outputs] {
        set node [string tolower $output]
        lappend dut_nodes $node ${node}_n
        lappend saved v($node) v(${node}_n)
        lappend loads "Xload_$node $node ${node}_n phi[dict get $phase load] load_$node load_${node}_n vpwr vgnd elr_pfal_buf_1"
        if {$ground_ff != 0} {
            lappend loads "Cground_$node $node 0 ${ground_ff}f" "Cground_${node}_n ${node}_n 0 ${ground_ff}f"
        }
    }
    lappend saved v(phi[dict get $phase dut])
    lappend lines "" "Xdut $dut_nodes vpwr vgnd $cell" {*}$loads "" \
        ".control" "set num_threads=1" \
        "tran [ns [elr::bench_number tran_step_ns]]n [ns [expr {$last_wait_end + $quarter}]]n" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $name.wave.txt [join $saved { }]" ".endc" ".end"
    return [join $lines \n]\n
}

# The same arrangement of the cells' Verilog models: it prints each output at the middle of
# the gate's Hold in every cycle.
proc elr::correct::testbench_text {cell seq} {
    variable phase
    set pins [pins $cell]
    set inputs [dict get $pins inputs]
    set n [llength $inputs]
    set times [timing]
    dict with times {}
    set lines [list "// [bench_name $cell]: the Verilog models in the arrangement of the deck," \
        "// generated by bench/gen_correct.tcl. PHIk is 1 from the middle of its Evaluate to the" \
        "// middle of its Recovery." \
        "`timescale 1ns/1ps" "module tb;"]
    set regs {}
    foreach input $inputs { lappend regs [string tolower $input] [string tolower $input]_n }
    lappend lines "    reg phi1 = 0, phi2 = 0, phi3 = 0, phi4 = 0;" "    reg [join $regs {, }];"
    set wires {}
    set ports {}
    set instances {}
    foreach input $inputs {
        set node [string tolower $input]
        lappend wires ${node}1 ${node}1_n ${node}2 ${node}2_n
        lappend instances "    elr_pfal_buf_1 x${node}1 (.A($node), .A_N(${node}_n), .PHI(phi[dict get $phase input1]), .OUT(${node}1), .OUT_N(${node}1_n), .VPWR(), .VGND());" \
            "    elr_pfal_buf_1 x${node}2 (.A(${node}1), .A_N(${node}1_n), .PHI(phi[dict get $phase input2]), .OUT(${node}2), .OUT_N(${node}2_n), .VPWR(), .VGND());"
        lappend ports .$input\(${node}2) .${input}_N(${node}2_n)
    }
    set shown {}
    foreach output [dict get $pins outputs] {
        set node [string tolower $output]
        lappend wires $node ${node}_n
        lappend ports .$output\($node) .${output}_N(${node}_n)
        lappend shown $node ${node}_n
    }
    lappend lines "    wire [join $wires {, }];" {*}$instances \
        "    $cell xdut ([join $ports {, }], .PHI(phi[dict get $phase dut]), .VPWR(), .VGND());"
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "    initial begin #[ns [expr {($k + 0.5) * $quarter}]]; forever begin phi$k = 1; #[ns [expr {2 * $quarter}]]; phi$k = 0; #[ns [expr {2 * $quarter}]]; end end"
    }
    # Inputs switch input_switch_ns into each cycle; outputs are shown at mid-Hold.
    set events {}
    foreach c $seq cycle [lsearch -all $seq *] {
        set assign {}
        foreach input $inputs i [lsearch -all $inputs *] {
            set node [string tolower $input]
            set b [bit $c $i $n]
            lappend assign "$node = $b; ${node}_n = [expr {1 - $b}];"
        }
        set t [expr {$cycle * $period + ($cycle ? [elr::bench_number input_switch_ns] : 0)}]
        lappend events [list $t [join $assign { }]]
        set format "cycle $cycle[string repeat { %b} [llength $shown]]"
        lappend events [list [expr {$cycle * $period + $hold_start + $quarter / 2}] \
            "\$display(\"$format\", [join $shown {, }]);"]
    }
    lappend lines "    initial begin"
    set now 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event t statement
        lappend lines "        #[ns [expr {$t - $now}]] $statement"
        set now $t
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    return [join $lines \n]\n
}

# Runs the testbench (written in dir) with the models by iverilog and returns the expected
# file's text. models: the Verilog files, by default the gate's and the buffer's in cells/.
proc elr::correct::expected_text {cell seq dir {models ""}} {
    variable root
    set name [bench_name $cell]
    if {$models eq ""} {
        set models [lsort -unique [list [file join $root cells $cell.v] [file join $root cells elr_pfal_buf_1.v]]]
    }
    set models [lmap model $models {file normalize $model}]
    set here [pwd]
    cd $dir
    set status [catch {
        exec iverilog -g2012 -s tb -o $name.vvp $name.tb.v {*}$models 2>@1
        exec vvp -n $name.vvp
    } shown]
    cd $here
    if {$status} { error "elr::correct: the models of $cell did not run: $shown" }
    set outputs [dict get [pins $cell] outputs]
    set times [timing]
    dict with times {}
    set lines [list "# Expected outputs of $name (architecture section 7.1): what the Verilog models" \
        "# [join [lmap m $models {file tail $m}] { and }] give in the deck's arrangement, run by iverilog;" \
        "# generated by bench/gen_correct.tcl, not written by hand." \
        "period_ns [ns $period]" "hold_start_ns [ns $hold_start]" "hold_ns [ns $quarter]" \
        "phi phi[dict get $::elr::correct::phase dut]" "outputs [string tolower $outputs]" \
        "# cycle, input combination (first input most significant), each output's value;" \
        "# cycle 0 settles and is not judged."]
    foreach c $seq cycle [lsearch -all $seq *] {
        set pattern "^cycle $cycle[string repeat { ([01x]) ([01x])} [llength $outputs]]\$"
        set found [regexp -inline -line $pattern $shown]
        if {![llength $found]} { error "elr::correct: the models printed no line for cycle $cycle of $cell" }
        set values {}
        foreach {true complement} [lrange $found 1 end] output $outputs {
            if {"$true$complement" ni {01 10}} {
                error "elr::correct: the models give $output = $true, ${output}_N = $complement in cycle $cycle of $cell"
            }
            lappend values $true
        }
        lappend lines "$cycle $c [join $values { }]"
    }
    return [join $lines \n]\n
}

# Writes the three files of one gate's bench into dir.
proc elr::correct::write {dir cell {corner ""} {ground_ff 0}} {
    set name [bench_name $cell]
    set n [llength [dict get [pins $cell] inputs]]
    set k [expr {1 << $n}]
    set seq [elr::de_bruijn::pairs $k]
    set missing [elr::de_bruijn::missing $seq $k]
    if {[llength $missing]} { error "elr::correct: the input order of $cell misses pairs $missing" }
    file mkdir $dir
    write_text [file join $dir $name.spice] [deck_text $cell $seq $corner $ground_ff]
    write_text [file join $dir $name.tb.v] [testbench_text $cell $seq]
    write_text [file join $dir $name.expected.txt] [expected_text $cell $seq $dir]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh bench/gen_correct.tcl OUTDIR CELL ?--corner NAME? ?--ground-ff C?"
    set options [lassign $argv dir cell]
    if {$cell eq "" || [llength $options] % 2} { puts stderr $usage; exit 2 }
    set corner ""
    set ground_ff 0
    foreach {option value} $options {
        switch -- $option {
            --corner    { set corner $value }
            --ground-ff { set ground_ff $value }
            default     { puts stderr $usage; exit 2 }
        }
    }
    if {[catch {elr::correct::write $dir $cell $corner $ground_ff} message]} {
        puts stderr $message
        exit 1
    }
}
