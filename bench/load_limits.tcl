# Load limits of the PFAL gates from the sweep results

namespace eval elr::load_limits {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Bounds of a limit, as bench/load_sweep.tcl finds them
    variable bounds {found ceiling floor}
    # Frequency of max_capacitance and the signoff rows
    variable stated_mhz 100
}

foreach {command file} {::elr::correct::write bench/gen_correct.tcl ::elr::netlist::read_subckt bench/netlist.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::load_limits::root $file] }
}

# One sweep's folder, build/loads/CELL/CORNER/F/CLASS-RAIL
proc elr::load_limits::job_dir {cell corner f_mhz class rail} {
    return [file join build loads $cell $corner $f_mhz $class-$rail]
}

# Result file of every sweep
proc elr::load_limits::jobs {} {
    set jobs {}
    foreach cell [elr::correct::gates] {
        foreach corner [dict keys [elr::corners::table]] {
            foreach f_mhz [elr::load_value frequencies_mhz] {
                foreach class_rail [elr::correct::class_rails] {
                    lappend jobs [file join [job_dir $cell $corner $f_mhz {*}$class_rail] result.txt]
                }
            }
        }
    }
    return $jobs
}

# Limit of one sweep's result file: {limit_ff bound next_ff}
proc elr::load_limits::read_result {path cell corner f_mhz class rail} {
    variable bounds
    if {![file isfile $path]} { error "no sweep result $path (run make loads)" }
    set limits {}
    set probes 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^probe (\S+) fF: wrong (\d+), residual_pct (\S+)$} $line - load wrong residual]
                && [string is double -strict $load] && [string is double -strict $residual]} {
            incr probes
            continue
        }
        if {[catch {llength $line}] || [lindex $line 0] ne "limit" || [llength $line] != 9} {
            error "$path:$number: not a probe or limit line: '$line'"
        }
        lassign $line - got_cell got_corner got_f got_class got_rail limit bound next
        if {[list $got_cell $got_corner $got_f $got_class $got_rail] ne [list $cell $corner $f_mhz $class $rail]} {
            error "$path:$number: the limit of $got_cell $got_corner $got_f $got_class $got_rail, not of $cell $corner $f_mhz $class $rail"
        }
        if {![string is double -strict $limit] || $limit < 0 || $bound ni $bounds
                || ($next ne "" && ![string is double -strict $next])} {
            error "$path:$number: a limit line is 'limit ... FF BOUND NEXT', FF at least 0, BOUND one of $bounds: '$line'"
        }
        lappend limits [list $limit $bound $next]
    }
    if {[llength $limits] != 1} { error "$path: [llength $limits] limit lines, not 1" }
    if {!$probes} { error "$path: no probe line" }
    return [lindex $limits 0]
}

# Limits of a figures file's limit lines for the given cells, {cell corner f class rail} ->
# {limit bound ""}. The file keeps no next probe, so a floor cannot be kept.
proc elr::load_limits::kept {path cells} {
    variable bounds
    if {![file isfile $path]} { error "no figures file $path to keep limits from" }
    set kept {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![regexp {^limit } $line]} continue
        if {[llength $line] != 8} { error "$path:$number: a limit line is 'limit CELL CORNER F CLASS RAIL FF BOUND': '$line'" }
        lassign $line - cell corner f_mhz class rail limit bound
        if {$cell ni $cells} continue
        if {![string is double -strict $limit] || $limit < 0 || $bound ni $bounds} {
            error "$path:$number: a limit line is 'limit ... FF BOUND', FF at least 0, BOUND one of $bounds: '$line'"
        }
        if {$bound eq "floor"} { error "$path:$number: a floor cannot be kept without its sweep: '$line'" }
        dict set kept [list $cell $corner $f_mhz $class $rail] [list $limit $bound ""]
    }
    return $kept
}

# Every limit, {cell corner f class rail} -> {limit bound next}: from the sweeps in
# build/loads, or for the cells in keep from the limit lines of keep_path.
proc elr::load_limits::results {{keep {}} {keep_path ""}} {
    variable root
    set results {}
    set kept [expr {[llength $keep] ? [kept $keep_path $keep] : {}}]
    foreach cell $keep {
        if {$cell ni [elr::correct::gates]} { error "elr::load_limits: $cell, to keep, is not a PFAL gate" }
    }
    foreach cell [elr::correct::gates] {
        foreach corner [dict keys [elr::corners::table]] {
            foreach f_mhz [elr::load_value frequencies_mhz] {
                foreach class_rail [elr::correct::class_rails] {
                    set key [list $cell $corner $f_mhz {*}$class_rail]
                    if {$cell in $keep} {
                        if {![dict exists $kept $key]} { error "elr::load_limits: $keep_path has no limit of [join $key { }] to keep" }
                        dict set results $key [dict get $kept $key]
                        continue
                    }
                    set path [file join $root [job_dir $cell $corner $f_mhz {*}$class_rail] result.txt]
                    dict set results $key [read_result $path $cell $corner $f_mhz {*}$class_rail]
                }
            }
        }
    }
    return $results
}

# Class of a capacitor from an output pin to another pin
proc elr::load_limits::own_class {cell pin other} {
    set complement [expr {$pin eq "OUT" ? "OUT_N" : "OUT"}]
    set inputs {}
    foreach input [dict get [elr::correct::pins $cell] inputs] { lappend inputs $input ${input}_N }
    set other [string toupper $other]
    if {$other in {VGND VPWR}} { return ground }
    if {$other eq $complement} { return pair }
    if {$other eq "PHI"} { return phi_own }
    if {$other in $inputs} { return stage_before }
    return other
}

# Wiring capacitors of a cell, {A B fF} each
proc elr::load_limits::wiring {cell {netlist ""}} {
    variable root
    if {$netlist eq ""} { set netlist [file join $root build extracted $cell.spice] }
    set found {}
    foreach other [dict get [elr::netlist::read_subckt $netlist $cell] others] {
        lassign $other instance kind text
        if {![string match -nocase c* $instance]} continue
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != 4} { error "elr::load_limits: $netlist: '$text' is not 'C.. NODE NODE VALUE'" }
        lassign $words - a b value
        lappend found [list [string toupper $a] [string toupper $b] [expr {[elr::netlist::number $value] * 1e15}]]
    }
    return $found
}

# Own wiring capacitance per output pin and class, fF (pair under pin both)
# The deck holds it already, so the load check takes it off the extracted total.
proc elr::load_limits::own {cell {netlist ""}} {
    set own {}
    foreach capacitor [wiring $cell $netlist] {
        lassign $capacitor a b ff
        foreach {pin other} [list $a $b $b $a] {
            if {$pin ni {OUT OUT_N}} continue
            set class [own_class $cell $pin $other]
            set key [list [expr {$class eq "pair" ? "both" : $pin}] $class]
            if {![dict exists $own $key]} { dict set own $key 0.0 }
            dict set own $key [expr {[dict get $own $key] + $ff}]
        }
    }
    foreach pin {OUT OUT_N} {
        if {![dict exists $own [list $pin ground]]} { error "elr::load_limits: $cell has no wiring capacitance from $pin to a supply" }
    }
    # A rail-to-rail capacitor was met from both ends.
    if {[dict exists $own {both pair}]} { dict set own {both pair} [expr {[dict get $own {both pair}] / 2}] }
    return $own
}

# gate_ff_per_um of each corner from bench/gate_cap.sp
proc elr::load_limits::gate_caps {} {
    variable root
    set caps {}
    dict for {name corner} [elr::corners::table] {
        set dir [file join $root build loads gate_cap $name]
        file mkdir $dir
        set process [dict get $corner process]
        write_text [file join $dir corner.sp] ".lib \"[elr::ngspice::library $process]\" $process\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
        elr::ngspice::queue gate_cap_$name $dir [file join $root bench gate_cap.sp]
    }
    foreach name [dict keys [elr::corners::table]] {
        set result [elr::ngspice::result gate_cap_$name]
        set faults [elr::ngspice::faults $result]
        if {[llength $faults]} { error "bench/gate_cap.sp at $name: [join $faults {; }]" }
        if {![regexp -line {^gate_ff_per_um\s*=\s*(\S+)} [lindex $result 1] - value] || ![string is double -strict $value]} {
            error "bench/gate_cap.sp at $name printed no gate_ff_per_um"
        }
        dict set caps $name $value
    }
    return $caps
}

# Ground load of the deck's fan-out buffer on each rail, fF
# It is the buffer's input A, its transistor gate and its wiring from A to the supplies.
proc elr::load_limits::deck_fanout {cell gate_ff_per_um {netlist ""}} {
    set wiring 0.0
    foreach capacitor [wiring [elr::correct::buffer $cell] $netlist] {
        lassign $capacitor a b ff
        if {"A" in [list $a $b] && ($a in {VGND VPWR} || $b in {VGND VPWR})} {
            set wiring [expr {$wiring + $ff}]
        }
    }
    return [expr {[elr::tech nfet_width] * $gate_ff_per_um + $wiring}]
}

# Limit as the tables show it
# A floor with next 0 failed at 0 fF. Any other floor passed at 0 fF and failed down to the
# least probe, next.
proc elr::load_limits::shown {limit bound next} {
    switch -- $bound {
        ceiling { return "≥ [format %.3g $limit]" }
        floor   { return [expr {$next == 0 ? "fails at 0" : "< [format %.3g $next]"}] }
        default { return [format %.3g $limit] }
    }
}

# Figures file
# max_capacitance is the lesser ground limit at stated_mhz, of the rail alone or both rails,
# plus the deck fan-out.
proc elr::load_limits::figures_text {results own gate_caps fanouts run} {
    variable stated_mhz
    set lines [list "# Load limits of the PFAL gates (architecture section 6): fF added beyond fan-out 1," \
        "# generated by bench/load_limits.tcl from the sweeps of bench/load_sweep.tcl (make loads);" \
        "# not written by hand. Run: $run" \
        "# gate_ff_per_um CORNER FF | deck_fanout CELL CORNER FF | own CELL RAIL CLASS FF" \
        "# limit CELL CORNER F_MHZ CLASS RAIL FF BOUND | max_capacitance CELL CORNER RAIL FF"]
    dict for {corner value} $gate_caps { lappend lines [list gate_ff_per_um $corner [format %.4g $value]] }
    dict for {cell table} $fanouts {
        dict for {corner value} $table { lappend lines [list deck_fanout $cell $corner [format %.4g $value]] }
    }
    # Capacitance of class other is not judged, so it is not written.
    dict for {cell table} $own {
        dict for {key value} $table {
            if {[lindex $key 1] eq "other"} continue
            lappend lines [list own $cell {*}$key [format %.4g $value]]
        }
    }
    dict for {key result} $results {
        lassign $result limit bound
        lappend lines [list limit {*}$key [format %.3g $limit] $bound]
    }
    foreach cell [lsort -unique [lmap key [dict keys $results] {lindex $key 0}]] {
        if {![dict exists $fanouts $cell]} { error "elr::load_limits: no deck fan-out of $cell" }
        dict for {corner fanout} [dict get $fanouts $cell] {
            set both [lindex [dict get $results [list $cell $corner $stated_mhz ground_both both]] 0]
            foreach rail {OUT OUT_N} {
                set alone [lindex [dict get $results [list $cell $corner $stated_mhz ground $rail]] 0]
                lappend lines [list max_capacitance $cell $corner $rail \
                    [format %.3g [expr {min($alone, $both) + $fanout}]]]
            }
        }
    }
    return [join $lines \n]\n
}

# Signoff rows of the stated limits
# Each gate and corner gets one load-deck run, every class on its own copy at its limit,
# judged on wrong and on residual_pct.
proc elr::load_limits::rows_text {results run} {
    variable stated_mhz
    set lines [list "# Stated load limits at $stated_mhz MHz (docs/loads.md), signed off on each gate's load deck" \
        "# (architecture section 6): every class on a chain copy of its own, at its stated load." \
        "# Generated by bench/load_limits.tcl from the sweeps of make loads; not written by hand." \
        "# Run: $run"]
    foreach cell [lsort -unique [lmap key [dict keys $results] {lindex $key 0}]] {
        set bench [elr::correct::bench_name $cell load]
        foreach corner [dict keys [elr::corners::table]] {
            set at {}
            foreach class_rail [elr::correct::class_rails] {
                set load [list {*}$class_rail 0]
                set parameter [elr::correct::load_tag $load]
                lassign [dict get $results [list $cell $corner $stated_mhz {*}$class_rail]] limit
                lappend at "$parameter = [format %.3g $limit]"
            }
            foreach {figure kind bar unit} {wrong max 0 outputs residual_pct max 5 "% of VCLK"} {
                lappend lines "" "\[\[spec\]\]" "name = \"${bench}_${figure}_$corner\"" \
                    "figure = \"$bench.$figure\"" "$kind = $bar" "unit = \"$unit\"" \
                    "corners = \[\"$corner\"\]" \
                    "reason = \"each corner has its own stated limits, so a row holds one corner's\"" \
                    "about = \"the $corner limits of $cell at $stated_mhz MHz, each class on its own copy\"" \
                    "at = {[join $at {, }]}"
            }
        }
    }
    return [join $lines \n]\n
}

# Tables of docs/loads.md, one per gate
proc elr::load_limits::tables_text {results run} {
    set corners [dict keys [elr::corners::table]]
    set frequencies [elr::load_value frequencies_mhz]
    set lines [list "<!-- tables: generated by bench/load_limits.tcl -->" "" \
        "Added load in fF beyond fan-out 1, from $run."]
    foreach cell [lsort -unique [lmap key [dict keys $results] {lindex $key 0}]] {
        set header "| class | rail |"
        set rule "|---|---|"
        foreach corner $corners {
            foreach f $frequencies { append header " $corner $f MHz |"; append rule "---|" }
        }
        lappend lines "" "### $cell" "" $header $rule
        foreach class_rail [elr::correct::class_rails] {
            set row "| [join $class_rail { | }] |"
            foreach corner $corners {
                foreach f $frequencies {
                    lassign [dict get $results [list $cell $corner $f {*}$class_rail]] limit bound next
                    append row " [shown $limit $bound $next] |"
                }
            }
            lappend lines $row
        }
    }
    lappend lines "" "<!-- tables end -->"
    return [join $lines \n]\n
}

# Tables between the markers of docs/loads.md, or at its end
proc elr::load_limits::update_doc {path tables} {
    set text [expr {[file isfile $path] ? [read_text $path] : "# Load limits\n"}]
    if {[regexp -indices {<!-- tables: .*?<!-- tables end -->} $text span]} {
        set text [string replace $text {*}$span [string trimright $tables]]
    } else {
        append text \n$tables
    }
    write_text $path [string trimright $text]\n
}

# All three outputs of one run; the cells in keep keep their limits from tech/load_limits.txt
proc elr::load_limits::write {run {keep {}}} {
    variable root
    set results [results $keep [file join $root tech load_limits.txt]]
    set own {}
    foreach cell [elr::correct::gates] { dict set own $cell [own $cell] }
    set gate_caps [gate_caps]
    set fanouts {}
    foreach cell [elr::correct::gates] {
        dict set fanouts $cell [dict map {corner value} $gate_caps { deck_fanout $cell $value }]
    }
    write_text [file join $root tech load_limits.txt] [figures_text $results $own $gate_caps $fanouts $run]
    write_text [file join $root signoff load_limits.toml] [rows_text $results $run]
    update_doc [file join $root docs loads.md] [tables_text $results $run]
}

# jobs lists the result files that make loads builds. write RUN writes tech/load_limits.txt,
# signoff/load_limits.toml and the tables of docs/loads.md from build/loads, and RUN names
# the run (commit, date, machine); --keep CELL... keeps those cells' limits from the
# committed tech/load_limits.txt, where only the other cells were swept again.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        jobs    { puts [join [elr::load_limits::jobs] " "] }
        write   {
            if {[llength $argv] < 2 || ([llength $argv] > 2 && [lindex $argv 2] ne "--keep")} {
                puts stderr "usage: tclsh bench/load_limits.tcl write RUN ?--keep CELL ...?"
                exit 2
            }
            if {[catch {elr::load_limits::write [lindex $argv 1] [lrange $argv 3 end]} message]} {
                puts stderr "load_limits: $message"
                exit 1
            }
        }
        default { puts stderr "usage: tclsh bench/load_limits.tcl jobs | write RUN ?--keep CELL ...?"; exit 2 }
    }
}
