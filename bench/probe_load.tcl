# Runs bench/probe_load_buf.sp at each corner of the locked specification and writes
# build/probe_load/result.txt: per corner and CL, wrong and residual_pct; the largest passing CL.
# The decisions are bench/probe_load_verdict.tcl's. A corner of the specification with no
# result (not run, ngspice fault, no or garbled point) makes the probe exit 1, after the rest.
# Run: tclsh bench/probe_load.tcl   (needs PDK_ROOT, ngspice on PATH and `make all` done)

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root bench probe_load_buf.sp]
set cell elr_pfal_buf_1
set netlist [file join $root build extracted $cell.spice]
set out [file join $root build probe_load]
# The case under test: the gate fails at about this added load (fF) at ss.
set claimed_fail_ff 10

source [file join $root bench text_files.tcl]
source [file join $root bench corners.tcl]
source [file join $root bench ngspice.tcl]
source [file join $root bench probe_load_verdict.tcl]

if {![file isfile $netlist]} {
    error "no extracted netlist at $netlist: run make all"
}
# Inputs first: a limit, a load list or a node that cannot be read stops the probe before any run.
set residual_limit [elr::probe_load::residual_limit]
set loads [elr::probe_load::deck_loads $deck]
set wire_out [elr::probe_load::wire_cap_ff $netlist $cell OUT]
set wire_out_n [elr::probe_load::wire_cap_ff $netlist $cell OUT_N]

# One folder per corner holding its corner.sp; bench/ngspice.tcl runs two at once, one thread each.
set corners [elr::corners::table]
if {![dict size $corners]} {
    error "no corner in the locked specification"
}
file mkdir $out
dict for {name corner} $corners {
    foreach key {process vdd temp} { set $key [dict get $corner $key] }
    set dir [file join $out $name]
    file mkdir $dir
    # A corner whose corner.sp cannot be written gets that as its result, and no verdict.
    if {[catch {elr::ngspice::library $process} library]} {
        elr::ngspice::record $name -1 "not started: $library"
        continue
    }
    write_text [file join $dir corner.sp] ".lib \"$library\" $process\n.temp $temp\n.param vdd=$vdd\n"
    elr::ngspice::queue $name $dir $deck
}
set results {}
foreach name [dict keys $corners] {
    dict set results $name [elr::ngspice::result $name]
}

set report [elr::probe_load::report [dict keys $corners] $results $loads $residual_limit]
set lines [list "probe_load: $cell (extracted), stage 3 of a four-phase chain at f_CLK = 100 MHz," \
    "CL from each of its rails to VGND; judged in Hold (wrong: a rail on the wrong side of VCLK/2" \
    "at mid-Hold; residual_pct: the low rail's highest level over the middle 80 % of Hold, limit $residual_limit %)." \
    [format "extracted wiring capacitance on OUT: %.3f fF, on OUT_N: %.3f fF (sum of Cw lines)" \
        $wire_out $wire_out_n] ""]
lappend lines {*}[dict get $report lines]
set first_fail [dict get $report first_fail]
set claim "case 'fails at about $claimed_fail_ff fF added load at ss'"
if {[dict exists $first_fail ss]} {
    set ss_fail [dict get $first_fail ss]
    set holds [expr {$ss_fail ne "none" && $ss_fail <= $claimed_fail_ff}]
    lappend lines "$claim: [expr {$holds ? "holds" : "does not hold"}]"
} else {
    lappend lines "$claim: not decided, no result at ss"
}
set no_result [dict get $report no_result]
if {[dict size $no_result]} {
    lappend lines "" "probe_load: no result at [join [dict keys $no_result] {, }];\
        logs under $out/<corner>/ngspice.log"
}
write_text [file join $out result.txt] [join $lines \n]\n
puts [join $lines \n]
exit [expr {[dict size $no_result] > 0}]
