# The load probe's decisions, kept apart from its ngspice runs (bench/probe_load.tcl)
# so that tests can give them small files.
#   elr::probe_load::residual_limit ?PATH?           -> max of correct_buf_1.residual_pct, % of VCLK
#   elr::probe_load::wire_cap_ff NETLIST CELL NODE   -> sum of CELL's Cw lines that touch NODE, fF
#   elr::probe_load::deck_loads DECK                 -> the CLs (fF) of the deck's `foreach cl_ff` line
#   elr::probe_load::points LOG                      -> {CL wrong residual_pct} of each point line
#   elr::probe_load::judge POINTS LIMIT              -> dict: rows largest_pass first_fail passes_above
#   elr::probe_load::corner_verdict RESULT LOADS LIMIT -> judge's dict for one run's {status log}
#   elr::probe_load::report CORNERS RESULTS LOADS LIMIT -> dict: lines first_fail no_result
# A missing, truncated or garbled input is a Tcl error naming it, never a 0 or a pass.

namespace eval elr::probe_load {
    variable here [file dirname [file normalize [info script]]]
    # The row of the locked specification whose max the probe judges the residual by.
    variable residual_figure correct_buf_1.residual_pct
    # A figure as ngspice's echo and the deck write it; nan and inf are not figures.
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

namespace eval elr::probe_load {
    foreach {command file} {::read_text text_files.tcl ::elr::spec::max spec_limits.tcl
            ::elr::netlist::read_subckt netlist.tcl ::elr::ngspice::faults ngspice.tcl} {
        if {[info commands $command] eq ""} {
            uplevel #0 [list source [file join $here $file]]
        }
    }
    unset command file
}

proc elr::probe_load::residual_limit {{path ""}} {
    variable residual_figure
    return [elr::spec::max $residual_figure $path]
}

# A node with no Cw line is an error: the extraction did not see it, which is not 0 fF.
proc elr::probe_load::wire_cap_ff {netlist cell node} {
    set sum 0.0
    set found 0
    foreach other [dict get [elr::netlist::read_subckt $netlist $cell] others] {
        lassign $other instance kind text
        if {![string match -nocase cw* $instance]} continue
        set words [regexp -all -inline {\S+} $text]
        if {[llength $words] != 4} {
            error "elr::probe_load: $netlist: $instance is not 'Cw.. NODE NODE VALUE': $text"
        }
        lassign $words - a b value
        if {[catch {elr::netlist::number $value} farads]} {
            error "elr::probe_load: $netlist: $instance: $farads"
        }
        # SPICE node names ignore case.
        if {[string equal -nocase $a $node] || [string equal -nocase $b $node]} {
            set sum [expr {$sum + $farads}]
            incr found
        }
    }
    if {!$found} {
        error "elr::probe_load: $netlist: .subckt $cell has no Cw line on node $node"
    }
    return [expr {$sum * 1e15}]
}

# The loads the deck sweeps, as written; a point of the log must exist for each.
proc elr::probe_load::deck_loads {deck} {
    variable number_pattern
    if {![file isfile $deck]} {
        error "elr::probe_load: no deck $deck"
    }
    set found [regexp -all -inline -line {^\s*foreach\s+cl_ff\s+(.*)$} [read_text $deck]]
    if {[llength $found] != 2} {
        error "elr::probe_load: $deck has [expr {[llength $found] / 2}] 'foreach cl_ff' lines, not one"
    }
    set loads [regexp -all -inline {\S+} [lindex $found 1]]
    if {![llength $loads]} {
        error "elr::probe_load: $deck: 'foreach cl_ff' names no load"
    }
    foreach cl $loads {
        if {![regexp $number_pattern $cl]} {
            error "elr::probe_load: $deck: load '$cl' is not a number"
        }
    }
    foreach cl $loads {
        if {[llength [lsearch -all -real $loads $cl]] > 1} {
            error "elr::probe_load: $deck: load $cl is swept twice"
        }
    }
    return $loads
}

# Every line that starts with the word point must be a whole judged point.
proc elr::probe_load::points {log} {
    variable number_pattern
    set points {}
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![regexp {^\s*point\y} $line]} continue
        if {![regexp {^point CL_fF = (\S+) vclk = \S+ wrong = (\S+) residual_pct = (\S+)$} \
                    $line - cl wrong residual]
                || ![regexp $number_pattern $cl] || ![regexp {^(0|[1-9][0-9]*)$} $wrong]
                || ![regexp $number_pattern $residual]} {
            error "elr::probe_load: log line $number is not a judged point: $line"
        }
        lappend points [list $cl $wrong $residual]
    }
    return $points
}

# A point passes with no wrong output and a residual at or below the limit.
# The largest passing CL is the largest CL that passes with every smaller CL; the first
# failing CL is the smallest CL that fails. Both are "none" where no such CL exists.
# passes_above lists the CLs that pass above the first failing one (a non-monotonic sweep).
# rows holds {CL wrong residual_pct pass} by CL, whatever order the points came in.
proc elr::probe_load::judge {points limit} {
    variable number_pattern
    if {![regexp $number_pattern $limit]} {
        error "elr::probe_load: residual limit '$limit' is not a number"
    }
    if {![llength $points]} {
        error "elr::probe_load: no judged point"
    }
    set rows {}
    set largest_pass none
    set first_fail none
    set passes_above {}
    set previous {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point cl wrong residual
        if {$previous ne "" && $cl == $previous} {
            error "elr::probe_load: two points at CL = $cl fF"
        }
        set previous $cl
        set pass [expr {$wrong == 0 && $residual <= $limit}]
        lappend rows [list $cl $wrong $residual $pass]
        if {!$pass && $first_fail eq "none"} {
            set first_fail $cl
        } elseif {$pass && $first_fail eq "none"} {
            set largest_pass $cl
        } elseif {$pass} {
            lappend passes_above $cl
        }
    }
    return [dict create rows $rows largest_pass $largest_pass first_fail $first_fail \
        passes_above $passes_above]
}

# Any fault of the run voids it, as does a load of the deck with no point or a point
# at a load the deck does not sweep.
proc elr::probe_load::corner_verdict {result loads limit} {
    set faults [elr::ngspice::faults $result]
    if {[llength $faults]} {
        error "ngspice failed: [join $faults {; }]"
    }
    set points [points [lindex $result 1]]
    if {![llength $points]} {
        error "no judged point"
    }
    set judged [lmap point $points {lindex $point 0}]
    foreach cl $loads {
        if {[lsearch -real $judged $cl] < 0} {
            error "no point at CL = $cl fF (of [llength $loads] loads, [llength $points] points)"
        }
    }
    foreach cl $judged {
        if {[lsearch -real $loads $cl] < 0} {
            error "a point at CL = $cl fF, which the deck does not sweep"
        }
    }
    return [judge $points $limit]
}

# CORNERS: the corners of the locked specification, in order; RESULTS: name -> {status log}
# of each run there is. lines holds each corner's table and verdict, or why it has none;
# first_fail: name -> first failing CL of each judged corner; no_result: name -> why.
proc elr::probe_load::report {corners results loads limit} {
    set lines {}
    set first_fail {}
    set no_result {}
    foreach name $corners {
        if {![dict exists $results $name]} {
            set why "did not run"
        } elseif {[catch {corner_verdict [dict get $results $name] $loads $limit} verdict]} {
            set why $verdict
        } else {
            foreach row [dict get $verdict rows] {
                lassign $row cl wrong residual pass
                lappend lines [format "%-3s CL = %5s fF  wrong = %d  residual_pct = %7.3f  %s" \
                    $name $cl $wrong $residual [expr {$pass ? "pass" : "FAIL"}]]
            }
            lappend lines "$name: largest CL that passes = [with_unit [dict get $verdict largest_pass]];\
                first failing CL = [with_unit [dict get $verdict first_fail]]"
            if {[llength [dict get $verdict passes_above]]} {
                lappend lines "$name: non-monotonic: passes again above the first failing CL, at\
                    [join [dict get $verdict passes_above] {, }] fF"
            }
            lappend lines ""
            dict set first_fail $name [dict get $verdict first_fail]
            continue
        }
        lappend lines "$name: no result: $why" ""
        dict set no_result $name $why
    }
    return [dict create lines $lines first_fail $first_fail no_result $no_result]
}

proc elr::probe_load::with_unit {cl} {
    return [expr {$cl eq "none" ? "none" : "$cl fF"}]
}
