# Extracted netlists load in ngspice (needs PDK_ROOT and ngspice)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set extracted [file join $root build extracted]
set run [run_folder extracted]

source [file join $root bench netlist.tcl]
source [file join $root bench corners.tcl]

set cells {elr_pfal_buf_1 elr_pfal_and2_1 elr_pfal_xor2_1 elr_pfal_lvt_buf_1 elr_pfal_lvt_and2_1 elr_pfal_lvt_xor2_1 elr_tap_2 elr_fill_1 elr_fill_2}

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

# Ports in the schematic's order, as signoff extract writes them
set ports {}
foreach cell $cells {
    dict set ports $cell [dict get [elr::netlist::read_subckt [schematic_of $cell] $cell] ports]
    if {[file isfile [extracted_of $cell]]} {
        queue_deck $cell [file join $run $cell] [list op_deck $cell [extracted_of $cell] [dict get $ports $cell] $corner {as extracted}]
    }
}

foreach cell $cells {
    set path [extracted_of $cell]

    test present-$cell "$cell: build/extracted/$cell.spice exists (make all writes it)" -body {
        require_extracted $path
    } -result {}

    test op-$cell "$cell: ngspice loads the extracted netlist at tt and runs .op with no error" -body {
        require_extracted $path
        op_faults [elr::ngspice::result $cell] [dict get $ports $cell]
    } -result {}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
