# Ports of the Verilog models against their schematics
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells [file join $root cells]
set run [run_folder models]

# Message for a model iverilog refuses, with its first error lines
proc rejected {model log} {
    set lines [lrange [split [string trim [read_text $log]] \n] 0 2]
    return "iverilog rejected [file tail $model]: [join $lines {; }]"
}

# Model ports as iverilog reads them, {name direction} each
proc model_ports {cell model dir} {
    file mkdir $dir
    if {[lindex [run_logged $dir iverilog.log iverilog -g2012 -s $cell -o ports.vvp $model] 0] != 0} {
        error [rejected $model [file join $dir iverilog.log]]
    }
    set ports {}
    foreach {- direction name} [regexp -all -inline {\.port_info \d+ /(\w+) \d+ "([^"]*)"} \
            [read_text [file join $dir ports.vvp]]] {
        lappend ports [list $name [string tolower $direction]]
    }
    return $ports
}

# Schematic ports, each with the direction it implies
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

# "same", or both port lists
proc port_check {cell model dir} {
    set ports [model_ports $cell $model $dir]
    expr {$ports eq [schematic_ports $cell] ? "same" : "model $ports, schematic [schematic_ports $cell]"}
}

# Copy of a model, changed by a string map that must change something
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

foreach cell {elr_pfal_buf_1 elr_pfal_and2_1 elr_pfal_xor2_1 elr_pfal_lvt_buf_1 elr_pfal_lvt_and2_1 elr_pfal_lvt_xor2_1 elr_tap_2 elr_fill_1 elr_fill_2} {
    test ports-$cell "$cell: the model's ports are the schematic's, in order, with their directions" -body {
        port_check $cell [file join $cells $cell.v] [file join $run ports $cell]
    } -result same
}

# Broken copies, each turning "same" into a named difference
test ports-swapped "a model with A and A_N swapped in its port list fails the port check" -body {
    set folder [file join $run swapped]
    set model [broken_copy elr_pfal_and2_1 $folder {"(A, A_N, B," "(A_N, A, B,"}]
    port_check elr_pfal_and2_1 $model [file join $folder check]
} -match glob -result {model {A_N input} {A input} *, schematic {A input} {A_N input} *}

test ports-direction "a model whose OUT_N is an input fails the port check" -body {
    set folder [file join $run direction]
    set model [broken_copy elr_pfal_and2_1 $folder {"output wire OUT, OUT_N;" "output wire OUT; input wire OUT_N;"}]
    port_check elr_pfal_and2_1 $model [file join $folder check]
} -match glob -result {model * {OUT_N input} *, schematic * {OUT_N output} *}

test ports-missing "a model with no VGND port fails the port check" -body {
    set folder [file join $run missing]
    set model [broken_copy elr_pfal_and2_1 $folder {", VPWR, VGND);" ", VPWR);" "inout  wire VPWR, VGND;" "inout  wire VPWR; wire VGND;"}]
    port_check elr_pfal_and2_1 $model [file join $folder check]
} -match glob -result {model * {VPWR inout}, schematic * {VPWR inout} {VGND inout}}

test ports-garbled "a model with a syntax error fails, naming iverilog's complaint" -body {
    set folder [file join $run garbled]
    set model [broken_copy elr_pfal_and2_1 $folder {"reg q;" "reg q"}]
    port_check elr_pfal_and2_1 $model [file join $folder check]
} -returnCodes error -match glob -result {iverilog rejected elr_pfal_and2_1.v: *error*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
