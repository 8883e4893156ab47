# The schematics in cells/: each holds one .subckt with the library's port order
# (architecture section 2) and the transistors its circuit needs, every one the template's
# device at its R5 size (bench/netlist.tcl), and loads in ngspice on the kit's tt models
# with no error. What the transistors compute is signoff's logic check; layout against
# schematic is its lvs. Broken copies in the run folder must fail.
# Run: tclsh tests/test_schematics.tcl   (needs PDK_ROOT and ngspice on PATH)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells [file join $root cells]
set run [run_folder schematics]

source [file join $root bench netlist.tcl]
source [file join $root bench corners.tcl]

# Ports and transistor counts of architecture section 2.
set schematics {
    elr_pfal_buf_1  {ports {A A_N PHI OUT OUT_N VPWR VGND}         transistors 6}
    elr_pfal_and2_1 {ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}   transistors 8}
    elr_pfal_xor2_1 {ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}   transistors 12}
    elr_tap_2       {ports {VPWR VGND}                             transistors 0}
}

set corner [elr::corners::corner tt]

# Every run is queued here and waited for in its test.
foreach cell [dict keys $schematics] {
    queue_deck $cell [file join $run $cell] [list op_deck $cell [file join $cells $cell.spice] [dict get $schematics $cell ports] $corner schematic]
}

# The kit models special_nfet_01v8 from W 0.36 um up only; this copy sits below.
set missized_schematic [file join $run missized elr_pfal_buf_1.spice]
file mkdir [file dirname $missized_schematic]
set missized_count [regsub -all {(special_nfet_01v8\s+w=)\S+} \
    [read_text [file join $cells elr_pfal_buf_1.spice]] {\1300000u} missized_text]
write_text $missized_schematic $missized_text
queue_deck missized [file join $run missized] [list op_deck elr_pfal_buf_1 $missized_schematic [dict get $schematics elr_pfal_buf_1 ports] $corner {schematic, nfets at W 0.3 um}]

foreach cell [dict keys $schematics] {
    set schematic [file join $cells $cell.spice]

    test ports-$cell "$cell: a .subckt of that name, its ports in the library's order" -body {
        dict get [elr::netlist::read_subckt $schematic $cell] ports
    } -result [dict get $schematics $cell ports]

    test devices-$cell "$cell: [dict get $schematics $cell transistors] transistors, each the template's nfet or pfet at its R5 W and L" -body {
        elr::netlist::check $schematic $cell [dict remove [dict get $schematics $cell] ports]
    } -result {}

    test simulates-$cell "$cell: ngspice runs .op on the kit's tt models with no error" -body {
        op_faults [elr::ngspice::result $cell] [dict get $schematics $cell ports]
    } -result {}
}

test missized-nfet "a copy with its nfets at W 0.3 um fails: below R5 and no model bin" -body {
    list $missized_count \
        [lindex [elr::netlist::check $missized_schematic elr_pfal_buf_1 {transistors 6}] 0] \
        [join [elr::ngspice::faults [elr::ngspice::result missized]] \n]
} -match glob -result {4 {XN1 (sky130_fd_pr__special_nfet_01v8) W=0.3 um, the template has 0.36} {ngspice exited with *could not find a valid modelname*}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
