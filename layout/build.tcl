# Build one cell in Magic: elramp template and procedures, then the cell's own file.
# Run by `make` as: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/build.tcl
# with ELR_CELL (cell name) and ELR_BUILD (output folder) in the environment.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach var {ELR_CELL ELR_BUILD} {
    if {![info exists ::env($var)]} { puts stderr "layout/build.tcl: $var is not set"; exit 2 }
}
namespace eval elr { variable builddir $::env(ELR_BUILD) }
# Any error, in the drawing or in the report, ends Magic with a non-zero status.
if {[catch {
    source $root/tech/elramp.tcl
    source $root/layout/template.tcl
    source $root/layout/devices.tcl
    source $root/layout/pfal.tcl
    source $root/layout/lef_rewrite.tcl
    source $root/layout/$::env(ELR_CELL).tcl

    # Magic's own DRC count, written for a quick look; signoff's drc is the judge.
    drc check
    drc catchup
    set count [drc listall count total]
    set why [drc listall why]
    # DRC boxes come in internal units; turn them into um for the report.
    box 0um 0um 1um 1um
    set per_um [lindex [box values] 2]
    file mkdir $elr::builddir/drc
    set f [open $elr::builddir/drc/$::env(ELR_CELL).txt w]
    puts $f "cell $::env(ELR_CELL) magic_drc_errors $count"
    foreach {msg boxes} $why {
        set um {}
        foreach b [lrange $boxes 0 5] { lappend um [lmap v $b {format %.3f [expr {double($v) / $per_um}]}] }
        puts $f "$msg: [llength $boxes]: $um"
    }
    close $f
    puts "$::env(ELR_CELL): magic drc $count"
} err]} {
    puts stderr "layout/build.tcl: $::env(ELR_CELL): $err"
    exit 1
}
exit 0
