# Correctness bench and load deck of one PFAL gate (architecture section 7.1)

namespace eval elr::correct {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # Phase of each stage: the chain's first buffer, the two input buffers, the gate, its load.
    variable phase {input0 4 input1 1 input2 2 dut 3 load 4}
}

foreach {command file} {::elr::tech tech/elramp.tcl
        ::elr::de_bruijn::pairs bench/de_bruijn.tcl ::elr::corners::corner bench/corners.tcl
        ::elr::ngspice::library bench/ngspice.tcl ::read_text bench/text_files.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::correct::root $file] }
}

proc elr::correct::bench_name {cell {kind correct}} {
    if {![regexp {^elr_pfal_(\w+)$} $cell - name]} {
        error "elr::correct: $cell is not a PFAL gate (elr_pfal_NAME)"
    }
    if {$kind ni {correct load chain mismatch}} {
        error "elr::correct: a bench is correct, load, chain or mismatch, not '$kind'"
    }
    return ${kind}_$name
}

# The PFAL gates of both families, by their layout files (the Makefile's GATES)
proc elr::correct::gates {} {
    set folder [file join $::elr::correct::root layout]
    set gates [lsort [lmap path [glob -nocomplain -directory $folder elr_pfal_*.tcl] {file rootname [file tail $path]}]]
    if {![llength $gates]} { error "elr::correct: no PFAL gate (elr_pfal_*.tcl) in $folder" }
    return $gates
}

# A gate's input and load buffer, from its own family
proc elr::correct::buffer {cell} {
    if {[regexp {^elr_pfal_lvt_\w+$} $cell]} { return elr_pfal_lvt_buf_1 }
    if {[regexp {^elr_pfal_\w+$} $cell]} { return elr_pfal_buf_1 }
    error "elr::correct: $cell is in neither PFAL family (elr_pfal_NAME, elr_pfal_lvt_NAME)"
}

# The gate's dual-rail input and output pairs, by their true rail, from the port order of
# its Verilog model (the reference the deck is judged against): inputs in pairs, PHI,
# outputs in pairs, VPWR, VGND (architecture section 2). The deck places the gate by this
# order, so a schematic whose ports stray from it is caught by the bench, not followed.
proc elr::correct::pins {cell {model ""}} {
    if {$model eq ""} { set model [file join $::elr::correct::root cells $cell.v] }
    set ports [module_ports $model $cell elr::correct]
    set phi [lsearch -exact $ports PHI]
    if {$phi < 0 || [lrange $ports end-1 end] ne {VPWR VGND}} {
        error "elr::correct: $cell's ports ($ports) are not inputs, PHI, outputs, VPWR, VGND"
    }
    set pins {}
    foreach {side from to} [list inputs 0 [expr {$phi - 1}] outputs [expr {$phi + 1}] end-2] {
        dict set pins $side [pair_trues [lrange $ports $from $to] _N "elr::correct: $cell's $side"]
    }
    return $pins
}

# Port order of a module in a Verilog file, its header on one line or several
proc elr::correct::module_ports {path module who} {
    if {![file isfile $path]} { error "$who: no model $path" }
    set text [regsub -all {\n[ \t]+} [read_text $path] { }]
    if {![regexp -line "^\\s*module\\s+$module\\s*\\((\[^)\]*)\\)\\s*;" $text - list]} {
        error "$who: $path has no 'module $module (PORTS);' line"
    }
    return [regexp -all -inline {[^\s,]+} $list]
}

# True rails of a list of dual-rail pairs (x, x followed by suffix); what names the list
proc elr::correct::pair_trues {ports suffix what} {
    set trues {}
    foreach {true complement} $ports {
        if {$complement ne "$true$suffix"} {
            error "$what ($ports) are not dual-rail pairs [expr {$suffix eq "_N" ? "X X_N" : "x x_n"}]"
        }
        lappend trues $true
    }
    if {![llength $trues]} { error "$what: none" }
    return $trues
}

# Times of the arrangement, in ns: period, quarter, the start of the gate's first Hold and
# the transient's largest step. f_mhz: the power-clocks' frequency, by default the bench's.
proc elr::correct::timing {{f_mhz ""}} {
    if {$f_mhz eq ""} { set f_mhz [elr::bench_number f_clk_mhz] }
    if {![string is double -strict $f_mhz] || $f_mhz <= 0} {
        error "elr::correct: a frequency is a positive number of MHz, not '$f_mhz'"
    }
    set period [expr {1000.0 / $f_mhz}]
    set quarter [expr {$period / 4}]
    # PHIk rises over [k q, (k+1) q] and holds over [(k+1) q, (k+2) q].
    set hold_start [expr {([dict get $::elr::correct::phase dut] + 1) * $quarter}]
    set step [expr {$period / [elr::bench_number tran_steps_per_period]}]
    return [dict create period $period quarter $quarter hold_start $hold_start step $step]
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
# switching offset ns (by default input_switch_ns) into a cycle over source_edge_ns.
proc elr::correct::rail_source {name node levels period {offset ""}} {
    if {$offset eq ""} { set offset [elr::bench_number input_switch_ns] }
    set edge [elr::bench_number source_edge_ns]
    set level_of {0 0 1 {{vdd}}}
    set previous [lindex $levels 0]
    set points [list 0 [dict get $level_of $previous]]
    set n 0
    foreach level $levels {
        if {$level != $previous} {
            set t [expr {$n * $period + $offset}]
            lappend points [ns $t]n [dict get $level_of $previous] \
                [ns [expr {$t + $edge}]]n [dict get $level_of $level]
        }
        set previous $level
        incr n
    }
    return "$name $node 0 PWL([join $points { }])"
}

# Load classes of architecture section 6, each a capacitance added to the gate's output
# rails beyond its fan-out: to ground, between the pair, to a power-clock (by its phase
# after the gate's own), and to a signal of the stage before. Each class is on both rails
# or on one (OUT or OUT_N), and names its chain copy: the tag, which is also the copy's deck
# parameter. The tags are short because signoff names a run's folder by every parameter of
# its point, and 14 long names pass the file system's 255 characters.
namespace eval elr::correct {
    variable load_classes {
        ground_both  {both gnd_b}
        ground       {rail gnd}
        pair         {both pair}
        phi_own      {rail own 0}
        phi_next     {rail next 1}
        phi_opposite {rail opp 2}
        phi_before   {rail prev 3}
        stage_before {rail stage}
    }
}

# Each load class on each rail it applies to: {class rail}.
proc elr::correct::class_rails {} {
    variable load_classes
    set found {}
    dict for {class shape} $load_classes {
        foreach rail [expr {[lindex $shape 0] eq "both" ? "both" : {OUT OUT_N}}] {
            lappend found [list $class $rail]
        }
    }
    return $found
}

# A load as the deck takes it: {class rail value}, value a number of fF of at least 0 or
# the name of a deck parameter in fF. Returns the copy's tag.
proc elr::correct::load_tag {load} {
    variable load_classes
    if {[llength $load] != 3} { error "elr::correct: a load is {class rail value}, not '$load'" }
    lassign $load class rail value
    if {![dict exists $load_classes $class]} {
        error "elr::correct: no load class '$class' (classes: [join [dict keys $load_classes] {, }])"
    }
    lassign [dict get $load_classes $class] on tag
    if {$on eq "both" && $rail ne "both" || $on eq "rail" && $rail ni {OUT OUT_N}} {
        error "elr::correct: a $class load is on [expr {$on eq "both" ? "both rails" : "OUT or OUT_N"}], not '$rail'"
    }
    if {!([string is double -strict $value] && $value >= 0) && ![regexp {^[a-z][a-z0-9_]*$} $value]} {
        error "elr::correct: a load is a number of fF of at least 0 or a parameter name, not '$value'"
    }
    return [expr {$on eq "both" ? $tag : "${tag}_[dict get {OUT t OUT_N c} $rail]"}]
}

# The value of a capacitor carrying a load.
proc elr::correct::load_value {value} {
    if {[string is double -strict $value]} { return ${value}f }
    return "{$value*1e-15}"
}

# The lines of one load copy's capacitors: rails are the copy's {true complement} output
# nodes; aggressor its stage-before node.
proc elr::correct::load_lines {load tag rails aggressor} {
    variable load_classes
    variable phase
    lassign $load class rail value
    set c [load_value $value]
    lassign $rails true complement
    set victim [expr {$rail eq "OUT_N" ? $complement : $true}]
    switch -glob -- $class {
        ground_both  { return [list "Cground_$true $true 0 $c" "Cground_$complement $complement 0 $c"] }
        ground       { return [list "Cground_$victim $victim 0 $c"] }
        pair         { return [list "Cpair_$true $true $complement $c"] }
        phi_*        {
            set k [expr {([dict get $phase dut] - 1 + [lindex [dict get $load_classes $class] 2]) % 4 + 1}]
            return [list "C${class}_$victim $victim phi$k $c"]
        }
        stage_before { return [list "Cstage_before_$victim $victim $aggressor $c"] }
    }
}

# Options of a deck, with their defaults filled in and checked:
#   bench   correct, load, chain or mismatch
#   drive   dc (the ideal sources feed the two input buffers) or chain (a third buffer on
#           PHI4 ahead of them, so the buffer that drives the gate has PFAL inputs with a
#           Wait plateau, as in a design)
#   f_mhz   the power-clocks' frequency
#   loads   one copy of the chain a load {class rail value}; none: one plain copy
#   order   de_bruijn (every ordered pair), triples (every ordered triple), flips (each
#           pair whose outputs differ, so that two flips follow each other) or
#           de_bruijn_flips (the one, then the other)
proc elr::correct::options {given} {
    set options [dict create bench correct drive dc f_mhz [elr::bench_number f_clk_mhz] loads {} order de_bruijn]
    dict for {key value} $given {
        if {![dict exists $options $key]} { error "elr::correct: no option '$key'" }
        dict set options $key $value
    }
    bench_name elr_pfal_x [dict get $options bench]
    timing [dict get $options f_mhz]
    if {[dict get $options order] ni {de_bruijn triples flips de_bruijn_flips}} {
        error "elr::correct: an order is de_bruijn, triples, flips or de_bruijn_flips, not '[dict get $options order]'"
    }
    if {[dict get $options drive] ni {dc chain}} {
        error "elr::correct: a drive is dc or chain, not '[dict get $options drive]'"
    }
    set tags {}
    foreach load [dict get $options loads] {
        set tag [load_tag $load]
        if {$tag in $tags} { error "elr::correct: two loads of the copy $tag" }
        lappend tags $tag
    }
    return $options
}

# The copies of a deck: {tag load}; one copy keeps the plain node names (tag "").
proc elr::correct::copies {loads} {
    if {![llength $loads]} { return [list "" {}] }
    if {[llength $loads] == 1} { return [list "" [lindex $loads 0]] }
    set copies {}
    foreach load $loads { lappend copies [load_tag $load] $load }
    return $copies
}

# A node of a copy.
proc elr::correct::node {name tag} {
    if {$tag eq ""} { return $name }
    if {[regexp {^(.*)_n$} $name - true]} { return ${true}_${tag}_n }
    return ${name}_$tag
}

# The judged outputs of a deck, in the order the expected file and the waveform hold them.
proc elr::correct::judged_outputs {cell loads} {
    set judged {}
    foreach {tag load} [copies $loads] {
        foreach output [dict get [pins $cell] outputs] {
            lappend judged [node [string tolower $output] $tag]
        }
    }
    return $judged
}

# When the ideal sources switch in a cycle, in ns: input_switch_ns into the Wait of the
# first buffer's phase (PHI1's Wait opens the cycle; PHI4's closes the one before).
proc elr::correct::source_offset {options} {
    set offset [elr::bench_number input_switch_ns]
    if {[dict get $options drive] eq "dc"} { return $offset }
    return [expr {$offset - [dict get [timing [dict get $options f_mhz]] quarter]}]
}

# corner_name: empty for signoff's deck, else a corner of the limits file (a run by hand).
proc elr::correct::deck_text {cell seq corner_name {given {}}} {
    variable phase
    set options [options $given]
    set name [bench_name $cell [dict get $options bench]]
    set buffer [buffer $cell]
    set pins [pins $cell]
    set inputs [dict get $pins inputs]
    set n [llength $inputs]
    set times [timing [dict get $options f_mhz]]
    dict with times {}
    set copies [copies [dict get $options loads]]
    # The last cycle's Hold, Recovery and Wait (where the judge reads the plateau).
    set last_wait_end [expr {([llength $seq] - 1) * $period + $hold_start + 3 * $quarter}]
    set chain [expr {[dict get $options drive] eq "chain"}]
    set order_name [dict get {de_bruijn {de Bruijn order} triples {order of every ordered triple}
        flips {order of flips} de_bruijn_flips {de Bruijn order and then the flips}} [dict get $options order]]
    set lines [list "* $name: $cell (extracted) by architecture section 7.1, generated by bench/gen_correct.tcl"]
    if {$chain} {
        lappend lines "* Inputs from three $buffer stages (PHI4, PHI1, PHI2) fed by ideal dual-rail sources," \
            "* so the buffer that drives the gate has PFAL inputs with a Wait plateau; the"
    } else {
        lappend lines "* Inputs from two $buffer stages (PHI1, PHI2) fed by ideal dual-rail sources; the"
    }
    lappend lines "* gate on PHI3; each output pair loaded by one $buffer on PHI4. Cycle n's input" \
        "* combination is the n-th of the $order_name [join $seq { }]; its outputs hold in" \
        "* cycle n+1's first quarter and wait in its third. bench/judge_correct.tcl reads $name.wave.txt."
    if {[llength $copies] > 2} {
        lappend lines "* One copy of the chain for each load class (architecture 6), its nodes named by the" \
            "* class; each load is a parameter in fF beyond the fan-out buffer."
    }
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
        foreach netlist [lsort -unique [list $cell $buffer]] {
            lappend lines ".include \"[file join $::elr::correct::root build extracted $netlist.spice]\""
        }
    }
    set parameters {}
    foreach {tag load} $copies {
        set value [lindex $load 2]
        if {$value ne "" && ![string is double -strict $value]} { lappend parameters "$value=0" }
    }
    if {[llength $parameters]} { lappend lines "" "* Loads, fF" ".param [join $parameters { }]" }
    lappend lines "" "* VCLK and VPWR are the corner's vdd." "VVPWR vpwr 0 {vdd}" "VVGND vgnd 0 0" \
        "* Power-clocks: Evaluate, Hold, Recovery, Wait of [ns $quarter] ns each; PHIk rises from k quarters."
    if {$chain} {
        lappend lines "* PHI4 starts a cycle early, so that the chain's first buffer reads cycle 0."
    }
    for {set k 1} {$k <= 4} {incr k} {
        set q [ns $quarter]
        set delay [expr {$chain && $k == 4 ? 0 : $k * $quarter}]
        lappend lines "VPHI$k phi$k 0 PULSE(0 {vdd} [ns $delay]n ${q}n ${q}n ${q}n [ns $period]n)"
    }
    set offset [source_offset $options]
    foreach input $inputs i [lsearch -all $inputs *] {
        set node [string tolower $input]
        set bits [lmap c $seq {bit $c $i $n}]
        lappend lines "" "* $input: ideal rails" \
            [rail_source V$node $node $bits $period $offset] \
            [rail_source V${node}_n ${node}_n [lmap b $bits {expr {1 - $b}}] $period $offset]
    }
    if {"stage_before" in [lmap load [dict values $copies] {lindex $load 0}]} {
        lappend lines "" "* Stage-before aggressor: held at 1, so its true rail rises in the gate's Wait and falls in its Hold" \
            "Vaggressor aggressor 0 {vdd}" "Vaggressor_n aggressor_n 0 0"
    }
    set saved {}
    foreach {tag load} $copies {
        set dut_nodes {}
        lappend lines ""
        if {$tag ne ""} { lappend lines "* Copy $tag: [join $load { }]" }
        foreach input $inputs {
            set node [string tolower $input]
            set first [node ${node}1 $tag]
            set second [node ${node}2 $tag]
            set from [list $node ${node}_n]
            if {$chain} {
                set from [list [node ${node}0 $tag] [node ${node}0_n $tag]]
                lappend lines "* $input: buffers on PHI[dict get $phase input0], PHI[dict get $phase input1] and PHI[dict get $phase input2]" \
                    "X[node ${node}0 $tag] $node ${node}_n phi[dict get $phase input0] [join $from { }] vpwr vgnd $buffer"
            } else {
                lappend lines "* $input: buffers on PHI[dict get $phase input1] and PHI[dict get $phase input2]"
            }
            lappend lines \
                "X[node ${node}1 $tag] [join $from { }] phi[dict get $phase input1] $first [node ${node}1_n $tag] vpwr vgnd $buffer" \
                "X[node ${node}2 $tag] $first [node ${node}1_n $tag] phi[dict get $phase input2] $second [node ${node}2_n $tag] vpwr vgnd $buffer"
            lappend dut_nodes $second [node ${node}2_n $tag]
        }
        lappend dut_nodes phi[dict get $phase dut]
        set aggressor [node aggressor2 $tag]
        if {[lindex $load 0] eq "stage_before"} {
            set first [node aggressor1 $tag]
            set from {aggressor aggressor_n}
            if {$chain} {
                set from [list [node aggressor0 $tag] [node aggressor0_n $tag]]
                lappend lines "X[node aggressor0 $tag] aggressor aggressor_n phi[dict get $phase input0] [join $from { }] vpwr vgnd $buffer"
            }
            lappend lines "X$first [join $from { }] phi[dict get $phase input1] $first [node aggressor1_n $tag] vpwr vgnd $buffer" \
                "X$aggressor $first [node aggressor1_n $tag] phi[dict get $phase input2] $aggressor [node aggressor2_n $tag] vpwr vgnd $buffer" \
                "X[node aggressor3 $tag] $aggressor [node aggressor2_n $tag] phi[dict get $phase dut] [node aggressor3 $tag] [node aggressor3_n $tag] vpwr vgnd $buffer"
        }
        set loads {}
        foreach output [dict get $pins outputs] {
            set true [node [string tolower $output] $tag]
            set complement [node [string tolower $output]_n $tag]
            lappend dut_nodes $true $complement
            lappend saved v($true) v($complement)
            lappend loads "X[node load_[string tolower $output] $tag] $true $complement phi[dict get $phase load] [node load_[string tolower $output] $tag] [node load_[string tolower $output]_n $tag] vpwr vgnd $buffer"
            if {[llength $load]} { lappend loads {*}[load_lines $load $tag [list $true $complement] $aggressor] }
        }
        lappend lines "X[node dut $tag] $dut_nodes vpwr vgnd $cell" {*}$loads
    }
    lappend saved v(phi[dict get $phase dut])
    lappend lines "" ".control" "set num_threads=1" \
        "tran [ns $step]n [ns [expr {$last_wait_end + $quarter}]]n" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $name.wave.txt [join $saved { }]" ".endc" ".end"
    return [join $lines \n]\n
}

# The same arrangement of the cells' Verilog models: it prints each output at the middle of
# the gate's Hold in every cycle.
proc elr::correct::testbench_text {cell seq {given {}}} {
    variable phase
    set options [options $given]
    set buffer [buffer $cell]
    set pins [pins $cell]
    set inputs [dict get $pins inputs]
    set n [llength $inputs]
    set times [timing [dict get $options f_mhz]]
    dict with times {}
    set lines [list "// [bench_name $cell [dict get $options bench]]: the Verilog models in the arrangement of the deck," \
        "// generated by bench/gen_correct.tcl. PHIk is 1 from the middle of its Evaluate to the" \
        "// middle of its Recovery." \
        "`timescale 1ns/1ps" "module tb;"]
    set chain [expr {[dict get $options drive] eq "chain"}]
    set regs {}
    foreach input $inputs { lappend regs [string tolower $input] [string tolower $input]_n }
    lappend lines "    reg phi1 = 0, phi2 = 0, phi3 = 0, phi4 = 0;" "    reg [join $regs {, }];"
    set wires {}
    set ports {}
    set instances {}
    foreach input $inputs {
        set node [string tolower $input]
        set from $node
        if {$chain} {
            set from ${node}0
            lappend wires ${node}0 ${node}0_n
            lappend instances "    $buffer x${node}0 (.A($node), .A_N(${node}_n), .PHI(phi[dict get $phase input0]), .OUT(${node}0), .OUT_N(${node}0_n), .VPWR(), .VGND());"
        }
        lappend wires ${node}1 ${node}1_n ${node}2 ${node}2_n
        lappend instances "    $buffer x${node}1 (.A($from), .A_N(${from}_n), .PHI(phi[dict get $phase input1]), .OUT(${node}1), .OUT_N(${node}1_n), .VPWR(), .VGND());" \
            "    $buffer x${node}2 (.A(${node}1), .A_N(${node}1_n), .PHI(phi[dict get $phase input2]), .OUT(${node}2), .OUT_N(${node}2_n), .VPWR(), .VGND());"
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
        set start [expr {$chain && $k == 4 ? 0 : $k}]
        lappend lines "    initial begin #[ns [expr {($start + 0.5) * $quarter}]]; forever begin phi$k = 1; #[ns [expr {2 * $quarter}]]; phi$k = 0; #[ns [expr {2 * $quarter}]]; end end"
    }
    # Inputs switch as the deck's sources do; outputs are shown at mid-Hold.
    set offset [source_offset $options]
    set events {}
    foreach c $seq cycle [lsearch -all $seq *] {
        set assign {}
        foreach input $inputs i [lsearch -all $inputs *] {
            set node [string tolower $input]
            set b [bit $c $i $n]
            lappend assign "$node = $b; ${node}_n = [expr {1 - $b}];"
        }
        set t [expr {$cycle * $period + ($cycle ? $offset : 0)}]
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

# iverilog and vvp on dir/NAME.tb.v and the models; what the testbench printed
proc elr::correct::run_models {dir name models} {
    set models [lmap model $models {file normalize $model}]
    set here [pwd]
    cd $dir
    set status [catch {
        exec iverilog -g2012 -s tb -o $name.vvp $name.tb.v {*}$models 2>@1
        exec vvp -n $name.vvp
    } shown]
    cd $here
    if {$status} { error $shown }
    return $shown
}

# Runs the testbench dir/NAME.tb.v in iverilog and returns {models cycles}, where cycles
# holds each cycle's true output values. By default the models are the Verilog of the gate
# and of its family's buffer in cells/.
proc elr::correct::model_outputs {cell seq dir name {models ""}} {
    variable root
    if {$models eq ""} {
        set models [lsort -unique [lmap model [list $cell [buffer $cell]] {file join $root cells $model.v}]]
    }
    if {[catch {run_models $dir $name $models} shown]} { error "elr::correct: the models of $cell did not run: $shown" }
    set outputs [dict get [pins $cell] outputs]
    set cycles {}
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
        lappend cycles $values
    }
    return [list $models $cycles]
}

# Runs the testbench (written in dir) and returns the expected file's text; each copy of
# the chain expects the same outputs.
proc elr::correct::expected_text {cell seq dir {models ""} {given {}}} {
    set options [options $given]
    set name [bench_name $cell [dict get $options bench]]
    lassign [model_outputs $cell $seq $dir $name $models] models cycles
    set times [timing [dict get $options f_mhz]]
    dict with times {}
    set copies [expr {[llength [copies [dict get $options loads]]] / 2}]
    set lines [list "# Expected outputs of $name (architecture section 7.1): what the Verilog models" \
        "# [join [lmap m $models {file tail $m}] { and }] give in the deck's arrangement, run by iverilog;" \
        "# generated by bench/gen_correct.tcl, not written by hand." \
        "period_ns [ns $period]" "hold_start_ns [ns $hold_start]" "hold_ns [ns $quarter]" \
        "phi phi[dict get $::elr::correct::phase dut]" "outputs [judged_outputs $cell [dict get $options loads]]" \
        "# cycle, input combination (first input most significant), each output's value;" \
        "# cycle 0 settles and is not judged."]
    foreach c $seq values $cycles cycle [lsearch -all $seq *] {
        lappend lines "$cycle $c [join [lrepeat $copies {*}$values] { }]"
    }
    return [join $lines \n]\n
}

# The input order of a deck. flips: from combination 0, each ordered pair of combinations
# whose outputs differ once, by the truth table the models give over every ordered pair.
proc elr::correct::order {cell order dir} {
    set k [expr {1 << [llength [dict get [pins $cell] inputs]]}]
    if {$order eq "triples"} {
        set seq [elr::de_bruijn::triples $k]
        set missing [elr::de_bruijn::missing_runs $seq $k 3]
        if {[llength $missing]} { error "elr::correct: the input order of $cell misses triples $missing" }
        return $seq
    }
    set seq [elr::de_bruijn::pairs $k]
    set missing [elr::de_bruijn::missing $seq $k]
    if {[llength $missing]} { error "elr::correct: the input order of $cell misses pairs $missing" }
    if {$order eq "de_bruijn"} { return $seq }
    set name truth_[bench_name $cell]
    file mkdir $dir
    write_text [file join $dir $name.tb.v] [testbench_text $cell $seq]
    set truth [lrepeat $k ""]
    foreach c $seq values [lindex [model_outputs $cell $seq $dir $name] 1] {
        lset truth $c $values
    }
    set flips [elr::de_bruijn::flips $truth]
    if {$order eq "flips"} { return $flips }
    # Both orders start and end at combination 0.
    return [concat $seq [lrange $flips 1 end]]
}

# Writes the three files of one gate's bench into dir.
proc elr::correct::write {dir cell {corner ""} {given {}}} {
    set options [options $given]
    set name [bench_name $cell [dict get $options bench]]
    file mkdir $dir
    set seq [order $cell [dict get $options order] $dir]
    write_text [file join $dir $name.spice] [deck_text $cell $seq $corner $options]
    write_text [file join $dir $name.tb.v] [testbench_text $cell $seq $options]
    write_text [file join $dir $name.expected.txt] [expected_text $cell $seq $dir "" $options]
}

# The load deck of architecture section 6: every class on every rail it applies to, each a
# parameter, over the flips, driven as in a design through a third buffer.
proc elr::correct::load_deck_options {} {
    set loads {}
    foreach class_rail [class_rails] {
        lappend loads [list {*}$class_rail [load_tag [list {*}$class_rail 0]]]
    }
    return [dict create bench load drive chain loads $loads order flips]
}

# The chain deck: a third input buffer on PHI4 and every ordered triple, with no load. The
# mismatch deck: the same chain over the de Bruijn order and then the flips, under half as
# long, for the many mismatch samples.
proc elr::correct::chain_deck_options {{bench chain}} {
    return [dict create bench $bench drive chain order [dict get {chain triples mismatch de_bruijn_flips} $bench]]
}

# Without --corner, signoff supplies the extracted cells and each corner's models. By hand:
#   cd OUTDIR && ngspice -b NAME.spice
#   tclsh bench/judge_correct.tcl OUTDIR/NAME.expected.txt OUTDIR/NAME.wave.txt VDD
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh bench/gen_correct.tcl OUTDIR CELL ?--corner NAME? ?--f-mhz F? ?--bench load|chain|mismatch? ?--load CLASS:RAIL:FF ...?"
    set options [lassign $argv dir cell]
    if {$cell eq "" || [llength $options] % 2} { puts stderr $usage; exit 2 }
    set corner ""
    set given {}
    foreach {option value} $options {
        switch -- $option {
            --corner { set corner $value }
            --f-mhz  { dict set given f_mhz $value }
            --bench  { dict set given bench $value }
            --load   { dict lappend given loads [split $value :] }
            default  { puts stderr $usage; exit 2 }
        }
    }
    # The load deck: every class, unless --load names some.
    if {[dict exists $given bench] && [dict get $given bench] eq "load"} {
        set given [dict merge [elr::correct::load_deck_options] $given]
    }
    if {[dict exists $given bench] && [dict get $given bench] in {chain mismatch}} {
        set given [dict merge [elr::correct::chain_deck_options [dict get $given bench]] $given]
    }
    if {[catch {elr::correct::write $dir $cell $corner $given} message]} {
        puts stderr $message
        exit 1
    }
}
