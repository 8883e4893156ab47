# Magic build of one cell
set root [file dirname [file dirname [file normalize [info script]]]]
# make runs magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/build.tcl, with
# ELR_CELL (cell name) and ELR_BUILD (output folder) set.
foreach var {ELR_CELL ELR_BUILD} {
    if {![info exists ::env($var)]} { puts stderr "layout/build.tcl: $var is not set"; exit 2 }
}
namespace eval elr { variable builddir $::env(ELR_BUILD) }
# Any error in the drawing ends Magic with a non-zero status.
if {[catch {
    source $root/tech/elramp.tcl
    source $root/layout/template.tcl
    source $root/layout/devices.tcl
    source $root/layout/pfal.tcl
    source $root/layout/lef_rewrite.tcl
    source $root/layout/$::env(ELR_CELL).tcl
} err]} {
    puts stderr "layout/build.tcl: $::env(ELR_CELL): $err"
    exit 1
}
exit 0
