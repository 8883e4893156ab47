# Magic build of one slice array
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
# make runs magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/slices/build.tcl, with
# ELR_SLICE (slice name) and ELR_BUILD (output folder, which already holds the cells' GDS).
foreach var {ELR_SLICE ELR_BUILD} {
    if {![info exists ::env($var)]} { puts stderr "layout/slices/build.tcl: $var is not set"; exit 2 }
}
namespace eval elr { variable builddir $::env(ELR_BUILD) }
# Any error in the drawing ends Magic with a non-zero status.
if {[catch {
    source $root/tech/elramp.tcl
    source $root/layout/template.tcl
    source $root/layout/devices.tcl
    source $root/layout/lef_rewrite.tcl
    source $root/layout/slices/array.tcl
    source $root/layout/slices/$::env(ELR_SLICE).tcl
} err]} {
    puts stderr "layout/slices/build.tcl: $::env(ELR_SLICE): $err"
    exit 1
}
exit 0
