# The schematics in cells/: each holds one .subckt with the library's port
# order, the transistors its circuit needs at the template's sizes, and
# simulates in ngspice on the kit's tt models with no error; each gate shows
# its truth table when PHI ramps up. Broken copies in the run folder must fail.
# Run: tclsh tests/test_schematics.tcl   (needs PDK_ROOT and ngspice on PATH)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells [file join $root cells]
set run [run_folder schematics]

source [file join $root tech elramp.tcl]
source [file join $root bench corners.tcl]

set schematics {
    elr_pfal_buf_1  {ports {A A_N PHI OUT OUT_N VPWR VGND}         transistors 6  inputs {A}   function {$A}}
    elr_pfal_and2_1 {ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}   transistors 8  inputs {A B} function {$A & $B}}
    elr_pfal_xor2_1 {ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}   transistors 12 inputs {A B} function {$A ^ $B}}
    elr_tap_2       {ports {VPWR VGND}                             transistors 0  inputs {}    function {}}
}

set corner [elr::corners::corner tt]
set vdd [dict get $corner vdd]

# A SPICE number with its scale suffix (360000u) as a plain number.
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text - value suffix]} {
        error "not a SPICE number: $text"
    }
    set scale [dict create "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# {name ports devices} of the one .subckt in a SPICE file; each device as
# {instance model {parameter value ...}}.
proc subckt_of {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {\**} $first]} continue
        if {$first eq ".subckt"} {
            lappend found [dict create name [lindex $words 1] ports [lrange $words 2 end] devices {}]
        } elseif {[llength $found] && [string match {[xm]*} $first]} {
            set model [lindex [lsearch -all -inline -not $words *=*] end]
            set parameters {}
            foreach word [lsearch -all -inline $words *=*] {
                lassign [split $word =] key value
                dict set parameters [string tolower $key] $value
            }
            set subckt [lindex $found end]
            dict lappend subckt devices [list [lindex $words 0] $model $parameters]
            lset found end $subckt
        }
    }
    if {[llength $found] != 1} {
        error "[file tail $path] holds [llength $found] subcircuits, not one"
    }
    return [lindex $found 0]
}

# Each device whose kind or size is not the template's.
proc size_faults {devices} {
    set widths [dict create \
        sky130_fd_pr__special_nfet_01v8 [elr::tech nfet_width] \
        sky130_fd_pr__pfet_01v8 [elr::tech pfet_width]]
    set faults {}
    foreach device $devices {
        lassign $device instance model parameters
        if {![dict exists $widths $model]} {
            lappend faults "$instance is a $model"
            continue
        }
        foreach {key want} [list w [dict get $widths $model] l [elr::tech gate_length]] {
            set have [expr {[dict exists $parameters $key] ? [spice_number [dict get $parameters $key]] : "none"}]
            if {$have eq "none" || abs($have - $want) > 1e-9} {
                lappend faults "$instance $key=$have, the template has $want"
            }
        }
    }
    return $faults
}

proc combination_text {inputs k} {
    set names {}
    foreach input $inputs at [lreverse [lsearch -all $inputs *]] {
        lappend names "$input=[expr {($k >> $at) & 1}]"
    }
    return [join $names " "]
}

# The deck for one schematic: .op with PHI and the inputs at 0 V proves that
# every device finds a model; for a gate, .tran gives one copy per input
# combination, ramps PHI up as in Evaluate, and reads each copy's rails.
proc deck_text {cell schematic} {
    set inputs [dict get $::schematics $cell inputs]
    set title [expr {[llength $inputs] ? "every input combination through one PHI ramp" : "operating point"}]
    set process [dict get $::corner process]
    set lines [list "* $cell at tt: $title" \
        ".lib \"[elr::ngspice::library $process]\" $process" \
        ".include \"$schematic\"" \
        ".temp [dict get $::corner temp]" \
        "" \
        "VVPWR vpwr 0 $::vdd" \
        "VVGND vgnd 0 0"]
    if {[llength $inputs]} {
        lappend lines "VPHI phi 0 PWL(0 0 1n $::vdd)"
    }
    set copies [expr {1 << [llength $inputs]}]
    for {set k 0} {$k < $copies} {incr k} {
        set nodes {}
        # Positional, in the library's order, as a netlist of these cells connects them.
        foreach port [dict get $::schematics $cell ports] {
            switch -- $port {
                PHI - VPWR - VGND {lappend nodes [string tolower $port]}
                default           {lappend nodes [string tolower $port]$k}
            }
        }
        if {[llength $inputs]} {
            lappend lines "" "* copy $k: [combination_text $inputs $k]"
        }
        foreach input $inputs at [lreverse [lsearch -all $inputs *]] {
            set level [expr {($k >> $at) & 1}]
            set true [string tolower $input]
            lappend lines "V$true$k $true$k 0 [expr {$level * $::vdd}]" \
                "V${true}_n$k ${true}_n$k 0 [expr {(1 - $level) * $::vdd}]"
        }
        lappend lines "Xdut$k $nodes $cell"
        if {[llength $inputs]} {
            lappend lines ".meas tran hold_out$k find v(out$k) at=1.9n" \
                ".meas tran hold_out_n$k find v(out_n$k) at=1.9n"
        }
    }
    lappend lines "" ".op"
    if {[llength $inputs]} {
        lappend lines ".tran 10p 2n"
    }
    lappend lines ".control" "set num_threads=1" ".endc" ".end"
    return [join $lines \n]\n
}

# Each copy whose rails do not show F after the ramp. A rail within 10 % of
# vdd or of 0 V is a logic level, as signoff's logic check has it.
proc truth_faults {cell log} {
    set inputs [dict get $::schematics $cell inputs]
    set function [dict get $::schematics $cell function]
    set faults {}
    for {set k 0} {$k < 1 << [llength $inputs]} {incr k} {
        foreach input $inputs at [lreverse [lsearch -all $inputs *]] {
            set $input [expr {($k >> $at) & 1}]
        }
        set f [expr $function]
        foreach rail {out out_n} high [list $f [expr {!$f}]] {
            if {![regexp -line "^hold_$rail$k\\s*=\\s*(\\S+)" $log - volts]} {
                lappend faults "[combination_text $inputs $k]: no level of [string toupper $rail]"
                continue
            }
            if {$high ? $volts < 0.9 * $::vdd : $volts > 0.1 * $::vdd} {
                lappend faults "[combination_text $inputs $k]: [string toupper $rail] at [format %.3f $volts] V, want [expr {$high ? "high" : "low"}]"
            }
        }
    }
    return $faults
}

# Every run is queued here and waited for in its test.
foreach cell [dict keys $schematics] {
    queue_deck $cell [file join $run $cell] [list deck_text $cell [file join $cells $cell.spice]]
}

# The kit models special_nfet_01v8 from W 0.36 um up only; this copy sits below.
set missized_schematic [file join $run missized elr_pfal_buf_1.spice]
file mkdir [file dirname $missized_schematic]
set missized_count [regsub -all {(special_nfet_01v8\s+w=)\S+} \
    [read_text [file join $cells elr_pfal_buf_1.spice]] {\1300000u} missized_text]
write_text $missized_schematic $missized_text
queue_deck missized [file join $run missized] [list deck_text elr_pfal_buf_1 $missized_schematic]

# A and B_N swapped on the .subckt line: a wiring fault that only the truth check can see.
set swapped_schematic [file join $run swapped elr_pfal_and2_1.spice]
file mkdir [file dirname $swapped_schematic]
set swapped_count [regsub {(\.subckt elr_pfal_and2_1) A A_N B B_N } \
    [read_text [file join $cells elr_pfal_and2_1.spice]] {\1 B_N A_N B A } swapped_text]
write_text $swapped_schematic $swapped_text
queue_deck swapped [file join $run swapped] [list deck_text elr_pfal_and2_1 $swapped_schematic]

foreach cell [dict keys $schematics] {
    set schematic [file join $cells $cell.spice]

    test ports-$cell "$cell: one .subckt of that name, its ports in the library's order" -body {
        set subckt [subckt_of $schematic]
        list [dict get $subckt name] [dict get $subckt ports]
    } -result [list $cell [dict get $schematics $cell ports]]

    test transistors-$cell "$cell: [dict get $schematics $cell transistors] transistors, all of the kit" -body {
        set devices [dict get [subckt_of $schematic] devices]
        list [llength $devices] [llength [lsearch -all -inline -index 1 $devices sky130_fd_pr__*]]
    } -result [lrepeat 2 [dict get $schematics $cell transistors]]

    test sizes-$cell "$cell: every device is the template's nfet or pfet at its W and L" -body {
        size_faults [dict get [subckt_of $schematic] devices]
    } -result {}

    test simulates-$cell "$cell: ngspice exits 0 on the kit's tt models and reports no error" -body {
        elr::ngspice::faults [elr::ngspice::result $cell]
    } -result {}
}

foreach cell [dict keys $schematics] {
    if {[llength [dict get $schematics $cell inputs]] == 0} continue
    test truth-$cell "$cell: after PHI ramps up, OUT and OUT_N show F and its complement" -body {
        truth_faults $cell [lindex [elr::ngspice::result $cell] 1]
    } -result {}
}

test missized-nfet "a copy with its nfets at W 0.3 um fails: no model bin" -body {
    list $missized_count [size_faults [dict get [subckt_of $missized_schematic] devices]] \
        [join [elr::ngspice::faults [elr::ngspice::result missized]] \n]
} -match glob -result {4 {{XN1 w=0.3, the template has 0.36} *} {ngspice exited with *could not find a valid modelname*}}

test swapped-inputs "a copy of and2 with A and B_N swapped on its .subckt line fails the truth check" -body {
    list $swapped_count [elr::ngspice::faults [elr::ngspice::result swapped]] \
        [join [truth_faults elr_pfal_and2_1 [lindex [elr::ngspice::result swapped] 1]] \n]
} -match glob -result {1 {} {*A=1 B=1: OUT at 0.* V, want high*}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
