# Schematics in cells/ (needs PDK_ROOT and ngspice)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells [file join $root cells]
set run [run_folder schematics]

source [file join $root bench netlist.tcl]
source [file join $root bench corners.tcl]

# Ports and transistor counts
set schematics {
    elr_pfal_buf_1  {ports {A A_N PHI OUT OUT_N VPWR VGND}         transistors 6}
    elr_pfal_and2_1 {ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}   transistors 8}
    elr_pfal_xor2_1 {ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}   transistors 12
                     widened {xor2_nfet_width {XN1 XN2 XF_A XF_B_N XF_B XF_A_N XFB_A XFB_B XFB_B_N XFB_A_N}}}
    elr_pfal_lvt_buf_1  {ports {A A_N PHI OUT OUT_N VPWR VGND}       transistors 6  latch lvt}
    elr_pfal_lvt_and2_1 {ports {A A_N B B_N PHI OUT OUT_N VPWR VGND} transistors 8  latch lvt}
    elr_pfal_lvt_xor2_1 {ports {A A_N B B_N PHI OUT OUT_N VPWR VGND} transistors 12 latch lvt
                     widened {xor2_nfet_width {XN1 XN2 XF_A XF_B_N XF_B XF_A_N XFB_A XFB_B XFB_B_N XFB_A_N}}}
    elr_tap_2       {ports {VPWR VGND}                             transistors 0}
    elr_fill_1      {ports {VPWR VGND}                             transistors 0}
    elr_fill_2      {ports {VPWR VGND}                             transistors 0}
}

set corner [elr::corners::corner tt]

# Runs queued, each waited for in its test
foreach cell [dict keys $schematics] {
    queue_deck $cell [file join $run $cell] [list op_deck $cell [file join $cells $cell.spice] [dict get $schematics $cell ports] $corner schematic]
}

# The kit models special_nfet_01v8 from W 0.36 um up only, and this copy sits below.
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

# Widened xor2 nfets (docs/sizing.md), failing unnamed or with one left at the template's W
test widened-undeclared "the xor2 schematic checked with no widening named: its 10 nfets are off the template" -body {
    llength [elr::netlist::check [file join $cells elr_pfal_xor2_1.spice] elr_pfal_xor2_1 {transistors 12}]
} -result 10

test widened-one-left "a copy with XN1 back at 0.36 um fails against the named widening" -body {
    set copy [file join $run widened elr_pfal_xor2_1.spice]
    file mkdir [file dirname $copy]
    write_text $copy [regsub -line {^(XN1 .* w=)\S+} [read_text [file join $cells elr_pfal_xor2_1.spice]] {\1360000u}]
    elr::netlist::check $copy elr_pfal_xor2_1 [dict remove [dict get $schematics elr_pfal_xor2_1] ports]
} -result {{XN1 (sky130_fd_pr__special_nfet_01v8) W=0.36 um, the template has 0.385}}

test widened-unknown "a widening that names a device the cell does not have fails" -body {
    elr::netlist::check [file join $cells elr_pfal_buf_1.spice] elr_pfal_buf_1 {transistors 6 widened {xor2_nfet_width {XF_Z}}}
} -result {{XF_Z is named as widened but is not a template device of elr_pfal_buf_1}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
