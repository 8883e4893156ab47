# Tests of the phase check (needs PDK_ROOT, openroad and patch)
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

# Build script of run/NAME/NAME.odb, with the kit's cell LEF if kit is 1
# No placement is needed, because the check reads connectivity only.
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

# Jobs {dir log command...}, two at once: dir -> exit status
# A job that did not start or ended without a status gets -1.
proc run_all {jobs} {
    set statuses {}
    set running {}
    set waiting $jobs
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < 2 && [llength $waiting]} {
            set command [lassign [lindex $waiting 0] dir log]
            set waiting [lrange $waiting 1 end]
            set here [pwd]
            cd $dir
            # Opened for writing, so that its input is the pipe, closed when it is waited for.
            if {[catch {open |[list {*}$command >& $log] w} chan]} {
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

# One odb per netlist
# A build that fails leaves its check cases no odb, so they fail, and the builds case names it.
set builds {}
foreach {name kit} {
    chain_1_1 0 chain_1_3 0 chain_1_4 0 chain_2_1 0 chain_4_3 0
    chain_4_1 0 chain_1_2 0 chain_3_4 0 chain_2_3 0
    phase_on_data 0 phase_on_supply 0 supply_on_signal 0 phi_on_signal 0 undriven 0
    two_drivers 0 tie_port 0 no_gate 0 kit_buffer 1 tie_cell 1
} {
    dict set builds $name [list [file join $cases $name.v] $name $kit]
}
# Block netlist, and a copy with the re-phase fault patched in
dict set builds mul2x2 [list [file join $root block mul2x2.v] mul2x2]
set patched [file join $run rephased_copy]
file mkdir [file join $patched block]
file copy -force [file join $root block mul2x2.v] [file join $patched block mul2x2.v]
lassign [run_logged $patched patch.log patch -p1 -i [file join $root tests faults rephase_m3_and.patch]] patch_status patch_log
dict set builds mul2x2_rephased [list [file join $patched block mul2x2.v] mul2x2]

set odbs {}
set jobs {}
dict for {name build} $builds {
    if {[catch {build_script $name {*}$build} dir]} {
        dict set odbs $name "$name: build not written: $dir"
    } else {
        lappend jobs [list $dir build.log openroad -no_init -no_splash -exit build.tcl]
    }
}
dict for {dir status} [run_all $jobs] {
    set name [file tail $dir]
    set odb [file join $dir $name.odb]
    if {$status != 0 || ![file isfile $odb]} {
        dict set odbs $name "$name: build failed (exit $status), see [file join $dir build.log]"
    } else {
        dict set odbs $name $odb
    }
}
# Path of a built odb
proc odb {name} { file join $::run $name $name.odb }

# Check cases, each {exit_status {lines}} of one run in run/checks/TEST
# The cases are written down first, run two at once, then judged as tcltest cases.
set check_cases {}
proc check_case {test description environment result {match exact}} {
    lappend ::check_cases [list $test $description $environment $result $match]
}
proc inputs {odb decls} { list ELR_ODB=$odb ELR_PORT_PHASES=$decls }
proc decls {name} { file join $::cases $name }

test builds "every netlist of the cases and block/mul2x2.v builds into an odb" -body {
    dict filter $odbs script {name odb} {expr {![file isfile $odb]}}
} -result {}

# --- phase against phase: a gate on PHIy fed by one on PHIx --------------------------

foreach {pair} {4_1 1_2 2_3 3_4} {
    lassign [split $pair _] x y
    check_case chain-$pair-passes "a PHI$x gate feeding a PHI$y gate passes" \
        [inputs [odb chain_$pair] [decls chain_$pair.txt]] \
        [list 0 {{phase_check: PASS (2 gates, 4 inputs judged)}}]
}

# Failing pairs: equal, two apart both ways, and one later in both orders around the wrap
foreach {pair needs} {1_1 PHI4 1_3 PHI2 1_4 PHI3 2_1 PHI4 4_3 PHI2} {
    lassign [split $pair _] x y
    check_case chain-$pair-fails "a PHI$x gate feeding a PHI$y gate fails at both rails, naming both phases" \
        [inputs [odb chain_$pair] [decls chain_$pair.txt]] \
        [list 1 [list \
            "phase_check: second/A (PHI$y) on net p: driver first/OUT on PHI$x, needs $needs" \
            "phase_check: second/A_N (PHI$y) on net p_n: driver first/OUT_N on PHI$x, needs $needs" \
            "phase_check: FAIL (2 faults)"]]
}

# --- block inputs and outputs ------------------------------------------------------

# chain_1_2: inputs into the PHI1 gate, outputs from the PHI2 gate
foreach {phase why} {PHI1 "the gate's own phase" PHI2 "one phase after it" PHI3 "two phases before it"} {
    set lower [string tolower $phase]
    check_case input-$lower-fails "an input declared $phase ($why) into a PHI1 gate fails" \
        [inputs [odb chain_1_2] [decls chain_1_2_input_$lower.txt]] \
        [list 1 [list \
            "phase_check: first/A (PHI1) on net a: driver port a declared $phase, needs PHI4" \
            "phase_check: FAIL (1 faults)"]]
}

foreach {phase why} {PHI1 "one phase before" PHI3 "one phase after"} {
    set lower [string tolower $phase]
    check_case output-$lower-fails "an output declared $phase, $why the PHI2 gate that drives it, fails" \
        [inputs [odb chain_1_2] [decls chain_1_2_output_$lower.txt]] \
        [list 1 [list \
            "phase_check: port y (output $phase) on net y: driver second/OUT on PHI2, needs $phase" \
            "phase_check: FAIL (1 faults)"]]
}

check_case undeclared-port "a signal port left out of the declarations fails" \
    [inputs [odb chain_1_2] [decls chain_1_2_undeclared.txt]] \
    {1 {{phase_check: port a_n: not declared} {phase_check: first/A_N (PHI1) on net a_n: driver port a_n has no declared input phase} {phase_check: FAIL (2 faults)}}}

check_case declared-twice "a port declared twice fails, naming both lines" \
    [inputs [odb chain_1_2] [decls chain_1_2_twice.txt]] \
    {1 {{phase_check: port a: declared 2 times (lines 3, 4)} {phase_check: FAIL (1 faults)}}}

check_case declared-no-port "a declared name that is no port fails" \
    [inputs [odb chain_1_2] [decls chain_1_2_no_port.txt]] \
    {1 {{phase_check: declared input q (line 7): the block has no port q} {phase_check: FAIL (1 faults)}}}

check_case declared-wrong-direction "an input port declared as an output fails" \
    [inputs [odb chain_1_2] [decls chain_1_2_wrong_direction.txt]] \
    {1 {{phase_check: declared output a (line 3): port a is INPUT} {phase_check: first/A (PHI1) on net a: driver port a has no declared input phase} {phase_check: FAIL (2 faults)}}}

check_case tie-on-output "an output port declared a tie fails" \
    [inputs [odb chain_1_2] [decls chain_1_2_tie_output.txt]] \
    {1 {{phase_check: declared tie y (line 5): port y is OUTPUT} {phase_check: FAIL (1 faults)}}}

check_case declared-phase "a phase port declared as an input fails" \
    [inputs [odb chain_1_2] [decls chain_1_2_declares_phase.txt]] \
    {1 {{phase_check: declared input PHI1 (line 7): PHI1 is a phase} {phase_check: FAIL (1 faults)}}}

check_case misspelt-phase "a phase that is no port of the block fails (and the real port is then undeclared)" \
    [inputs [odb chain_1_2] [decls chain_1_2_misspelt_phase.txt]] \
    {1 {{phase_check: phase phi4: the block has no port phi4} {phase_check: port PHI4: not declared} {phase_check: FAIL (2 faults)}}}

# --- phase nets and PHI pins -------------------------------------------------------

check_case phase-on-data "a phase net on a data pin fails" \
    [inputs [odb phase_on_data] [decls chain_1_2.txt]] \
    {1 {{phase_check: net PHI1 (phase PHI1) reaches second/A_N, not a PHI pin} {phase_check: FAIL (1 faults)}}}

check_case phase-on-supply "a phase net on a supply pin (a phase on a rail) fails" \
    [inputs [odb phase_on_supply] [decls chain_1_2.txt]] \
    {1 {{phase_check: net PHI1 (phase PHI1) reaches first/VPWR, not a PHI pin} {phase_check: FAIL (1 faults)}}}

check_case supply-on-signal "a supply pin on a signal net fails" \
    [inputs [odb supply_on_signal] [decls chain_1_2.txt]] \
    {1 {{phase_check: first/VGND (GROUND) on net a, not a supply net} {phase_check: FAIL (1 faults)}}}

check_case phi-on-signal "a gate's PHI on a signal net fails; its outputs then have no phase" \
    [inputs [odb phi_on_signal] [decls phi_on_signal.txt]] \
    {1 {{phase_check: second/PHI on net c: not a phase net (PHI1 PHI2 PHI3 PHI4)} {phase_check: port y (output PHI2) on net y: driver second/OUT has no phase} {phase_check: port y_n (output PHI2) on net y_n: driver second/OUT_N has no phase} {phase_check: FAIL (3 faults)}}}

# --- drivers -------------------------------------------------------------------------

check_case undriven "an unconnected gate input and one on a net with no driver fail" \
    [inputs [odb undriven] [decls undriven.txt]] \
    {1 {{phase_check: first/A_N (PHI1): not connected} {phase_check: second/A_N (PHI2) on net floating: no driver} {phase_check: FAIL (2 faults)}}}

check_case two-drivers "two drivers on a net fail, the right phase first or last" \
    [inputs [odb two_drivers] [decls two_drivers.txt]] \
    {1 {{phase_check: sink/A (PHI2) on net n: 2 drivers (n_a_right/OUT, n_b_wrong/OUT), needs one} {phase_check: sink/A_N (PHI2) on net m: 2 drivers (m_a_wrong/OUT, m_b_right/OUT), needs one} {phase_check: FAIL (2 faults)}}}

check_case tie-port-passes "a tie port into gates on PHI1 and PHI2 passes" \
    [inputs [odb tie_port] [decls tie_port.txt]] \
    {0 {{phase_check: PASS (2 gates, 8 inputs judged)}}}

check_case tie-port-as-input "the same port declared a PHI4 input fails at the PHI2 gate only" \
    [inputs [odb tie_port] [decls tie_port_hi_phi4.txt]] \
    {1 {{phase_check: second/B_N (PHI2) on net hi: driver port hi declared PHI4, needs PHI1} {phase_check: FAIL (1 faults)}}}

check_case kit-buffer "a kit buffer inserted on a net (as a resizer would) fails" \
    [inputs [odb kit_buffer] [decls kit_buffer.txt]] \
    {1 {{phase_check: instance rsz (sky130_fd_sc_hd__buf_1): signal pins and no PHI pin, not a PFAL gate nor a declared tie_cell} {phase_check: second/A (PHI2) on net q: driver rsz/X (sky130_fd_sc_hd__buf_1) is not a PFAL gate} {phase_check: FAIL (2 faults)}}}

check_case tie-cell-passes "a declared tie_cell's outputs into gates on PHI1 and PHI2 pass" \
    [inputs [odb tie_cell] [decls tie_cell.txt]] \
    {0 {{phase_check: PASS (2 gates, 8 inputs judged)}}}

check_case tie-cell-undeclared "the same tie cell undeclared fails" \
    [inputs [odb tie_cell] [decls tie_cell_undeclared.txt]] \
    {1 {{phase_check: instance levels (sky130_fd_sc_hd__conb_1): signal pins and no PHI pin, not a PFAL gate nor a declared tie_cell} {phase_check: first/B (PHI1) on net hi: driver levels/HI (sky130_fd_sc_hd__conb_1) is not a PFAL gate} {phase_check: first/B_N (PHI1) on net lo: driver levels/LO (sky130_fd_sc_hd__conb_1) is not a PFAL gate} {phase_check: second/B (PHI2) on net lo: driver levels/LO (sky130_fd_sc_hd__conb_1) is not a PFAL gate} {phase_check: second/B_N (PHI2) on net hi: driver levels/HI (sky130_fd_sc_hd__conb_1) is not a PFAL gate} {phase_check: FAIL (5 faults)}}}

check_case tie-cell-absent "a tie_cell that is no master in the odb fails" \
    [inputs [odb chain_1_2] [decls chain_1_2_tie_cell_absent.txt]] \
    {1 {{phase_check: declared tie_cell elr_nosuch_tie_1 (line 7): no such master in the odb} {phase_check: FAIL (1 faults)}}}

check_case tie-cell-gate "a PFAL gate declared a tie_cell fails" \
    [inputs [odb chain_1_2] [decls chain_1_2_tie_cell_gate.txt]] \
    {1 {{phase_check: declared tie_cell elr_pfal_buf_1 (line 7): it has a PHI pin} {phase_check: FAIL (1 faults)}}}

check_case no-gate "a block with no gate fails: nothing was judged" \
    [inputs [odb no_gate] [decls no_gate.txt]] \
    {1 {{phase_check: the block holds no PFAL gate (no instance with a PHI pin)} {phase_check: FAIL (1 faults)}}}

# --- the block -----------------------------------------------------------------------

check_case mul2x2-passes "block/mul2x2.v with block/mul2x2_port_phases.txt passes" \
    [inputs [odb mul2x2] [file join $root block mul2x2_port_phases.txt]] \
    {0 {{phase_check: PASS (8 gates, 30 inputs judged)}}}

test rephase-fault-applies "tests/faults/rephase_m3_and.patch applies to block/mul2x2.v, and says it is a deliberate test bug" -body {
    set patch [read_text [file join $root tests faults rephase_m3_and.patch]]
    set preamble [string range $patch 0 [string first "\n--- " $patch]]
    list $patch_status [string first "Deliberate test bug" $preamble] [expr {[string first {phase check's [[fault]]} $preamble] > 0}]
} -result {0 0 1}

check_case rephase-fault-fails "the block with m3_and moved to PHI3 fails at its four inputs and its two outputs" \
    [inputs [odb mul2x2_rephased] [file join $root block mul2x2_port_phases.txt]] \
    {1 {{phase_check: m3_and/A (PHI3) on net pp11: driver pp11_and/OUT on PHI1, needs PHI2} {phase_check: m3_and/A_N (PHI3) on net pp11_n: driver pp11_and/OUT_N on PHI1, needs PHI2} {phase_check: m3_and/B (PHI3) on net pp00: driver pp00_and/OUT on PHI1, needs PHI2} {phase_check: m3_and/B_N (PHI3) on net pp00_n: driver pp00_and/OUT_N on PHI1, needs PHI2} {phase_check: port m3 (output PHI2) on net m3: driver m3_and/OUT on PHI3, needs PHI2} {phase_check: port m3_n (output PHI2) on net m3_n: driver m3_and/OUT_N on PHI3, needs PHI2} {phase_check: FAIL (6 faults)}}}

# --- what it cannot read: an error, exit 2, no PASS -----------------------------------

check_case odb-missing "a missing odb fails" \
    [inputs [file join $run no_such.odb] [decls chain_1_2.txt]] \
    [list 2 [list "phase_check: ERROR: no odb '[file join $run no_such.odb]'"]]

check_case odb-text "a text file as the odb fails" \
    [inputs [file join $cases not_an_odb.odb] [decls chain_1_2.txt]] \
    [list 2 [list "phase_check: ERROR: cannot read odb '[file join $cases not_an_odb.odb]': database file is not an OpenDB Database"]]

# The block's odb cut to half its length, written below once the builds are done.
set half [file join $run mul2x2_half.odb]
check_case odb-half "a real odb cut to half its length fails" \
    [inputs $half [file join $root block mul2x2_port_phases.txt]] \
    [list 2 [list "phase_check: ERROR: cannot read odb '$half': *"]] glob

check_case no-odb-variable "with no ELR_ODB in the environment the check fails" \
    [list ELR_PORT_PHASES=[decls chain_1_2.txt]] \
    {2 {{phase_check: ERROR: ELR_ODB is not set}}}

check_case no-decls-variable "with no ELR_PORT_PHASES in the environment the check fails" \
    [list ELR_ODB=[odb chain_1_2]] \
    {2 {{phase_check: ERROR: ELR_PORT_PHASES is not set}}}

check_case decls-missing "a missing declarations file fails" \
    [inputs [odb chain_1_2] [decls no_such.txt]] \
    [list 2 [list "phase_check: ERROR: no declarations file '[decls no_such.txt]'"]]

check_case decls-empty "an empty declarations file fails: it has no phases line" \
    [inputs [odb chain_1_2] [decls empty.txt]] \
    [list 2 [list "phase_check: ERROR: [decls empty.txt]: no 'phases' line"]]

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
    check_case decls-$name "a declarations file with [string map {_ { }} $name] fails, naming the line" \
        [inputs [odb chain_1_2] $path] \
        [list 2 [list "phase_check: ERROR: $path$message"]]
}

# --- run the cases, then judge them ----------------------------------------------------

if {[file isfile [odb mul2x2]]} {
    set chan [open [odb mul2x2] rb]
    set whole [read $chan]
    close $chan
    set chan [open $half wb]
    puts -nonewline $chan [string range $whole 0 [expr {[string length $whole] / 2 - 1}]]
    close $chan
}
set jobs {}
foreach case $check_cases {
    lassign $case name description environment
    set dir [file join $run checks $name]
    file mkdir $dir
    lappend jobs [list $dir check.log env -u ELR_ODB -u ELR_PORT_PHASES {*}$environment openroad -no_init -exit $check]
}
set statuses [run_all $jobs]
foreach case $check_cases {
    lassign $case name description environment result match
    set dir [file join $run checks $name]
    test $name $description -body {
        list [dict get $statuses $dir] [lsearch -all -inline -glob [split [read_text [file join $dir check.log]] \n] {phase_check: *}]
    } -match $match -result $result
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
