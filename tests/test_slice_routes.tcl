# Tests of the slice route planner (layout/slices/plan, run by PYTHON_EXE)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder slice_routes]
set cases [file join $root tests cases slice_routes]
set planner [file join $root layout slices plan plan_routes.py]

proc python {} {
    if {![info exists ::env(PYTHON_EXE)]} { error "PYTHON_EXE is not set" }
    return $::env(PYTHON_EXE)
}

# The planner on a slice file: {exit_status output}
proc planned {name args} {
    return [run_logged $::run $name.log [python] $::planner elr_mul2x2 {*}$args]
}

# signoff's [[rebuilt]] compares the committed slice file with the one `make` plans again.

# Coupling weights of the slice's nets, as the planner computes them
proc weights {pairs} {
    set listed [join [lmap pair $pairs {format "('%s', '%s')" {*}$pair}] ", "]
    set script [string map [list @PLAN@ [file join $::root layout slices plan] @PAIRS@ $listed] {
import sys
sys.path.insert(0, '@PLAN@')
from slice_inputs import read_schematic
from grid import Nets
ports, instances = read_schematic('elr_mul2x2')
nets = Nets(ports, instances, ['VPWR', 'VGND'])
print(' '.join(str(nets.weight(a, b)) for a, b in [@PAIRS@]))
}]
    return [exec [python] -c $script]
}

test weights-phases "a PHI1 rail: its own, the opposite and the previous phase in full, the next at a quarter" -body {
    weights {{pp01 PHI1} {pp01 PHI3} {pp01 PHI4} {pp01 PHI2}}
} -result {1.0 1.0 1.0 0.25}

test weights-rails "complement, stage before and after, same stage, two stages off, supply" -body {
    weights {{pp01 pp01_n} {pp01 a0} {a0 pp01} {pp01 m1} {pp01 pp10} {a0 m1} {pp01 VGND}}
} -result {1.5 1.0 1.0 1.0 0.5 0.0 0.0}

test missing-gate "rows that leave out one of the schematic's gates stop the planner" -body {
    planned missing-gate --source [file join $cases no_m0.tcl] --output [file join $run no_m0.tcl]
} -result [list 1 "plan_routes: elr_mul2x2: instances \['m0_buf'\] of the schematic are in no row\n"]

test bad-orientation "a row entry in no DEF orientation stops the planner" -body {
    lindex [planned bad-orientation --source [file join $cases bad_orientation.tcl] --output [file join $run bad.tcl]] 0
} -result 1

test unequal-rows "rows of unequal width stop the planner" -body {
    planned unequal-rows --source [file join $cases unequal_rows.tcl] --output [file join $run unequal.tcl]
} -result [list 1 "plan_routes: elr_mul2x2: row 1 is 11.04 um wide, the first 11.5 um\n"]

test no-route-block "a slice file with no route block stops the planner" -body {
    set path [file join $cases no_route_block.tcl]
    planned no-route-block --source $path --output [file join $run no_block.tcl]
} -result [list 1 "plan_routes: elr_mul2x2: [file join $cases no_route_block.tcl]: want one \"# Routes\" line before one \"elr::array::label_ports\" line\n"]

test missing-file "a slice file that does not exist stops the planner" -body {
    lindex [planned missing-file --source [file join $cases none.tcl]] 0
} -result 1

test iteration-limit "a plan that still has conflicts when its iterations run out stops the planner" -body {
    lassign [planned iteration-limit --iterations 1 --output [file join $run one_pass.tcl]] status output
    list $status [regexp {^plan_routes: elr_mul2x2: [0-9]+ conflicts left after 1 iterations\n$} $output]
} -result {1 1}

test no-output-on-failure "a failed plan writes no file" -body {
    planned no-output --source [file join $cases no_m0.tcl] --output [file join $run not_written.tcl]
    file exists [file join $run not_written.tcl]
} -result 0

cleanupTests
