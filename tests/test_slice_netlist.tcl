# Tests of the slice schematic against its netlist
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder slice_netlist]
source [file join $root bench slice_netlist.tcl]
set cases [file join $root tests cases slice_netlist]
set verilog [file join $root block mul2x2.v]
set model [file join $root cells elr_mul2x2.v]

proc compared {schematic} {
    elr::slice_netlist::compare $schematic elr_mul2x2 $::verilog $::model
}

test mul2x2-agrees "cells/elr_mul2x2.spice holds block/mul2x2.v's eight gates (as LVT twins), nets and the model's ports" -body {
    compared [file join $root cells elr_mul2x2.spice]
} -result {}

test other-gate "an LVT buffer in place of an and2 is another gate, not its twin" -body {
    compared [file join $cases m3_buffer.spice]
} -result {{Xm3_and is 'pp11 pp11_n pp00 pp00_n PHI2 m3 m3_n VPWR VGND elr_pfal_lvt_buf_1', the netlist's is 'pp11 pp11_n pp00 pp00_n PHI2 m3 m3_n VPWR VGND elr_pfal_and2_1'}}

test same-gate "a gate's LVT twin serves, another family or function does not" -body {
    list [elr::slice_netlist::same_gate elr_pfal_and2_1 elr_pfal_and2_1] \
        [elr::slice_netlist::same_gate elr_pfal_and2_1 elr_pfal_lvt_and2_1] \
        [elr::slice_netlist::same_gate elr_pfal_lvt_and2_1 elr_pfal_and2_1] \
        [elr::slice_netlist::same_gate elr_pfal_and2_1 elr_pfal_lvt_xor2_1] \
        [elr::slice_netlist::same_gate elr_tap_2 elr_pfal_lvt_tap_2]
} -result {1 1 0 0 0}

test m2-unswapped "m2 with pp00's rails in the plain order differs from the netlist" -body {
    compared [file join $cases m2_unswapped.spice]
} -result {{Xm2_and is 'pp11 pp11_n pp00 pp00_n PHI2 m2 m2_n VPWR VGND elr_pfal_and2_1', the netlist's is 'pp11 pp11_n pp00_n pp00 PHI2 m2 m2_n VPWR VGND elr_pfal_and2_1'}}

test missing-gate "a gate left out is named" -body {
    compared [file join $cases no_m0.spice]
} -result {{Xm0_buf is missing (elr_pfal_buf_1 pp00 pp00_n PHI2 m0 m0_n VPWR VGND)}}

test extra-gate "a gate the netlist lacks is named" -body {
    compared [file join $cases extra.spice]
} -result [list "Xm0_extra is not in $verilog"]

test ports-moved "subcircuit ports in another order than the model's differ" -body {
    llength [compared [file join $cases ports_moved.spice]]
} -result 1

test garbled "a line that is not an instance is an error" -body {
    compared [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*a line of elr_mul2x2 that is not an instance*R1 m0 m0_n 1k*}

test no-schematic "a missing schematic is an error" -body {
    compared [file join $cases none.spice]
} -returnCodes error -match glob -result {no schematic *}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
