# Load sweep of one gate, corner, frequency and load class

namespace eval elr::load_sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Pass rule of a probe, as on the correctness bench
    variable wrong_max 0
    variable residual_max_pct 5.0
}

foreach {command file} {::elr::correct::write bench/gen_correct.tcl ::elr::judge::judge bench/judge_correct.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::load_sweep::root $file] }
}

# Whether a probe's figures pass
proc elr::load_sweep::passes {figures} {
    variable wrong_max
    variable residual_max_pct
    foreach key {wrong residual_pct} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]
                || [regexp -nocase {nan|inf} [dict get $figures $key]]} {
            error "elr::load_sweep: a probe without a number for $key: $figures"
        }
    }
    return [expr {[dict get $figures wrong] <= $wrong_max && [dict get $figures residual_pct] <= $residual_max_pct}]
}

# Probe load to three digits
proc elr::load_sweep::round_ff {value} {
    return [expr {double([format %.3g $value])}]
}

# Limit search
# probe takes a load in fF and returns 1 on a pass. The result holds limit (the largest
# passing load), bound, next (the least failing load above it, or empty) and points
# ({load pass} in probe order).
proc elr::load_sweep::search {probe} {
    set points {}
    set try [list apply {{probe load points_name} {
        upvar 1 $points_name points
        set pass [{*}$probe $load]
        if {$pass ni {0 1}} { error "elr::load_sweep: the probe at $load fF gave '$pass', not 0 or 1" }
        lappend points [list $load $pass]
        return $pass
    }} $probe]
    # floor: failed at 0 fF
    if {![{*}$try 0.0 points]} {
        return [dict create limit 0.0 bound floor next 0.0 points $points]
    }
    set top [elr::load_value top_ff]
    set bottom [elr::load_value bottom_ff]
    set load [elr::load_value first_ff]
    set low ""
    set high ""
    if {[{*}$try $load points]} {
        set low $load
        while {$high eq "" && $load < $top} {
            set load [expr {min($top, 2 * $load)}]
            if {[{*}$try $load points]} { set low $load } else { set high $load }
        }
        # ceiling: no failure up to top_ff
        if {$high eq ""} { return [dict create limit $low bound ceiling next "" points $points] }
    } else {
        set high $load
        while {$low eq "" && $load > $bottom} {
            set load [expr {max($bottom, $load / 2)}]
            if {[{*}$try $load points]} { set low $load } else { set high $load }
        }
        # floor: passed at 0 fF but failed down to bottom_ff
        if {$low eq ""} { return [dict create limit 0.0 bound floor next $high points $points] }
    }
    # found: bisected until next lies within the tolerance
    set tolerance [elr::load_value tolerance]
    for {set step 0} {$high > $low * (1 + $tolerance) && $step < [elr::load_value bisections]} {incr step} {
        set load [round_ff [expr {sqrt($low * $high)}]]
        if {$load <= $low || $load >= $high} break
        if {[{*}$try $load points]} { set low $load } else { set high $load }
    }
    if {$high > $low * (1 + $tolerance)} {
        error "elr::load_sweep: the search stopped with $low fF passing and $high fF failing, wider than the tolerance"
    }
    return [dict create limit $low bound found next $high points $points]
}

# --- the ngspice session ---

# Session output up to a marker line
proc elr::load_sweep::read_to {chan marker log} {
    set text {}
    while {1} {
        if {[gets $chan line] < 0} { error "elr::load_sweep: ngspice ended before '$marker'; see $log" }
        puts $::elr::load_sweep::log_chan $line
        if {$line eq $marker} { return [join $text \n] }
        lappend text $line
    }
}

# Error lines of session output
proc elr::load_sweep::faults {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {\yerror\y|^\s*fatal\y|could not find a valid modelname|simulation interrupted|timestep too small|singular matrix} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Sweep of one load class
# The deck drives the gate through a third buffer, so that its driver has PFAL inputs as in
# a design, over the de Bruijn order and then the flips. One ngspice session in pipe mode
# serves every probe, so that the models load once. The deck's own run is the probe at load 0.
proc elr::load_sweep::sweep {dir cell corner f_mhz class rail} {
    variable log_chan
    file mkdir $dir
    set load [list $class $rail 0]
    set parameter [elr::correct::load_tag $load]
    lset load 2 $parameter
    set options [dict create f_mhz $f_mhz loads [list $load] order de_bruijn_flips drive chain]
    elr::correct::write $dir $cell $corner $options
    set name [elr::correct::bench_name $cell]
    set deck [read_text [file join $dir $name.spice]]
    if {![regexp -line {^tran .*$} $deck tran] || ![regexp -line {^wrdata \S+ (.*)$} $deck - columns]} {
        error "elr::load_sweep: $dir/$name.spice has no tran or wrdata line"
    }
    set vclk [dict get [elr::corners::corner $corner] vdd]
    set expected [file join $dir $name.expected.txt]
    set log [file join $dir ngspice.log]
    set log_chan [open $log w]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set chan [open |[list ngspice -p $name.spice 2>@1] r+]
    cd $here
    fconfigure $chan -buffering line
    try {
        puts $chan "echo @@ready"
        set text [read_to $chan @@ready $log]
        set probe [list apply {{chan dir name tran columns parameter expected vclk log load} {
            set wave [file join $dir $name.$load.wave.txt]
            file delete $wave
            if {$load != 0} {
                puts $chan "alterparam $parameter=$load"
                puts $chan "reset"
                puts $chan $tran
            }
            puts $chan "wrdata [file tail $wave] $columns"
            puts $chan "echo @@probe"
            set text [elr::load_sweep::read_to $chan @@probe $log]
            set found [elr::load_sweep::faults $text]
            if {[llength $found]} { error "elr::load_sweep: ngspice at $load fF: [join $found {; }]" }
            if {![file isfile $wave]} { error "elr::load_sweep: ngspice wrote no waveform at $load fF; see $log" }
            set figures [elr::judge::judge $expected $wave $vclk]
            puts $::elr::load_sweep::result_chan [format "probe %s fF: wrong %s, residual_pct %s" \
                $load [dict get $figures wrong] [dict get $figures residual_pct]]
            flush $::elr::load_sweep::result_chan
            return [elr::load_sweep::passes $figures]
        }} $chan $dir $name $tran $columns $parameter $expected $vclk $log]
        # The deck's own run at load 0 may have reported an error already.
        set found [faults $text]
        if {[llength $found]} { error "elr::load_sweep: ngspice on loading $name.spice: [join $found {; }]" }
        set result [search $probe]
        puts $chan "quit"
    } finally {
        catch {close $chan}
        close $log_chan
    }
    return $result
}

# Needs PDK_ROOT, ngspice, iverilog and the netlists of make extract
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh bench/load_sweep.tcl OUTDIR CELL CORNER F_MHZ CLASS RAIL"
        exit 2
    }
    lassign $argv dir cell corner f_mhz class rail
    file mkdir $dir
    set result_path [file join $dir result.txt]
    set elr::load_sweep::result_chan [open $result_path.part w]
    puts $elr::load_sweep::result_chan "# $cell $corner $f_mhz MHz, $class on $rail: bench/load_sweep.tcl"
    if {[catch {elr::load_sweep::sweep $dir $cell $corner $f_mhz $class $rail} result]} {
        close $elr::load_sweep::result_chan
        puts stderr "load_sweep: $cell $corner $f_mhz $class $rail: $result"
        exit 1
    }
    puts $elr::load_sweep::result_chan [list limit $cell $corner $f_mhz $class $rail \
        [dict get $result limit] [dict get $result bound] [dict get $result next]]
    close $elr::load_sweep::result_chan
    file rename -force $result_path.part $result_path
}
