# The load limits of the PFAL gates from the sweep's results (architecture section 6).
# Run: tclsh bench/load_limits.tcl jobs           the result files `make loads` builds
#      tclsh bench/load_limits.tcl write RUN      tech/load_limits.txt and docs/loads.md's
#                                                 tables from build/loads (RUN names the run)

namespace eval elr::load_limits {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach {command file} {::elr::correct::write bench/gen_correct.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::load_limits::root $file] }
}

# The PFAL gates, by their layout files.
proc elr::load_limits::gates {} {
    variable root
    return [lsort [lmap path [glob -directory [file join $root layout] elr_pfal_*.tcl] {file rootname [file tail $path]}]]
}

# Each load class on each rail it applies to: {class rail}.
proc elr::load_limits::class_rails {} {
    set found {}
    dict for {class on} $::elr::correct::load_classes {
        foreach rail [expr {[lindex $on 0] eq "both" ? "both" : {OUT OUT_N}}] {
            lappend found [list $class $rail]
        }
    }
    return $found
}

# One sweep's folder under build/loads: CELL/CORNER/F/CLASS-RAIL.
proc elr::load_limits::job_dir {cell corner f_mhz class rail} {
    return [file join build loads $cell $corner $f_mhz $class-$rail]
}

proc elr::load_limits::jobs {} {
    set jobs {}
    foreach cell [gates] {
        foreach corner [dict keys [elr::corners::table]] {
            foreach f_mhz [elr::load_value frequencies_mhz] {
                foreach class_rail [class_rails] {
                    lappend jobs [file join [job_dir $cell $corner $f_mhz {*}$class_rail] result.txt]
                }
            }
        }
    }
    return $jobs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        jobs    { puts [join [elr::load_limits::jobs] " "] }
        default { puts stderr "usage: tclsh bench/load_limits.tcl jobs | write RUN"; exit 2 }
    }
}
