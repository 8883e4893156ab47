# Batch ngspice runs of the benches and tests

namespace eval elr::ngspice {
    # Runs at once, one thread each
    variable slots 2
    # Queued runs {name dir deck}, oldest first
    variable waiting {}
    # Started runs {name {chan dir}}, oldest first
    variable running {}
    # Results, name -> {status log}
    variable results {}
}

if {[info commands ::read_text] eq ""} {
    source [file join [file dirname [file normalize [info script]]] text_files.tcl]
}

# Kit's combined model library, holding section
proc elr::ngspice::library {section} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "elr::ngspice: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "elr::ngspice: no model library at $library"
    }
    if {![regexp -line "^\\.lib\\s+[regsub -all {\W} $section {\\&}]\\s*\$" [read_text $library]]} {
        error "elr::ngspice: $library has no section $section"
    }
    return $library
}

# Queue ngspice -b deck in dir, log dir/ngspice.log
proc elr::ngspice::queue {name dir deck} {
    variable waiting
    variable running
    variable results
    if {[dict exists $results $name] || [lsearch -exact -index 0 $waiting $name] >= 0
            || [lsearch -exact -index 0 $running $name] >= 0} {
        error "elr::ngspice: a second run named $name"
    }
    lappend waiting [list $name $dir $deck]
    fill_slots
}

# Result without a run (a deck not written)
proc elr::ngspice::record {name status log} {
    variable results
    dict set results $name [list $status $log]
}

# Result of a run {status log}, once it ends
proc elr::ngspice::result {name} {
    variable running
    variable results
    # Wait oldest first, each end freeing a slot
    while {![dict exists $results $name]} {
        if {![llength $running]} {
            error "elr::ngspice: no run named $name"
        }
        lassign [lindex $running 0] oldest started
        set running [lrange $running 1 end]
        dict set results $oldest [finish $started]
        fill_slots
    }
    return [dict get $results $name]
}

# Error lines of a log, and a non-zero exit
proc elr::ngspice::faults {result} {
    lassign $result status log
    set faults {}
    if {$status != 0} {
        lappend faults "ngspice exited with $status"
    }
    foreach line [split $log \n] {
        # Drop the device listing's "<<NAN, error = 7>>" first. It marks a figure the model
        # does not define, not an error.
        set line [regsub -all {<<NAN, error = [0-9]+>>} $line ""]
        if {[regexp -nocase {\yerror\y|^\s*(fatal|warning)\y|could not find a valid modelname|simulation interrupted|not started} $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

# Start queued runs into free slots
proc elr::ngspice::fill_slots {} {
    variable slots
    variable waiting
    variable running
    variable results
    while {[llength $running] < $slots && [llength $waiting]} {
        lassign [lindex $waiting 0] name dir deck
        set waiting [lrange $waiting 1 end]
        if {[catch {start $dir $deck} started]} {
            dict set results $name [list -1 "not started: $started"]
        } else {
            lappend running [list $name $started]
        }
    }
}

# Background ngspice run: {chan dir}
proc elr::ngspice::start {dir deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $dir
    set ::env(OMP_NUM_THREADS) 1
    # Start in the run folder, which holds no .spiceinit for ngspice to read.
    set here [pwd]
    cd $dir
    try {
        set chan [open |[list ngspice -b $deck >& ngspice.log] w]
    } finally {
        cd $here
    }
    return [list $chan $dir]
}

# Status and log of an ended run
proc elr::ngspice::finish {started} {
    lassign $started chan dir
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [read_text [file join $dir ngspice.log]]]
}
