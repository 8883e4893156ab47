# Shared setup of the test files
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench text_files.tcl]
source [file join $root bench ngspice.tcl]

# Empty run folder build/tests/NAME
# The test file's arguments go to tcltest here, after its tmpdir is set.
proc run_folder {name} {
    set run [file join $::root build tests $name]
    file delete -force $run
    # tcltest warns of files that appear in its temporary folder, so it gets one of its own.
    file mkdir [file join $run tcltest]
    tcltest::configure -tmpdir [file join $run tcltest] {*}$::argv
    return $run
}

# Write DIR/deck.spice from the caller's script and queue it
# A deck that cannot be written (no PDK_ROOT, say) becomes its run's result, so that only
# the tests of that run fail. By hand: cd DIR && ngspice -b deck.spice
proc queue_deck {name dir script} {
    if {[catch {uplevel 1 $script} text]} {
        elr::ngspice::record $name -1 "not started: $text"
        return
    }
    file mkdir $dir
    write_text [file join $dir deck.spice] $text
    elr::ngspice::queue $name $dir deck.spice
}

# Command run in dir, output in dir/log: {exit_status log_text}
# A tool that is not on PATH or cannot start is an error, and a non-zero exit is not.
proc run_logged {dir log args} {
    if {[auto_execok [lindex $args 0]] eq ""} { error "[lindex $args 0] is not on PATH" }
    set path [file join $dir $log]
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$args < /dev/null > $path 2>@1} result options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "[lindex $args 0] did not run: $result" }
        set status [lindex $code 2]
    }
    return [list $status [read_text $path]]
}

# Operating-point deck of one cell
# PHI sits at 0 V as in Wait, because with PHI at vdd the latch is bistable and .op may
# settle in a contended state.
proc op_deck {cell netlist ports corner what} {
    set vdd [dict get $corner vdd]
    set process [dict get $corner process]
    set lines [list "* $cell $what, at $process: operating point" \
        "* PHI at 0 V (Wait), each true input rail at vdd and its _N rail at 0 V"]
    # A netlist with no kit device skips the model library, which takes most of a run.
    if {[regexp -nocase {sky130_fd_pr__} [read_text $netlist]]} {
        lappend lines ".lib \"[elr::ngspice::library $process]\" $process"
    } else {
        lappend lines "* no kit device: no model library"
    }
    lappend lines ".include \"$netlist\"" ".temp [dict get $corner temp]" ""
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

# Faults of an op_deck run, and each port with no operating point
proc op_faults {result ports} {
    set faults [elr::ngspice::faults $result]
    foreach port $ports {
        if {![regexp -line "^\\s*[string tolower $port]\\s+\[-+0-9.e\]+\\s*\$" [lindex $result 1]]} {
            lappend faults "no operating point of node [string tolower $port]"
        }
    }
    return $faults
}
