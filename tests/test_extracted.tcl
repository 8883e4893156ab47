# The netlists that `signoff extract` wrote in build/extracted/: each cell's
# transistor count and every device's kind and size (bench/netlist.tcl), its
# port order against the schematic, and a tt .op in ngspice with no error.
# This test does not build them: `make all` does.
# Run: tclsh tests/test_extracted.tcl   (needs PDK_ROOT and ngspice on PATH)
# Each deck runs by hand: cd build/tests/extracted/CELL && ngspice -b deck.spice
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set extracted [file join $root build extracted]
set run [file join $root build tests extracted]
file delete -force $run
# tcltest warns of files that appear in its temporary folder: give it one of its own.
file mkdir [file join $run tcltest]
tcltest::configure -tmpdir [file join $run tcltest] {*}$argv

source [file join $root tech elramp.tcl]
source [file join $root bench netlist.tcl]

set transistors {
    elr_pfal_buf_1  6
    elr_pfal_and2_1 8
    elr_pfal_xor2_1 12
    elr_tap_2       0
}
# At most this many ngspice runs at once.
set ngspice_slots 2

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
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

# vdd and temp of the tt corner, from the locked specification.
proc tt_corner {} {
    set path [file join $::root signoff elramp.limits.toml]
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} [read_text $path]] {
        if {[regexp -line {^name\s*=\s*"tt"\s*$} $block]
                && [regexp -line {^vdd\s*=\s*([0-9.]+)\s*$} $block - vdd]
                && [regexp -line {^temp\s*=\s*(-?[0-9.]+)\s*$} $block - temp]} {
            return [dict create vdd $vdd temp $temp]
        }
    }
    error "no tt corner with vdd and temp in $path"
}
set corner [tt_corner]

# The kit's combined model library; its tt section is the typical corner.
proc model_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "no model library at $library"
    }
    if {![regexp -line {^\.lib tt\s*$} [read_text $library]]} {
        error "$library has no section tt"
    }
    return $library
}

# The deck: the extracted cell with its ports, in the schematic's order, on
# sources. PHI sits at 0 V as in Wait: with PHI held at vdd the latch is
# bistable and .op may settle in a contended state. The levels are the
# transient benches' business; this run shows that every device finds a model.
proc deck_text {cell ports} {
    set vdd [dict get $::corner vdd]
    set lines [list "* $cell as extracted, at tt: operating point" \
        "* PHI at 0 V (Wait), each true input rail at vdd and its _N rail at 0 V" \
        ".lib \"[model_library]\" tt" \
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

# Writes the deck into the cell's run folder and starts ngspice on it, one
# thread, in the background.
proc ngspice_start {cell ports} {
    set dir [file join $::run $cell]
    file mkdir $dir
    write_text [file join $dir deck.spice] [deck_text $cell $ports]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    # ngspice reads .spiceinit from its working folder: the run folder has none.
    set here [pwd]
    cd $dir
    set chan [open |[list ngspice -b deck.spice >& ngspice.log] w]
    cd $here
    return [list $chan $dir]
}

# {status log} of a started run.
proc ngspice_wait {started} {
    lassign $started chan dir
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [read_text [file join $dir ngspice.log]]]
}

# Runs are queued and started with at most ngspice_slots at once; a result is
# waited for in its test, oldest run first.
set queue {}
set running {}
set results {}
proc queue_run {cell ports} {
    lappend ::queue [list $cell $ports]
    fill_slots
}
proc fill_slots {} {
    while {[llength $::running] < $::ngspice_slots && [llength $::queue]} {
        lassign [lindex $::queue 0] cell ports
        set ::queue [lrange $::queue 1 end]
        if {[catch {ngspice_start $cell $ports} started]} {
            dict set ::results $cell [list -1 "not started: $started"]
        } else {
            lappend ::running [list $cell $started]
        }
    }
}
proc result_of {cell} {
    while {![dict exists $::results $cell]} {
        if {![llength $::running]} {
            error "no ngspice run for $cell"
        }
        lassign [lindex $::running 0] oldest started
        set ::running [lrange $::running 1 end]
        dict set ::results $oldest [ngspice_wait $started]
        fill_slots
    }
    return [dict get $::results $cell]
}

# Each error ngspice reported, a non-zero exit, and each port with no
# operating point (a deck that did not run). The device listing's
# "<<NAN, error = 7>>" marks a figure the model does not define, not an error.
proc ngspice_faults {result ports} {
    lassign $result status log
    set faults {}
    if {$status != 0} {
        lappend faults "ngspice exited with $status"
    }
    foreach line [split $log \n] {
        set line [regsub -all {<<NAN, error = [0-9]+>>} $line ""]
        if {[regexp -nocase {\yerror\y|^\s*(fatal|warning)\y|could not find a valid modelname|simulation interrupted|not started} $line]} {
            lappend faults [string trim $line]
        }
    }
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
        queue_run $cell [dict get $ports $cell]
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
        ngspice_faults [result_of $cell] [dict get $ports $cell]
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
