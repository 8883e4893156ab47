# Runs bench/probe_load_buf.sp at each corner of the locked specification and writes
# build/probe_load/result.txt: per corner and CL, wrong and residual_pct; the largest passing CL.
# Run: tclsh bench/probe_load.tcl   (needs PDK_ROOT, ngspice on PATH and `make all` done)

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root bench probe_load_buf.sp]
set netlist [file join $root build extracted elr_pfal_buf_1.spice]
set out [file join $root build probe_load]
# The §7.1 limit on the rail that should be low, % of VCLK.
set residual_limit 5
# The case under test: the gate fails at about this added load (fF) at ss.
set claimed_fail_ff 10

source [file join $root bench text_files.tcl]
source [file join $root bench corners.tcl]
source [file join $root bench ngspice.tcl]

# Sum of the extracted wiring capacitances (Cw lines) that touch a node, in fF.
proc wire_cap_ff {node} {
    set sum 0.0
    foreach line [split [read_text $::netlist] \n] {
        if {[regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - a b value] && $node in [list $a $b]} {
            set sum [expr {$sum + $value}]
        }
    }
    return [expr {$sum * 1e15}]
}

if {![file isfile $netlist]} {
    error "no extracted netlist at $netlist: run make all"
}

# One folder per corner holding its corner.sp; bench/ngspice.tcl runs two at once, one thread each.
set corners [elr::corners::table]
dict for {name corner} $corners {
    foreach key {process vdd temp} { set $key [dict get $corner $key] }
    set dir [file join $out $name]
    file mkdir $dir
    write_text [file join $dir corner.sp] \
        ".lib \"[elr::ngspice::library $process]\" $process\n.temp $temp\n.param vdd=$vdd\n"
    elr::ngspice::queue $name $dir $deck
}

set lines [list "probe_load: elr_pfal_buf_1 (extracted), stage 3 of a four-phase chain at f_CLK = 100 MHz," \
    "CL from each of its rails to VGND; judged in Hold (wrong: a rail on the wrong side of VCLK/2" \
    "at mid-Hold; residual_pct: the low rail's highest level over the middle 80 % of Hold, limit $residual_limit %)." \
    [format "extracted wiring capacitance on OUT: %.3f fF, on OUT_N: %.3f fF (sum of Cw lines)" \
        [wire_cap_ff OUT] [wire_cap_ff OUT_N]] ""]
foreach name [dict keys $corners] {
    set dir [file join $out $name]
    set result [elr::ngspice::result $name]
    lassign $result status log
    # Any error or warning line voids the corner, not only a non-zero exit.
    set faults [elr::ngspice::faults $result]
    if {[llength $faults]} {
        error "ngspice failed at $name: [join $faults {; }] (see $dir/ngspice.log)"
    }
    set points [regexp -all -inline -line \
        {^point CL_fF = (\S+) vclk = \S+ wrong = (\S+) residual_pct = (\S+)$} $log]
    if {![llength $points]} {
        error "no judged point at $name (see $dir/ngspice.log)"
    }
    set largest_pass none
    set first_fail none
    foreach {- cl wrong residual} $points {
        set pass [expr {$wrong == 0 && $residual <= $residual_limit}]
        lappend lines [format "%-3s CL = %5s fF  wrong = %d  residual_pct = %7.3f  %s" \
            $name $cl [expr {int($wrong)}] $residual [expr {$pass ? "pass" : "FAIL"}]]
        if {$pass && $first_fail eq "none"} {
            set largest_pass $cl
        } elseif {!$pass && $first_fail eq "none"} {
            set first_fail $cl
        }
    }
    lappend lines "$name: largest CL that passes = $largest_pass fF; first failing CL = $first_fail fF" ""
    set first_fail_at($name) $first_fail
}
if {[info exists first_fail_at(ss)]} {
    set holds [expr {$first_fail_at(ss) ne "none" && $first_fail_at(ss) <= $claimed_fail_ff}]
    lappend lines "case 'fails at about $claimed_fail_ff fF added load at ss': [expr {$holds ? "holds" : "does not hold"}]"
}
write_text [file join $out result.txt] [join $lines \n]\n
puts [join $lines \n]
