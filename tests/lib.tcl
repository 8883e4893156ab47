# What the test files share. Each one starts with
#   source [file join [file dirname [file normalize [info script]]] lib.tcl]
# and gets tcltest, root (the repository), read_text and write_text, the ngspice runner
# of bench/ngspice.tcl, and:
#   run_folder NAME                -> build/tests/NAME, emptied, with tcltest's own tmpdir
#   queue_deck NAME DIR SCRIPT     -> writes SCRIPT's result as DIR/deck.spice and queues it
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench text_files.tcl]
source [file join $root bench ngspice.tcl]

# The test file's arguments go to tcltest here, after its tmpdir is set.
proc run_folder {name} {
    set run [file join $::root build tests $name]
    file delete -force $run
    # tcltest warns of files that appear in its temporary folder: give it one of its own.
    file mkdir [file join $run tcltest]
    tcltest::configure -tmpdir [file join $run tcltest] {*}$::argv
    return $run
}

# SCRIPT runs in the caller and returns the deck's text. A deck that cannot be written
# (no PDK_ROOT, say) becomes its run's result, so that only the tests of that run fail.
# Each deck runs by hand as well: cd DIR && ngspice -b deck.spice
proc queue_deck {name dir script} {
    if {[catch {uplevel 1 $script} text]} {
        elr::ngspice::record $name -1 "not started: $text"
        return
    }
    file mkdir $dir
    write_text [file join $dir deck.spice] $text
    elr::ngspice::queue $name $dir deck.spice
}
