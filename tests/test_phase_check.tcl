# The phase check (architecture R18, section 8): block/phase_check.tcl on odbs that OpenROAD
# builds from the small netlists of tests/cases/phase_check/ (read_verilog, link_design,
# write_db: no placement, the check reads connectivity), each judged against a declarations
# file there. Each odb is built once and judged under one or more declarations. Every failing
# case asserts its fault lines, all of them; a file the check cannot read must give no PASS.
# Run: tclsh tests/test_phase_check.tcl   (needs PDK_ROOT, openroad and patch on PATH)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder phase_check]
set cases [file join $root tests cases phase_check]
set check [file join $root block phase_check.tcl]

proc kit_file {args} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd {*}$args]
    if {![file isfile $path]} { error "no kit file $path" }
    return $path
}

# The build of run/NAME/NAME.odb from the netlist VERILOG, top module TOP, with the library's
# LEF and, if kit is 1, the kit's cell LEF: writes run/NAME/build.tcl and returns the folder.
# By hand: cd build/tests/phase_check/NAME && openroad -no_init -exit build.tcl
proc build_script {name verilog top {kit 0}} {
    set dir [file join $::run $name]
    file mkdir $dir
    set lefs [list [kit_file techlef sky130_fd_sc_hd__nom.tlef] [file join $::root tech elr_site.lef] \
        {*}[lsort [glob [file join $::root lef *.lef]]]]
    if {$kit} { lappend lefs [kit_file lef sky130_fd_sc_hd.lef] }
    set script ""
    foreach lef $lefs { append script [list read_lef $lef] \n }
    append script [list read_verilog $verilog] \n [list link_design $top] \n [list write_db $name.odb] \n
    write_text [file join $dir build.tcl] $script
    return $dir
}

# Runs openroad on build.tcl in each folder, two at once, its output in build.log there.
# Returns folder -> exit status (-1: did not start).
proc build_all {dirs} {
    set statuses {}
    set running {}
    set waiting $dirs
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < 2 && [llength $waiting]} {
            set dir [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set here [pwd]
            cd $dir
            # Opened for writing, so that its input is the pipe, closed when it is waited for.
            if {[catch {open |[list openroad -no_init -no_splash -exit build.tcl >& build.log] w} chan]} {
                dict set statuses $dir -1
            } else {
                lappend running [list $dir $chan]
            }
            cd $here
        }
        if {![llength $running]} continue
        lassign [lindex $running 0] dir chan
        set running [lrange $running 1 end]
        set status 0
        if {[catch {close $chan} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        }
        dict set statuses $dir $status
    }
    return $statuses
}

# An odb of each netlist, built once; a build that fails leaves a message in place of the
# path, so that only that netlist's cases fail (and the build case names it).
set builds {}
foreach {name kit} {
    chain_1_1 0 chain_1_3 0 chain_1_4 0 chain_2_1 0 chain_4_3 0
    chain_4_1 0 chain_1_2 0 chain_3_4 0 chain_2_3 0
    phase_on_data 0 phase_on_supply 0 supply_on_signal 0 phi_on_signal 0 undriven 0
    two_drivers 0 tie_port 0 no_gate 0 kit_buffer 1 tie_cell 1
} {
    dict set builds $name [list [file join $cases $name.v] $name $kit]
}
# The block's netlist, and the same with the re-phase fault patched in (in a copy).
dict set builds mul2x2 [list [file join $root block mul2x2.v] mul2x2]
set patched [file join $run rephased_copy]
file mkdir [file join $patched block]
file copy -force [file join $root block mul2x2.v] [file join $patched block mul2x2.v]
lassign [run_logged $patched patch.log patch -p1 -i [file join $root tests faults rephase_m3_and.patch]] patch_status patch_log
dict set builds mul2x2_rephased [list [file join $patched block mul2x2.v] mul2x2]

set odbs {}
set dirs {}
dict for {name build} $builds {
    if {[catch {build_script $name {*}$build} dir]} {
        dict set odbs $name "$name: build not written: $dir"
    } else {
        lappend dirs $dir
    }
}
dict for {dir status} [build_all $dirs] {
    set name [file tail $dir]
    set odb [file join $dir $name.odb]
    if {$status != 0 || ![file isfile $odb]} {
        dict set odbs $name "$name: build failed (exit $status), see [file join $dir build.log]"
    } else {
        dict set odbs $name $odb
    }
}
proc odb {name} {
    set odb [dict get $::odbs $name]
    if {![file isfile $odb]} { error $odb }
    return $odb
}

# Runs the check as its usage says, in run/checks/NAME: {exit_status {its lines}}, the lines
# being those it prints ("phase_check: ...") in order. env is the environment to set.
proc run_check {name env} {
    set dir [file join $::run checks $name]
    file mkdir $dir
    lassign [run_logged $dir check.log env -u ELR_ODB -u ELR_PORT_PHASES {*}$env \
        openroad -no_init -exit $::check] status log
    list $status [lsearch -all -inline -glob [split $log \n] {phase_check: *}]
}
proc check {name odb decls} {
    run_check $name [list ELR_ODB=$odb ELR_PORT_PHASES=$decls]
}
proc decls {name} { file join $::cases $name }

test builds "every netlist of the cases and block/mul2x2.v builds into an odb" -body {
    dict filter $odbs script {name odb} {expr {![file isfile $odb]}}
} -result {}

# --- phase against phase: a gate on PHIy fed by one on PHIx --------------------------

foreach {pair} {4_1 1_2 2_3 3_4} {
    lassign [split $pair _] x y
    test chain-$pair-passes "a PHI$x gate feeding a PHI$y gate passes" -body {
        check chain_$pair [odb chain_$pair] [decls chain_$pair.txt]
    } -result [list 0 {{phase_check: PASS (2 gates, 4 inputs judged)}}]
}

# Failing pairs: equal, two apart both ways, and one later in both orders around the wrap.
foreach {pair needs} {1_1 PHI4 1_3 PHI2 1_4 PHI3 2_1 PHI4 4_3 PHI2} {
    lassign [split $pair _] x y
    test chain-$pair-fails "a PHI$x gate feeding a PHI$y gate fails at both rails, naming both phases" -body {
        check chain_$pair [odb chain_$pair] [decls chain_$pair.txt]
    } -result [list 1 [list \
        "phase_check: second/A (PHI$y) on net p: driver first/OUT on PHI$x, needs $needs" \
        "phase_check: second/A_N (PHI$y) on net p_n: driver first/OUT_N on PHI$x, needs $needs" \
        "phase_check: FAIL (2 faults)"]]
}

# --- block inputs and outputs ------------------------------------------------------

# chain_1_2: inputs into the PHI1 gate, outputs from the PHI2 gate.
foreach {phase why} {PHI1 "the gate's own phase" PHI2 "one phase after it" PHI3 "two phases before it"} {
    set lower [string tolower $phase]
    test input-$lower-fails "an input declared $phase ($why) into a PHI1 gate fails" -body {
        check input_$lower [odb chain_1_2] [decls chain_1_2_input_$lower.txt]
    } -result [list 1 [list \
        "phase_check: first/A (PHI1) on net a: driver port a declared $phase, needs PHI4" \
        "phase_check: FAIL (1 faults)"]]
}

foreach {phase why} {PHI1 "one phase before" PHI3 "one phase after"} {
    set lower [string tolower $phase]
    test output-$lower-fails "an output declared $phase, $why the PHI2 gate that drives it, fails" -body {
        check output_$lower [odb chain_1_2] [decls chain_1_2_output_$lower.txt]
    } -result [list 1 [list \
        "phase_check: port y (output $phase) on net y: driver second/OUT on PHI2, needs $phase" \
        "phase_check: FAIL (1 faults)"]]
}

test undeclared-port "a signal port left out of the declarations fails" -body {
    check undeclared [odb chain_1_2] [decls chain_1_2_undeclared.txt]
} -result {1 {{phase_check: port a_n: not declared} {phase_check: first/A_N (PHI1) on net a_n: driver port a_n has no declared input phase} {phase_check: FAIL (2 faults)}}}

test declared-twice "a port declared twice fails, naming both lines" -body {
    check twice [odb chain_1_2] [decls chain_1_2_twice.txt]
} -result {1 {{phase_check: port a: declared 2 times (lines 3, 4)} {phase_check: FAIL (1 faults)}}}

test declared-no-port "a declared name that is no port fails" -body {
    check no_port [odb chain_1_2] [decls chain_1_2_no_port.txt]
} -result {1 {{phase_check: declared input q (line 7): the block has no port q} {phase_check: FAIL (1 faults)}}}

test declared-wrong-direction "an input port declared as an output fails" -body {
    check wrong_direction [odb chain_1_2] [decls chain_1_2_wrong_direction.txt]
} -result {1 {{phase_check: declared output a (line 3): port a is INPUT} {phase_check: first/A (PHI1) on net a: driver port a has no declared input phase} {phase_check: FAIL (2 faults)}}}

test tie-on-output "an output port declared a tie fails" -body {
    check tie_output [odb chain_1_2] [decls chain_1_2_tie_output.txt]
} -result {1 {{phase_check: declared tie y (line 5): port y is OUTPUT} {phase_check: FAIL (1 faults)}}}

test declared-phase "a phase port declared as an input fails" -body {
    check declares_phase [odb chain_1_2] [decls chain_1_2_declares_phase.txt]
} -result {1 {{phase_check: declared input PHI1 (line 7): PHI1 is a phase} {phase_check: FAIL (1 faults)}}}

test misspelt-phase "a phase that is no port of the block fails (and the real port is then undeclared)" -body {
    check misspelt_phase [odb chain_1_2] [decls chain_1_2_misspelt_phase.txt]
} -result {1 {{phase_check: phase phi4: the block has no port phi4} {phase_check: port PHI4: not declared} {phase_check: FAIL (2 faults)}}}

# --- phase nets and PHI pins -------------------------------------------------------

test phase-on-data "a phase net on a data pin fails" -body {
    check phase_on_data [odb phase_on_data] [decls chain_1_2.txt]
} -result {1 {{phase_check: net PHI1 (phase PHI1) reaches second/A_N, not a PHI pin} {phase_check: FAIL (1 faults)}}}

test phase-on-supply "a phase net on a supply pin (a phase on a rail) fails" -body {
    check phase_on_supply [odb phase_on_supply] [decls chain_1_2.txt]
} -result {1 {{phase_check: net PHI1 (phase PHI1) reaches first/VPWR, not a PHI pin} {phase_check: FAIL (1 faults)}}}

test supply-on-signal "a supply pin on a signal net fails" -body {
    check supply_on_signal [odb supply_on_signal] [decls chain_1_2.txt]
} -result {1 {{phase_check: first/VGND (GROUND) on net a, not a supply net} {phase_check: FAIL (1 faults)}}}

test phi-on-signal "a gate's PHI on a signal net fails; its outputs then have no phase" -body {
    check phi_on_signal [odb phi_on_signal] [decls phi_on_signal.txt]
} -result {1 {{phase_check: second/PHI on net c: not a phase net (PHI1 PHI2 PHI3 PHI4)} {phase_check: port y (output PHI2) on net y: driver second/OUT has no phase} {phase_check: port y_n (output PHI2) on net y_n: driver second/OUT_N has no phase} {phase_check: FAIL (3 faults)}}}

# --- drivers -------------------------------------------------------------------------

test undriven "an unconnected gate input and one on a net with no driver fail" -body {
    check undriven [odb undriven] [decls undriven.txt]
} -result {1 {{phase_check: first/A_N (PHI1): not connected} {phase_check: second/A_N (PHI2) on net floating: no driver} {phase_check: FAIL (2 faults)}}}

test two-drivers "two drivers on a net fail, the right phase first or last" -body {
    check two_drivers [odb two_drivers] [decls two_drivers.txt]
} -result {1 {{phase_check: sink/A (PHI2) on net n: 2 drivers (n_a_right/OUT, n_b_wrong/OUT), needs one} {phase_check: sink/A_N (PHI2) on net m: 2 drivers (m_a_wrong/OUT, m_b_right/OUT), needs one} {phase_check: FAIL (2 faults)}}}

test tie-port-passes "a tie port into gates on PHI1 and PHI2 passes" -body {
    check tie_port [odb tie_port] [decls tie_port.txt]
} -result {0 {{phase_check: PASS (2 gates, 8 inputs judged)}}}

test tie-port-as-input "the same port declared a PHI4 input fails at the PHI2 gate only" -body {
    check tie_port_hi_phi4 [odb tie_port] [decls tie_port_hi_phi4.txt]
} -result {1 {{phase_check: second/B_N (PHI2) on net hi: driver port hi declared PHI4, needs PHI1} {phase_check: FAIL (1 faults)}}}

test kit-buffer "a kit buffer inserted on a net (as a resizer would) fails" -body {
    check kit_buffer [odb kit_buffer] [decls kit_buffer.txt]
} -result {1 {{phase_check: instance rsz (sky130_fd_sc_hd__buf_1): signal pins and no PHI pin, not a PFAL gate nor a declared tie_cell} {phase_check: second/A (PHI2) on net q: driver rsz/X (sky130_fd_sc_hd__buf_1) is not a PFAL gate} {phase_check: FAIL (2 faults)}}}

test tie-cell-passes "a declared tie_cell's outputs into gates on PHI1 and PHI2 pass" -body {
    check tie_cell [odb tie_cell] [decls tie_cell.txt]
} -result {0 {{phase_check: PASS (2 gates, 8 inputs judged)}}}

test tie-cell-undeclared "the same tie cell undeclared fails" -body {
    check tie_cell_undeclared [odb tie_cell] [decls tie_cell_undeclared.txt]
} -result {1 {{phase_check: instance levels (sky130_fd_sc_hd__conb_1): signal pins and no PHI pin, not a PFAL gate nor a declared tie_cell} {phase_check: first/B (PHI1) on net hi: driver levels/HI (sky130_fd_sc_hd__conb_1) is not a PFAL gate} {phase_check: first/B_N (PHI1) on net lo: driver levels/LO (sky130_fd_sc_hd__conb_1) is not a PFAL gate} {phase_check: second/B (PHI2) on net lo: driver levels/LO (sky130_fd_sc_hd__conb_1) is not a PFAL gate} {phase_check: second/B_N (PHI2) on net hi: driver levels/HI (sky130_fd_sc_hd__conb_1) is not a PFAL gate} {phase_check: FAIL (5 faults)}}}

test tie-cell-absent "a tie_cell that is no master in the odb fails" -body {
    check tie_cell_absent [odb chain_1_2] [decls chain_1_2_tie_cell_absent.txt]
} -result {1 {{phase_check: declared tie_cell elr_nosuch_tie_1 (line 7): no such master in the odb} {phase_check: FAIL (1 faults)}}}

test tie-cell-gate "a PFAL gate declared a tie_cell fails" -body {
    check tie_cell_gate [odb chain_1_2] [decls chain_1_2_tie_cell_gate.txt]
} -result {1 {{phase_check: declared tie_cell elr_pfal_buf_1 (line 7): it has a PHI pin} {phase_check: FAIL (1 faults)}}}

test no-gate "a block with no gate fails: nothing was judged" -body {
    check no_gate [odb no_gate] [decls no_gate.txt]
} -result {1 {{phase_check: the block holds no PFAL gate (no instance with a PHI pin)} {phase_check: FAIL (1 faults)}}}

# --- the block -----------------------------------------------------------------------

test mul2x2-passes "block/mul2x2.v with block/mul2x2_port_phases.txt passes" -body {
    check mul2x2 [odb mul2x2] [file join $root block mul2x2_port_phases.txt]
} -result {0 {{phase_check: PASS (8 gates, 30 inputs judged)}}}

test rephase-fault-applies "tests/faults/rephase_m3_and.patch applies to block/mul2x2.v, and says it is a deliberate test bug" -body {
    set patch [read_text [file join $root tests faults rephase_m3_and.patch]]
    set preamble [string range $patch 0 [string first "\n--- " $patch]]
    list $patch_status [string first "Deliberate test bug" $preamble] [expr {[string first {phase check's [[fault]]} $preamble] > 0}]
} -result {0 0 1}

test rephase-fault-fails "the block with m3_and moved to PHI3 fails at its four inputs and its two outputs" -body {
    check mul2x2_rephased [odb mul2x2_rephased] [file join $root block mul2x2_port_phases.txt]
} -result {1 {{phase_check: m3_and/A (PHI3) on net pp11: driver pp11_and/OUT on PHI1, needs PHI2} {phase_check: m3_and/A_N (PHI3) on net pp11_n: driver pp11_and/OUT_N on PHI1, needs PHI2} {phase_check: m3_and/B (PHI3) on net pp00: driver pp00_and/OUT on PHI1, needs PHI2} {phase_check: m3_and/B_N (PHI3) on net pp00_n: driver pp00_and/OUT_N on PHI1, needs PHI2} {phase_check: port m3 (output PHI2) on net m3: driver m3_and/OUT on PHI3, needs PHI2} {phase_check: port m3_n (output PHI2) on net m3_n: driver m3_and/OUT_N on PHI3, needs PHI2} {phase_check: FAIL (6 faults)}}}

# --- what it cannot read: an error, exit 2, no PASS -----------------------------------

test odb-missing "a missing odb fails" -body {
    check odb_missing [file join $run no_such.odb] [decls chain_1_2.txt]
} -result [list 2 [list "phase_check: ERROR: no odb '[file join $run no_such.odb]'"]]

test odb-text "a text file as the odb fails" -body {
    check odb_text [file join $cases not_an_odb.odb] [decls chain_1_2.txt]
} -result [list 2 [list "phase_check: ERROR: cannot read odb '[file join $cases not_an_odb.odb]': database file is not an OpenDB Database"]]

test odb-half "a real odb cut to half its length fails" -body {
    set chan [open [odb mul2x2] rb]
    set whole [read $chan]
    close $chan
    set half [file join $run mul2x2_half.odb]
    set chan [open $half wb]
    puts -nonewline $chan [string range $whole 0 [expr {[string length $whole] / 2 - 1}]]
    close $chan
    check odb_half $half [file join $root block mul2x2_port_phases.txt]
} -match glob -result [list 2 [list "phase_check: ERROR: cannot read odb '[file join $run mul2x2_half.odb]': *"]]

test no-odb-variable "with no ELR_ODB in the environment the check fails" -body {
    run_check no_odb_variable [list ELR_PORT_PHASES=[decls chain_1_2.txt]]
} -result {2 {{phase_check: ERROR: ELR_ODB is not set}}}

test no-decls-variable "with no ELR_PORT_PHASES in the environment the check fails" -body {
    run_check no_decls_variable [list ELR_ODB=[odb chain_1_2]]
} -result {2 {{phase_check: ERROR: ELR_PORT_PHASES is not set}}}

test decls-missing "a missing declarations file fails" -body {
    check decls_missing [odb chain_1_2] [decls no_such.txt]
} -result [list 2 [list "phase_check: ERROR: no declarations file '[decls no_such.txt]'"]]

test decls-empty "an empty declarations file fails: it has no phases line" -body {
    check decls_empty [odb chain_1_2] [decls empty.txt]
} -result [list 2 [list "phase_check: ERROR: [decls empty.txt]: no 'phases' line"]]

foreach {name message} {
    unknown_keyword  {:3: unknown keyword 'inptu'}
    missing_field    {:3: want 'input NAME PHASE', got 'input  a'}
    extra_field      {:5: want 'output NAME PHASE', got 'output y   PHI2 PHI3'}
    three_phases     {:2: want 'phases P1 P2 P3 P4', got 'phases PHI1 PHI2 PHI3'}
    five_phases      {:2: want 'phases P1 P2 P3 P4', got 'phases PHI1 PHI2 PHI3 PHI4 PHI5'}
    repeated_phase   {:2: the four phases must differ}
    unknown_phase    {:3: phase 'PHI5' of a is not one of the phases (PHI1 PHI2 PHI3 PHI4)}
    two_phases_lines {:7: a second phases line (the first is line 2)}
    no_phases        {: no 'phases' line}
} {
    set path [decls chain_1_2_garbled_$name.txt]
    test decls-$name "a declarations file with [string map {_ { }} $name] fails, naming the line" -body {
        check decls_$name [odb chain_1_2] $path
    } -result [list 2 [list "phase_check: ERROR: $path$message"]]
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
