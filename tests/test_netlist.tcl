# Tests of the netlist reader and template check
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cases [file join $root tests cases]
set run [run_folder netlist]

source [file join $root tech elramp.tcl]
source [file join $root bench netlist.tcl]

set unit_form [file join $cases netlist_buf.spice]
set extracted_form [file join $cases netlist_buf_extracted.spice]
set broken [file join $cases netlist_broken.spice]
set buffer {transistors 6 ports {A A_N PHI OUT OUT_N VPWR VGND}}
# The cases are written at the template's sizes, so the expected values come from it.

# {model w l} of each transistor, in file order
proc sizes {path cell} {
    lmap device [dict get [elr::netlist::read_subckt $path $cell] transistors] {
        list [dict get $device model] [dict get $device w] [dict get $device l]
    }
}

test number-forms "a SPICE value reads the same in both unit forms; a bad one is an error" -body {
    list [elr::netlist::number 470000u] [elr::netlist::number 0.47] [elr::netlist::number 4.7e-1] \
        [expr {[elr::netlist::number 470000u] == [elr::netlist::number 0.47]}] \
        [elr::netlist::number 1meg] [catch {elr::netlist::number 0.3x6} message] $message
} -result {0.47 0.47 0.47 1 1000000.0 1 {elr::netlist: '0.3x6' is not a SPICE number}}

test good-unit-form "the good buffer in the schematic's unit form passes" -body {
    elr::netlist::check $unit_form good $buffer
} -result {}

test good-extracted-form "the good buffer as Magic writes it, models in upper case, passes" -body {
    elr::netlist::check $extracted_form good $buffer
} -result {}

test same-sizes "w=360000u and w=0.36 read as the same um, the template's numbers" -body {
    set unit [lsort -unique [sizes $unit_form good]]
    set extracted [lsort -unique [sizes $extracted_form good]]
    list [expr {$unit eq $extracted}] $unit
} -result [list 1 [list \
    [list sky130_fd_pr__pfet_01v8 [elr::tech pfet_width] [elr::tech gate_length]] \
    [list sky130_fd_pr__special_nfet_01v8 [elr::tech nfet_width] [elr::tech gate_length]]]]

test continuation "'+' lines continue the port list and device lines; comments and ';' are dropped" -body {
    set subckt [elr::netlist::read_subckt $unit_form good]
    set xp2 [lsearch -inline -index 1 [dict get $subckt transistors] XP2]
    set xn2 [lsearch -inline -index 1 [dict get $subckt transistors] XN2]
    set xn1 [lsearch -inline -index 1 [dict get $subckt transistors] XN1]
    list [dict get $subckt ports] [dict get $xp2 w] [dict get $xp2 l] [dict get $xn2 l] \
        [dict get $xn1 parameters]
} -result [list {A A_N PHI OUT OUT_N VPWR VGND} [elr::tech pfet_width] [elr::tech gate_length] \
    [elr::tech gate_length] {}]

test nodes "a transistor's d g s b and instance name are read as written" -body {
    set device [lindex [dict get [elr::netlist::read_subckt $extracted_form good] transistors] 0]
    dict remove $device parameters
} -result [list instance X0 d PHI g A s OUT b VGND model sky130_fd_pr__special_nfet_01v8 \
    w [elr::tech nfet_width] l [elr::tech gate_length]]

test parasitics "Magic's Cw lines are kept apart from the transistors" -body {
    set subckt [elr::netlist::read_subckt $extracted_form good]
    list [llength [dict get $subckt transistors]] [lmap other [dict get $subckt others] {lindex $other 0}]
} -result {6 {Cw0 Cw1}}

test width-above "W 0.365 um is a finding" -body {
    elr::netlist::check $unit_form wide $buffer
} -result [list "XF_A (sky130_fd_pr__special_nfet_01v8) W=0.365 um, the template has [elr::tech nfet_width]"]

test width-below "W 0.355 um is a finding" -body {
    elr::netlist::check $unit_form narrow $buffer
} -result [list "XF_A (sky130_fd_pr__special_nfet_01v8) W=0.355 um, the template has [elr::tech nfet_width]"]

test length-above "L 0.16 um is a finding" -body {
    elr::netlist::check $unit_form long $buffer
} -result [list "XP1 (sky130_fd_pr__pfet_01v8) L=0.16 um, the template has [elr::tech gate_length]"]

test length-below "L 0.145 um, one grid step below the template, is a finding" -body {
    elr::netlist::check $unit_form short_l $buffer
} -result [list "XP1 (sky130_fd_pr__pfet_01v8) L=0.145 um, the template has [elr::tech gate_length]"]

test plain-nfet "nfet_01v8 in place of special_nfet_01v8 is a finding" -body {
    elr::netlist::check $unit_form plain_nfet $buffer
} -result {{XN1 is sky130_fd_pr__nfet_01v8, the template's nfet is sky130_fd_pr__special_nfet_01v8}}

test one-too-many "seven transistors where six are expected is a finding" -body {
    elr::netlist::check $unit_form extra $buffer
} -result {{extra: 7 transistors, expected 6}}

test one-too-few "five transistors where six are expected is a finding" -body {
    elr::netlist::check $unit_form short $buffer
} -result {{short: 5 transistors, expected 6}}

test unknown-model "an unknown device model and a finger count are findings" -body {
    elr::netlist::check $unit_form strange $buffer
} -result {{XN1 has nf=2; the template has single devices} {XF_A: unknown device model my_switch}}

# LVT latch option
set lvt_cases [file join $cases netlist_lvt_buf.spice]
set lvt_buffer [dict merge $buffer {latch lvt}]

test lvt-good "an LVT buffer, pfet_01v8_lvt latch pfets at L 0.35 um, passes as latch lvt" -body {
    elr::netlist::check $lvt_cases lvt_good $lvt_buffer
} -result {}

test lvt-as-standard "the same LVT buffer checked as a standard cell: both pfets are findings" -body {
    elr::netlist::check $lvt_cases lvt_good $buffer
} -result {{XP1 is sky130_fd_pr__pfet_01v8_lvt, the template's pfet is sky130_fd_pr__pfet_01v8} {XP2 is sky130_fd_pr__pfet_01v8_lvt, the template's pfet is sky130_fd_pr__pfet_01v8}}

test lvt-standard-pfet "a standard pfet left in an LVT buffer is a finding" -body {
    elr::netlist::check $lvt_cases lvt_mixed $lvt_buffer
} -result {{XP2 is sky130_fd_pr__pfet_01v8, the template's pfet is sky130_fd_pr__pfet_01v8_lvt}}

test lvt-lengths "LVT latch pfets at L 0.345 and 0.355 um are findings" -body {
    elr::netlist::check $lvt_cases lvt_lengths $lvt_buffer
} -result [list "XP1 (sky130_fd_pr__pfet_01v8_lvt) L=0.345 um, the template has [elr::tech lvt_latch_length]" \
    "XP2 (sky130_fd_pr__pfet_01v8_lvt) L=0.355 um, the template has [elr::tech lvt_latch_length]"]

test lvt-unknown-latch "a latch kind other than standard or lvt is an error" -body {
    elr::netlist::check $lvt_cases lvt_good [dict merge $buffer {latch hvt}]
} -returnCodes error -result {elr::netlist: a latch is standard or lvt, not 'hvt'}

test port-order "a port order other than the expected one is a finding" -body {
    elr::netlist::check $unit_form good {transistors 6 ports {A_N A PHI OUT OUT_N VPWR VGND}}
} -result {{good: ports 'A A_N PHI OUT OUT_N VPWR VGND', expected 'A_N A PHI OUT OUT_N VPWR VGND'}}

test missing-file "a missing file is an error" -body {
    set absent [file join $cases netlist_absent.spice]
    list [file exists $absent] [catch {elr::netlist::check $absent good $buffer} message] $message
} -match glob -result {0 1 {elr::netlist: no netlist file */tests/cases/netlist_absent.spice}}

test missing-subckt "a file without the asked .subckt is an error" -body {
    list [catch {elr::netlist::check $unit_form elr_pfal_buf_1 $buffer} message] $message
} -match glob -result {1 {elr::netlist: */netlist_buf.spice holds no .subckt elr_pfal_buf_1}}

test truncated "a .subckt with no .ends is an error" -body {
    list [catch {elr::netlist::check [file join $cases netlist_truncated.spice] truncated $buffer} message] $message
} -match glob -result {1 {elr::netlist: */netlist_truncated.spice: .subckt truncated has no .ends*}}

test garbled "a device line without its body node is an error naming the line" -body {
    list [catch {elr::netlist::check $broken garbled {transistors 1}} message] $message
} -match glob -result {1 {elr::netlist: */netlist_broken.spice:5: device line is not *: XN1 OUT A VGND sky130_fd_pr__special_nfet_01v8*}}

test no-length "a device line without l is an error" -body {
    list [catch {elr::netlist::check $broken no_length {transistors 1}} message] $message
} -match glob -result {1 {elr::netlist: */netlist_broken.spice:10: device XN1 has no l: *}}

test bad-width "a w that is not a SPICE number is an error" -body {
    list [catch {elr::netlist::check $broken bad_width {transistors 1}} message] $message
} -match glob -result {1 {elr::netlist: */netlist_broken.spice:15: device XN1: *'0.3x6' is not a SPICE number}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
