# The Verilog models in cells/: each gate's truth table through a PHI pulse,
# its ports against its schematic, and the check itself against broken copies.
# Run: tclsh tests/test_models.tcl
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells [file join $root cells]
set run [run_folder models]

# Each gate's true-rail inputs (every one has its _N rail) and its F.
set gates {
    elr_pfal_buf_1  {inputs {A}   function {$A}}
    elr_pfal_and2_1 {inputs {A B} function {$A & $B}}
    elr_pfal_xor2_1 {inputs {A B} function {$A ^ $B}}
}

# Runs a tool in dir with its output in dir/log; returns the exit status.
proc tool {dir log args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        error "[lindex $args 0] is not on PATH"
    }
    set here [pwd]
    cd $dir
    set status 0
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    cd $here
    return $status
}

# Complaint for a model that iverilog refuses, naming its first error lines.
proc rejected {model log} {
    set lines [lrange [split [string trim [read_text $log]] \n] 0 2]
    return "iverilog rejected [file tail $model]: [join $lines {; }]"
}

# A testbench that walks every input combination (inputs as in gates): each
# is set with PHI low, taken on PHI's rise, overturned while PHI is high
# (a latch must hold), then PHI falls. Prints STEP WHEN COMBINATION OUT OUT_N.
proc bench_text {cell inputs} {
    set rails {}
    foreach input $inputs {lappend rails $input ${input}_N}
    set links {}
    foreach port [list {*}$rails PHI OUT OUT_N VPWR VGND] {
        lappend links ".$port\($port\)"
    }
    set true [join $inputs ", "]
    set complements {}
    foreach input $inputs {lappend complements "${input}_N = ~$input;"}
    set complements [join $complements " "]
    set combinations [expr {1 << [llength $inputs]}]
    return [string map [list @CELL@ $cell @RAILS@ [join $rails ", "] @LINKS@ [join $links ", "] \
        @TRUE@ $true @COMPLEMENTS@ $complements @COMBINATIONS@ $combinations] {`timescale 1ns/1ps
module bench;
    reg @RAILS@, PHI;
    wire OUT, OUT_N;
    supply1 VPWR;
    supply0 VGND;
    integer k;
    @CELL@ dut (@LINKS@);
    initial begin
        PHI = 0; k = 0; {@TRUE@} = 0; @COMPLEMENTS@
        #1 $display("STEP start %0d %b %b", k, OUT, OUT_N);
        for (k = 0; k < @COMBINATIONS@; k = k + 1) begin
            {@TRUE@} = k; @COMPLEMENTS@
            #1 $display("STEP low %0d %b %b", k, OUT, OUT_N);
            PHI = 1;
            #1 $display("STEP high %0d %b %b", k, OUT, OUT_N);
            {@TRUE@} = ~k; @COMPLEMENTS@
            #1 $display("STEP held %0d %b %b", k, OUT, OUT_N);
            PHI = 0;
            #1 $display("STEP fall %0d %b %b", k, OUT, OUT_N);
        end
        $display("DONE");
        $finish;
    end
endmodule
}]
}

# Every way the model at path differs from gate cell's truth table; empty if none.
proc model_faults {cell model dir} {
    set inputs [dict get $::gates $cell inputs]
    set function [dict get $::gates $cell function]
    file mkdir $dir
    write_text [file join $dir bench.v] [bench_text $cell $inputs]
    if {[tool $dir iverilog.log iverilog -g2012 -o bench.vvp bench.v $model] != 0} {
        return [list [rejected $model [file join $dir iverilog.log]]]
    }
    if {[tool $dir vvp.log vvp -n bench.vvp] != 0} {
        return [list "vvp failed on [file tail $model]; see [file join $dir vvp.log]"]
    }
    set log [read_text [file join $dir vvp.log]]
    set steps [regexp -all -line -inline {^STEP (\w+) (\d+) ([01xz]) ([01xz])$} $log]
    set want [expr {1 + 4 * (1 << [llength $inputs])}]
    set faults {}
    if {[llength $steps] / 5 != $want || ![regexp -line {^DONE$} $log]} {
        lappend faults "the bench printed [expr {[llength $steps] / 5}] of $want steps; see [file join $dir vvp.log]"
    }
    foreach {- when k out out_n} $steps {
        set names {}
        foreach input $inputs at [lreverse [lsearch -all $inputs *]] {
            set $input [expr {($k >> $at) & 1}]
            lappend names "$input=[set $input]"
        }
        set f [expr $function]
        switch -- $when {
            high    {set what "PHI high"; set expected [list $f [expr {!$f}]]}
            held    {set what "PHI high, inputs overturned"; set expected [list $f [expr {!$f}]]}
            start   {set what "PHI low, before its first rise"; set expected {0 0}}
            low     {set what "PHI low"; set expected {0 0}}
            fall    {set what "PHI fallen"; set expected {0 0}}
            default {error "the bench printed an unknown step $when"}
        }
        if {[list $out $out_n] ne $expected} {
            lappend faults "[join $names { }] ($what): OUT=$out OUT_N=$out_n, want OUT=[lindex $expected 0] OUT_N=[lindex $expected 1]"
        }
    }
    return $faults
}

# The model's ports in order, each as {name direction}, as iverilog reads them.
proc model_ports {cell model dir} {
    file mkdir $dir
    if {[tool $dir iverilog.log iverilog -g2012 -s $cell -o ports.vvp $model] != 0} {
        error [rejected $model [file join $dir iverilog.log]]
    }
    set ports {}
    foreach {- direction name} [regexp -all -inline {\.port_info \d+ /(\w+) \d+ "([^"]*)"} \
            [read_text [file join $dir ports.vvp]]] {
        lappend ports [list $name [string tolower $direction]]
    }
    return $ports
}

# The ports of the schematic's .subckt line, each with the direction it implies.
proc schematic_ports {cell} {
    set text [read_text [file join $::cells $cell.spice]]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text - ports]} {
        error "cells/$cell.spice has no .subckt $cell"
    }
    set directed {}
    foreach port $ports {
        switch -- $port {
            OUT - OUT_N {lappend directed [list $port output]}
            VPWR - VGND {lappend directed [list $port inout]}
            default     {lappend directed [list $port input]}
        }
    }
    return $directed
}

# A copy of a model, changed by a string map, in the run folder; fails if the map changed nothing.
proc broken_copy {cell folder changes} {
    set text [read_text [file join $::cells $cell.v]]
    set broken [string map $changes $text]
    if {$broken eq $text} {
        error "the changes $changes do not apply to cells/$cell.v"
    }
    file mkdir $folder
    set path [file join $folder $cell.v]
    write_text $path $broken
    return $path
}

foreach cell [dict keys $gates] {
    test truth-$cell "$cell: OUT and OUT_N follow F on PHI's rise, hold, and are 0 while PHI is 0" -body {
        model_faults $cell [file join $cells $cell.v] [file join $run truth $cell]
    } -result {}
}

foreach cell [list {*}[dict keys $gates] elr_tap_2] {
    test ports-$cell "$cell: the model's ports are the schematic's, in order, with their directions" -body {
        set ports [model_ports $cell [file join $cells $cell.v] [file join $run ports $cell]]
        expr {$ports eq [schematic_ports $cell] ? "same" : "model $ports, schematic [schematic_ports $cell]"}
    } -result same
}

test garbled-model "a model with a syntax error fails, naming iverilog's complaint" -body {
    set folder [file join $run garbled]
    set model [broken_copy elr_pfal_and2_1 $folder {"reg q;" "reg q"}]
    model_faults elr_pfal_and2_1 $model [file join $folder check]
} -match glob -result {{iverilog rejected elr_pfal_and2_1.v: *error*}}

test swapped-outputs "a model with OUT and OUT_N swapped fails" -body {
    set folder [file join $run swapped]
    set model [broken_copy elr_pfal_and2_1 $folder {"assign OUT   =" "assign OUT_N =" "assign OUT_N =" "assign OUT   ="}]
    join [model_faults elr_pfal_and2_1 $model [file join $folder check]] \n
} -match glob -result {A=0 B=0 (PHI high): OUT=1 OUT_N=0, want OUT=0 OUT_N=1*}

test transparent-model "a model that follows its inputs while PHI is high, not a latch, fails" -body {
    set folder [file join $run transparent]
    set model [broken_copy elr_pfal_and2_1 $folder {"@(posedge PHI)" "@*"}]
    join [model_faults elr_pfal_and2_1 $model [file join $folder check]] \n
} -match glob -result {*A=0 B=0 (PHI high, inputs overturned): OUT=1 OUT_N=0, want OUT=0 OUT_N=1*}

test outputs-after-fall "a model whose OUT stays up after PHI falls fails" -body {
    set folder [file join $run stays_up]
    set model [broken_copy elr_pfal_and2_1 $folder {"=  q & PHI;" "=  q;"}]
    join [model_faults elr_pfal_and2_1 $model [file join $folder check]] \n
} -match glob -result {*A=1 B=1 (PHI fallen): OUT=1 OUT_N=0, want OUT=0 OUT_N=0*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
