# Hold leakage of the PFAL gates

namespace eval elr::leakage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Output states, in deck order
    variable states {out_high out_n_high}
}

foreach {command file} {::elr::tech tech/elramp.tcl ::elr::corners::corner bench/corners.tcl
        ::elr::ngspice::library bench/ngspice.tcl ::elr::netlist::read_subckt bench/netlist.tcl
        ::read_text bench/text_files.tcl ::elr::correct::gates bench/gen_correct.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::leakage::root $file] }
}

# Hold timing and steps (tech/elramp.tcl, leakage table)
namespace eval elr::leakage {
    foreach key {hold_ns window_ns settled_share steps_per_quarter steps_per_window} {
        variable $key [elr::leakage_value $key]
    }
}

proc elr::leakage::extracted {cell} {
    variable root
    return [file join $root build extracted $cell.spice]
}

# True input rails of the extracted netlist
proc elr::leakage::inputs {cell netlist} {
    if {![file isfile $netlist]} {
        error "elr::leakage: no extracted netlist $netlist (make extract writes it)"
    }
    set ports [dict get [elr::netlist::read_subckt $netlist $cell] ports]
    set phi [lsearch -exact $ports PHI]
    if {$phi < 1 || [lrange $ports $phi end] ne {PHI OUT OUT_N VPWR VGND}} {
        error "elr::leakage: $netlist: ports of $cell ($ports) are not input pairs, PHI, OUT, OUT_N, VPWR, VGND"
    }
    set trues {}
    foreach {true complement} [lrange $ports 0 $phi-1] {
        if {$complement ne "${true}_N"} {
            error "elr::leakage: $netlist: inputs of $cell ([lrange $ports 0 $phi-1]) are not pairs X X_N"
        }
        lappend trues $true
    }
    return $trues
}

# Function of the Verilog model, as a Tcl expression
proc elr::leakage::function {cell} {
    variable root
    set model [file join $root cells $cell.v]
    if {![file isfile $model]} { error "elr::leakage: no model $model" }
    if {![regexp -line {^\s*always\s+@\(posedge\s+PHI\)\s+q\s*<=\s*([^;]+);} [read_text $model] - expression]} {
        error "elr::leakage: $model has no 'always @(posedge PHI) q <= F;' line"
    }
    if {![regexp {^[A-Za-z_0-9&|^~() ]+$} $expression]} {
        error "elr::leakage: $model: F = '$expression' has operators this reader does not take"
    }
    return [string map {~ !} [string trim $expression]]
}

# First input combination that sets a state
proc elr::leakage::combination {cell inputs state} {
    variable states
    if {$state ni $states} { error "elr::leakage: a state is [join $states { or }], not '$state'" }
    set expression [function $cell]
    set n [llength $inputs]
    for {set c 0} {$c < (1 << $n)} {incr c} {
        set values {}
        foreach input $inputs i [lsearch -all $inputs *] {
            dict set values $input [expr {($c >> ($n - 1 - $i)) & 1}]
        }
        set value [expr [regsub -all {[A-Za-z_][A-Za-z_0-9]*} $expression {[dict get $values &]}]]
        if {!!$value == ($state eq "out_high")} { return $values }
    }
    error "elr::leakage: no input combination puts $cell in state $state"
}

# Times of the deck, ns
proc elr::leakage::timing {} {
    variable hold_ns
    variable window_ns
    variable steps_per_quarter
    variable steps_per_window
    set quarter [expr {1000.0 / [elr::bench_number f_clk_mhz] / 4}]
    set hold_start [expr {2 * $quarter}]
    set end [expr {$hold_start + $hold_ns}]
    set half [expr {$hold_start + $hold_ns / 2.0}]
    return [dict create quarter $quarter end $end \
        window_from [expr {$end - $window_ns}] middle [expr {$end - $window_ns / 2.0}] \
        before_from [expr {$half - $window_ns}] before_to $half \
        step [expr {$quarter / $steps_per_quarter}] longest_step [expr {$window_ns / $steps_per_window}]]
}

proc elr::leakage::ns {value} {
    return [format %.10g $value]n
}

# Deck of one gate
proc elr::leakage::deck_text {cell corner_name} {
    variable states
    variable hold_ns
    set netlist [extracted $cell]
    set inputs [inputs $cell $netlist]
    set corner [elr::corners::corner $corner_name]
    set process [dict get $corner process]
    set times [timing]
    dict with times {}
    set lines [list "* leakage_$cell: $cell (extracted) in Hold, inputs low, at $corner_name" \
        "* Each copy evaluates one output state, its inputs return to 0 over the quarter after" \
        "* Evaluate and PHI stays at VCLK for [format %g [expr {$hold_ns / 1000}]] us. bench/leakage_hold.tcl reads the log." \
        ".lib \"[elr::ngspice::library $process]\" $process" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include \"$netlist\"" \
        "" \
        "* Solver options" \
        "* gmin and abstol are lowered because the default 1 pS across each junction at vdd adds" \
        "* 1.8 pA, a sixth of a standard gate's leakage, and 1 pA is no resolution at that level." \
        "* Gear integration, because the trapezoidal rule rings on the held rails at the long steps" \
        "* of Hold and makes a standard gate's current drift by a few %." \
        ".option gmin=1e-15 abstol=1e-15 method=gear" \
        "" \
        "VVPWR vpwr 0 {vdd}" \
        "VVGND vgnd 0 0"]
    foreach state $states {
        set values [combination $cell $inputs $state]
        set nodes {}
        lappend lines "" "* [dict get {out_high {OUT high} out_n_high {OUT_N high}} $state]:\
            [join [lmap {input value} $values {string cat $input = $value}] { }] in Evaluate"
        lappend lines "V${state}_phi ${state}_phi 0 PWL(0 0 [ns $quarter] 0 [ns [expr {2 * $quarter}]] {vdd})"
        foreach {input value} $values {
            set node ${state}_[string tolower $input]
            foreach rail [list $node ${node}_n] level [list $value [expr {1 - $value}]] {
                if {$level} {
                    lappend lines "V$rail $rail 0 PWL(0 {vdd} [ns [expr {2 * $quarter}]] {vdd} [ns [expr {3 * $quarter}]] 0)"
                } else {
                    lappend lines "V$rail $rail 0 0"
                }
            }
            lappend nodes $node ${node}_n
        }
        lappend nodes ${state}_phi ${state}_out ${state}_out_n vpwr vgnd
        lappend lines "X$state $nodes $cell"
    }
    lappend lines "" ".control" "set num_threads=1" "tran [ns $step] [ns $end] 0 [ns $longest_step]"
    foreach state $states {
        lappend lines "" "* $state" \
            "let ${state}_power = -v(${state}_phi) * i(v${state}_phi)" \
            "meas tran ${state}_before_w avg ${state}_power from=[ns $before_from] to=[ns $before_to]" \
            "meas tran ${state}_power_w avg ${state}_power from=[ns $window_from] to=[ns $end]" \
            "meas tran ${state}_out_v find v(${state}_out) at=[ns $middle]" \
            "meas tran ${state}_out_n_v find v(${state}_out_n) at=[ns $middle]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Each state's .meas figures from a log
proc elr::leakage::read_log {text} {
    variable states
    set figures {}
    foreach state $states {
        foreach figure {before_w power_w out_v out_n_v} {
            set name ${state}_$figure
            set found [lsearch -all -inline -regexp [split $text \n] "^\\s*$name\\s*="]
            if {![llength $found]} { error "elr::leakage: no result $name in the log" }
            if {[llength $found] > 1} { error "elr::leakage: [llength $found] results $name in the log" }
            set line [lindex $found 0]
            # Match a finite number, since Tcl also takes nan and inf as doubles.
            if {![regexp "^\\s*$name\\s*=\\s*(\\S+)(\\s+(at|from)=.*)?\$" $line - value]
                    || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "elr::leakage: garbled .meas line '[string trim $line]'"
            }
            dict set figures $state $figure $value
        }
    }
    return $figures
}

# Power of a held, settled state: {nW change_pct}
proc elr::leakage::state_power {state figures vdd} {
    variable settled_share
    set high [dict get {out_high out_v out_n_high out_n_v} $state]
    set low [dict get {out_high out_n_v out_n_high out_v} $state]
    if {[dict get $figures $high] < $vdd / 2 || [dict get $figures $low] > $vdd / 2} {
        error "elr::leakage: $state is not held: OUT [dict get $figures out_v] V, OUT_N [dict get $figures out_n_v] V"
    }
    set power [dict get $figures power_w]
    set before [dict get $figures before_w]
    if {$power <= 0} { error "elr::leakage: $state draws no power from PHI ($power W)" }
    set change [expr {abs($power - $before) / $power}]
    if {$change > $settled_share} {
        error [format "elr::leakage: %s has not settled: %.3g %% change over the last half of Hold, more than %.3g %%" \
            $state [expr {100 * $change}] [expr {100 * $settled_share}]]
    }
    return [list [expr {$power * 1e9}] [expr {100 * $change}]]
}

# Greater state as {nW state}
proc elr::leakage::greater {powers} {
    set best ""
    dict for {state nw} $powers {
        if {$best eq "" || $nw > [lindex $best 0]} { set best [list $nw $state] }
    }
    if {$best eq ""} { error "elr::leakage: no state to pick from" }
    return $best
}

# Judge one gate's log
proc elr::leakage::judge {text vdd} {
    set figures [read_log $text]
    set states {}
    dict for {state values} $figures {
        dict set states $state [state_power $state $values $vdd]
    }
    set figure [greater [dict map {state pair} $states { lindex $pair 0 }]]
    return [dict create states $states figure $figure]
}

# Every gate at one corner, into outdir/leakage.txt
# The old table is deleted first and written only when every gate passes, so that a
# failed run leaves no figures file.
proc elr::leakage::run {outdir corner_name gates} {
    set outdir [file normalize $outdir]
    set table [file join $outdir leakage.txt]
    file delete $table
    set vdd [dict get [elr::corners::corner $corner_name] vdd]
    foreach cell $gates {
        set dir [file join $outdir $cell]
        file mkdir $dir
        if {[catch {deck_text $cell $corner_name} text]} {
            elr::ngspice::record $cell -1 "not started: $text"
            continue
        }
        write_text [file join $dir leakage_$cell.spice] $text
        elr::ngspice::queue $cell $dir leakage_$cell.spice
    }
    set problems {}
    set lines {}
    set figures {}
    foreach cell $gates {
        set result [elr::ngspice::result $cell]
        set faults [elr::ngspice::faults $result]
        if {[llength $faults]} {
            lappend problems "$cell: [join $faults {; }]"
            continue
        }
        if {[catch {judge [lindex $result 1] $vdd} judged]} {
            lappend problems "$cell: $judged"
            continue
        }
        dict for {state pair} [dict get $judged states] {
            lappend lines [format "state %s %s %.5g %.3f" $cell $state {*}$pair]
        }
        lappend figures [format "figure %s %.5g %s" $cell {*}[dict get $judged figure]]
    }
    if {[llength $problems]} { error [join $problems \n] }
    variable hold_ns
    variable window_ns
    set corner [elr::corners::corner $corner_name]
    write_text $table [join [list \
        "# Hold leakage at $corner_name ([dict get $corner vdd] V, [dict get $corner temp] C), extracted netlists, inputs low:" \
        "# mean power drawn from PHI over the last [format %g [expr {$window_ns / 1000}]] us of [format %g [expr {$hold_ns / 1000}]] us in Hold, nW." \
        "# state GATE STATE NW CHANGE_PCT (change from the window that ends at mid-Hold, %)" \
        {*}$lines \
        "# figure GATE NW STATE (the greater state)" \
        {*}$figures] \n]\n
    return $table
}

# By hand: cd OUTDIR/CELL && ngspice -b leakage_CELL.spice
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh bench/leakage_hold.tcl OUTDIR ?--corner NAME?"
    set options [lassign $argv outdir]
    set corner_name tt
    if {$outdir eq "" || [llength $options] % 2} { puts stderr $usage; exit 2 }
    foreach {option value} $options {
        switch -- $option {
            --corner { set corner_name $value }
            default  { puts stderr $usage; exit 2 }
        }
    }
    if {[catch {elr::leakage::run $outdir $corner_name [elr::correct::gates]} message]} {
        puts stderr "leakage_hold: $message"
        exit 1
    }
    puts [string trimright [read_text $message]]
}
