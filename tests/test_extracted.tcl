# The netlists that `signoff extract` wrote in build/extracted/: each cell's
# transistor count and every device's kind and size (bench/netlist.tcl), its
# port order against the schematic, and a tt .op in ngspice with no error.
# This test does not build them: `make all` does.
# Run: tclsh tests/test_extracted.tcl   (needs PDK_ROOT and ngspice on PATH)
# Each deck runs by hand: cd build/tests/extracted/CELL && ngspice -b deck.spice
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set extracted [file join $root build extracted]
set run [run_folder extracted]

source [file join $root tech elramp.tcl]
source [file join $root bench netlist.tcl]
source [file join $root bench corners.tcl]

set transistors {
    elr_pfal_buf_1  6
    elr_pfal_and2_1 8
    elr_pfal_xor2_1 12
    elr_tap_2       0
}

proc extracted_of {cell} {
    return [file join $::extracted $cell.spice]
}

proc require_extracted {path} {
    if {![file isfile $path]} {
        error "$path is missing: run make all (this test does not build it)"
    }
}

proc schematic_of {cell} {
    return [file join $::root cells $cell.spice]
}

set corner [elr::corners::corner tt]

# The deck: the extracted cell with its ports, in the schematic's order, on
# sources. PHI sits at 0 V as in Wait: with PHI held at vdd the latch is
# bistable and .op may settle in a contended state. The levels are the
# transient benches' business; this run shows that every device finds a model.
proc deck_text {cell ports} {
    set vdd [dict get $::corner vdd]
    set process [dict get $::corner process]
    set lines [list "* $cell as extracted, at tt: operating point" \
        "* PHI at 0 V (Wait), each true input rail at vdd and its _N rail at 0 V" \
        ".lib \"[elr::ngspice::library $process]\" $process" \
        ".include \"[extracted_of $cell]\"" \
        ".temp [dict get $::corner temp]" \
        ""]
    foreach port $ports {
        set node [string tolower $port]
        switch -glob -- $port {
            OUT - OUT_N { continue }
            PHI - VGND  { set level 0 }
            VPWR        { set level $vdd }
            *_N         { set level 0 }
            default     { set level $vdd }
        }
        lappend lines "V$node $node 0 $level"
    }
    lappend lines "Xdut [string tolower $ports] $cell" "" ".op" \
        ".control" "set num_threads=1" ".endc" ".end"
    return [join $lines \n]\n
}

# Each error ngspice reported, a non-zero exit, and each port with no
# operating point (a deck that did not run).
proc op_faults {result ports} {
    lassign $result status log
    set faults [elr::ngspice::faults $result]
    foreach port $ports {
        if {![regexp -line "^\\s*[string tolower $port]\\s+\[-+0-9.e\]+\\s*\$" $log]} {
            lappend faults "no operating point of node [string tolower $port]"
        }
    }
    return $faults
}

# The schematic's port order is the one every view must have.
set ports {}
foreach cell [dict keys $transistors] {
    dict set ports $cell [dict get [elr::netlist::read_subckt [schematic_of $cell] $cell] ports]
    if {[file isfile [extracted_of $cell]]} {
        queue_deck $cell [file join $run $cell] [list deck_text $cell [dict get $ports $cell]]
    }
}

foreach cell [dict keys $transistors] {
    set count [dict get $transistors $cell]
    set path [extracted_of $cell]
    set failed_before $::tcltest::numTests(Failed)

    test present-$cell "$cell: build/extracted/$cell.spice exists (make all writes it)" -body {
        require_extracted $path
    } -result {}

    test devices-$cell "$cell: $count transistors, each the template's nfet or pfet at its W and L" -body {
        elr::netlist::check $path $cell [list transistors $count]
    } -result {}

    test ports-$cell "$cell: the extracted port order is the schematic's" -body {
        dict get [elr::netlist::read_subckt $path $cell] ports
    } -result [dict get $ports $cell]

    test op-$cell "$cell: ngspice loads the extracted netlist at tt and runs .op with no error" -body {
        require_extracted $path
        op_faults [elr::ngspice::result $cell] [dict get $ports $cell]
    } -result {}

    if {$::tcltest::numTests(Failed) == $failed_before} {
        set found [llength [dict get [elr::netlist::read_subckt $path $cell] transistors]]
        puts "extracted $cell: $found transistors, ngspice tt .op ok"
    } else {
        puts "extracted $cell: FAILED, see the tests above"
    }
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
