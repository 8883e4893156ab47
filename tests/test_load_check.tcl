# Tests of the load check on small designs
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder load_check]
set cases [file join $root tests cases load_check]
set script [file join $root bench load_check.tcl]
source $script

proc case {name} {
    return [file join $::cases $name]
}

# The rows of a design from its four case files
proc rows_of {netlist verilog declarations figures} {
    set declarations [elr::load_check::read_declarations [case $declarations]]
    set design [elr::load_check::design [elr::load_check::read_verilog [case $verilog]] $declarations]
    return [elr::load_check::judge $design [elr::load_check::read_netlist [case $netlist]] \
        [elr::load_check::read_figures [case $figures]] [dict get $declarations corner] \
        [dict get $declarations frequency]]
}

proc buffer_rows {figures {netlist buffer.spice}} {
    return [rows_of $netlist buffer.v buffer.decl $figures]
}

proc row {rows net class} {
    foreach row $rows {
        if {[dict get $row net] eq $net && [dict get $row class] eq $class} { return $row }
    }
    error "no row $net $class"
}

# {net class} of every row that is over, in report order
proc over_rows {rows} {
    lmap row $rows {
        if {[dict get $row verdict] ne "over"} continue
        list [dict get $row net] [dict get $row class]
    }
}

proc three {value} {
    return [format %.3f $value]
}

# The command line: {exit_status stdout stderr}
proc run_check {name args} {
    set errors [file join $::run $name.stderr]
    set chan [open |[list [info nameofexecutable] $::script {*}$args 2> $errors] r]
    set out [read $chan]
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "load_check did not run: $message" }
        set status [lindex $code 2]
    }
    return [list $status [string trimright $out] [string trimright [read_text $errors]]]
}

# The hand count at the top of two_gates.spice: {net {class fF}}
proc hand_count {path} {
    set count {}
    set net ""
    foreach line [split [read_text $path] \n] {
        if {[string index $line 0] ne "*"} break
        if {[regexp {^\*\s+net (\S+) \(} $line - net]} continue
        if {$net ne "" && [regexp {^\*\s+(\w+)\s.*=\s*([-0-9.]+)\s*$} $line - class value]} {
            dict set count $net $class $value
        }
    }
    return $count
}

set two_gates_design [elr::load_check::design [elr::load_check::read_verilog [case two_gates.v]] \
    [elr::load_check::read_declarations [case two_gates.decl]]]
set two_gates_netlist [elr::load_check::read_netlist [case two_gates.spice]]

# --- hand count ---

test hand-count "the class totals of p and y match the hand count in two_gates.spice to 0.001 fF" -body {
    set hand [hand_count [case two_gates.spice]]
    set totals [elr::load_check::totals $two_gates_design $two_gates_netlist]
    set misses {}
    foreach net {p y} {
        dict for {class value} [dict get $hand $net] {
            set total [expr {[dict exists $totals $net $class] ? [lindex [dict get $totals $net $class] 0] : 0}]
            if {abs($total - $value) > 0.001} { lappend misses "$net $class: script $total, hand $value" }
        }
        set extra [lmap class [dict keys [dict get $totals $net]] {
            if {[dict exists $hand $net $class]} continue
            set class
        }]
        if {[llength $extra]} { lappend misses "$net: classes $extra not in the hand count" }
    }
    list [dict size [dict get $hand p]] [dict size [dict get $hand y]] $misses
} -result {8 6 {}}

test hand-count-added "p's and y's added loads with figures.txt, as worked by hand" -body {
    set rows [rows_of two_gates.spice two_gates.v two_gates.decl figures.txt]
    lmap {net class} {p ground p pair p phi_own p phi_before p stage_before y ground y stage_before} {
        list $net $class [three [dict get [row $rows $net $class] added]]
    }
} -result {{p ground 1.490} {p pair 0.500} {p phi_own 0.300} {p phi_before 0.400} {p stage_before 0.250}\
    {y ground 1.850} {y stage_before 0.450}}

# --- just under and just over each limit ---

set edge_added {ground 1.300 pair 0.300 phi_own 0.200 phi_before 0.300 stage_before 0.400}
dict for {class added} $edge_added {
    foreach {side figures verdict sign} {under buffer_under.txt within + over buffer_over.txt over -} {
        test edge-$side-$class "y's $class load 0.01 fF $side its limit is $verdict" -body {
            set row [row [buffer_rows $figures] y $class]
            list [three [dict get $row added]] [three [dict get $row limit]] [dict get $row verdict]
        } -result [list $added [three [expr "$added $sign 0.01"]] $verdict]
    }
}

# --- worst first ---

foreach {order first second} {a y y_n b y_n y} {
    test order-$order "two nets over by 0.8 and 0.3 fF (y's lines first in the file): $first first" -body {
        lmap row [buffer_rows figures.txt buffer_order_$order.spice] {
            if {[dict get $row verdict] ne "over"} continue
            list [dict get $row net] [three [dict get $row excess]]
        }
    } -result [list [list $first 0.800] [list $second 0.300]]
}

test order-other-last "rows of class other follow every judged row, largest total first" -body {
    set rows [rows_of two_gates.spice two_gates.v two_gates.decl figures.txt]
    set classes [lmap row $rows {expr {[dict get $row class] eq "other" ? "other" : "judged"}}]
    list [lsearch -exact $classes other] [lsearch -exact [lrange $classes [lsearch -exact $classes other] end] judged] \
        [lmap row [lrange $rows [lsearch -exact $classes other] end] {
            list [dict get $row net] [three [dict get $row total]] [dict get $row verdict]
        }]
} -result {26 -1 {{p 0.623 {no stated limit (not judged)}} {p_n 0.470 {no stated limit (not judged)}}\
    {a_n 0.250 {no stated limit (not judged)}} {a 0.110 {no stated limit (not judged)}}\
    {y 0.080 {no stated limit (not judged)}} {b_n 0.030 {no stated limit (not judged)}}}}

# --- classes ---

test classify-p "each other end of a capacitor on p (PHI1) lands in its class" -body {
    lmap other {p_n phi1 phi2 phi3 phi4 vgnd vpwr 0 gnd a_n a y_n p_and/f_a} {
        list $other [elr::load_check::classify $two_gates_design p $other]
    }
} -result {{p_n pair} {phi1 phi_own} {phi2 phi_next} {phi3 phi_opposite} {phi4 phi_before} {vgnd ground}\
    {vpwr ground} {0 ground} {gnd ground} {a_n stage_before} {a stage_before} {y_n other} {p_and/f_a other}}

test classify-y "on y (PHI2) PHI1 is the phase before, p_n the stage before, a (PHI4) other" -body {
    lmap other {y_n phi2 phi1 p_n p a} {
        list $other [elr::load_check::classify $two_gates_design y $other]
    }
} -result {{y_n pair} {phi2 phi_own} {phi1 phi_before} {p_n stage_before} {p stage_before} {a other}}

test pair-not-ground "rail-to-rail capacitors count in pair on both rails, never in ground" -body {
    set totals [elr::load_check::totals $two_gates_design $two_gates_netlist]
    lmap {net class} {p pair p_n pair p ground p_n ground} {
        list $net $class [three [lindex [dict get $totals $net $class] 0]]
    }
} -result {{p pair 0.600} {p_n pair 0.600} {p ground 2.750} {p_n ground 2.350}}

test phi-classes "p's capacitors to PHI1 count in phi_own and to PHI4 in phi_before" -body {
    set totals [elr::load_check::totals $two_gates_design $two_gates_netlist]
    lmap class {phi_own phi_before} { three [lindex [dict get $totals p $class] 0] }
} -result {0.400 0.400}

test supply-case "VPWR, vgnd, 0 and GND are all supplies" -body {
    lmap net {VPWR vgnd 0 GND VSUBS untied_substrate} { elr::load_check::is_supply $net }
} -result {1 1 1 1 0 0}

test input-own-zero "a declared input's driver is outside the netlist: own 0, its readers' gates counted" -body {
    set row [row [buffer_rows figures.txt] x ground]
    list [dict get $row driver] {*}[lmap key {own fanout added} { three [dict get $row $key] }]
} -result {input/OUT 0.000 0.540 0.490}

test below-own "an added load below zero is reported as it is" -body {
    set row [row [buffer_rows figures.txt] y_n ground]
    list [three [dict get $row added]] [dict get $row verdict]
} -result {-0.200 within}

# --- fan-out gates ---

test fanout-two-gates "p's fan-out gates are W 0.36 and 0.385; p_and's own latch is not counted" -body {
    set design [elr::load_check::design [elr::load_check::read_verilog [case fanout.v]] \
        [elr::load_check::read_declarations [case two_gates.decl]]]
    set netlist [elr::load_check::read_netlist [case fanout.spice]]
    set row [row [rows_of fanout.spice fanout.v two_gates.decl figures.txt] p ground]
    list [format %.4f [elr::load_check::fanout_width $design $netlist p]] \
        [format %.4f [elr::load_check::fanout_width $design $netlist p_n]] [format %.4f [dict get $row fanout]]
} -result [list 0.7450 0.7450 [format %.4f [expr {(0.36 + 0.385) * 1.5}]]]

test fanout-none "y drives no gate in the netlist: its own latch alone has its gate on y" -body {
    elr::load_check::fanout_width $two_gates_design $two_gates_netlist y
} -result 0.0

# --- deck fan-out by gate ---

# Copy of figures.txt with other deck_fanout lines
proc figures_with {name lines} {
    set old "deck_fanout elr_pfal_and2_1 ss 1.2\ndeck_fanout elr_pfal_and2_1 tt 1.1\ndeck_fanout elr_pfal_buf_1 ss 1.2\ndeck_fanout elr_pfal_buf_1 tt 1.1\n"
    set text [read_text [case figures.txt]]
    if {[string first $old $text] < 0} { error "figures.txt has no deck_fanout lines to replace" }
    set path [file join $::run $name.txt]
    write_text $path [string map [list $old [join $lines \n]\n] $text]
    return $path
}

# Unequal figures in both orders
# p (and2), y and the input a (buf) each take off their own cell's figure, so
# p = 1.49 + 1.2 - and2 and y = 1.85 + 1.2 - buf, where figures.txt gives 1.2 to both.
foreach {order and2 buf p y} {and2-lower 1.0 1.3 1.690 1.750 buf-lower 1.3 1.0 1.390 2.050} {
    test deck-fanout-per-gate-$order "each driver takes off its own gate's deck fan-out (and2 $and2, buf $buf fF)" -body {
        set path [figures_with per-gate-$order [list "deck_fanout elr_pfal_and2_1 ss $and2" \
            "deck_fanout elr_pfal_buf_1 ss $buf" "deck_fanout elr_pfal_and2_1 tt 1.1" "deck_fanout elr_pfal_buf_1 tt 1.1"]]
        set rows [rows_of two_gates.spice two_gates.v two_gates.decl $path]
        set base [rows_of two_gates.spice two_gates.v two_gates.decl figures.txt]
        list [three [dict get [row $rows p ground] added]] [three [dict get [row $rows y ground] added]] \
            [three [expr {[dict get [row $base a ground] added] - [dict get [row $rows a ground] added]}]]
    } -result [list $p $y [three [expr {$buf - 1.2}]]]
}

foreach {name lines message} {
        no-gate {{deck_fanout elr_pfal_and2_1 ss 1.0}} {figures: no deck_fanout of elr_pfal_buf_1 at ss}
        no-cell {{deck_fanout ss 1.2} {deck_fanout elr_pfal_buf_1 ss 1.0}}
            {*: want 'deck_fanout CELL CORNER VALUE', got 'deck_fanout ss 1.2'}
        five-words {{deck_fanout elr_pfal_buf_1 ss 100 1.0}}
            {*: want 'deck_fanout CELL CORNER VALUE', got 'deck_fanout elr_pfal_buf_1 ss 100 1.0'}
        gate-twice {{deck_fanout elr_pfal_buf_1 ss 1.0} {deck_fanout elr_pfal_buf_1 ss 1.1}}
            {*:7: deck_fanout elr_pfal_buf_1 ss twice (line 6 and 7)}} {
    test deck-fanout-$name "deck_fanout lines ($name) that name no gate, or leave a gate none or two, are an error" -body {
        elr::load_check::check [case two_gates.spice] [case two_gates.v] [case two_gates.decl] \
            [figures_with $name $lines]
    } -returnCodes error -match glob -result $message
}

# --- limits ---

test pair-over-ground-within "a net over its pair limit and within its ground limit is over" -body {
    set rows [buffer_rows buffer_pair_over.txt]
    list [dict get [row $rows y ground] verdict] [dict get [row $rows y pair] verdict] [over_rows $rows]
} -result {within over {{y pair} {y_n pair}}}

foreach {name figures from} {both-lower buffer_ground_both_lower.txt {ground_both both}
        out-lower buffer_ground_out_lower.txt {ground OUT}} {
    test ground-$name "the smaller of ground OUT and ground_both judges y's ground load ($from)" -body {
        set row [row [buffer_rows $figures] y ground]
        list [elr::load_check::class_limit [elr::load_check::read_figures [case $figures]] \
                elr_pfal_buf_1 ss 100 ground OUT] \
            [three [dict get $row limit]] [dict get $row verdict]
    } -result [list [list 1.25 found $from] 1.250 over]
}

test floor-zero "a floor is judged as 0 fF: y's pair load over it (written 0.5 fF), y_n's -0.2 fF within" -body {
    set rows [buffer_rows buffer_floor.txt]
    lmap {net class} {y pair y_n ground} {
        set row [row $rows $net $class]
        list [three [dict get $row added]] [three [dict get $row limit]] [dict get $row bound] \
            [dict get $row from] [dict get $row verdict]
    }
} -result {{0.300 0.000 floor {pair both} over} {-0.200 0.000 floor {ground OUT_N} within}}

test corner-chosen "figures.txt's tt limits (0.01 fF) judge nothing at ss" -body {
    lsort -unique [lmap row [buffer_rows figures.txt] {dict get $row verdict}]
} -result {{no stated limit (not judged)} within}

# --- inputs that cannot be read ---

set inputs_error {
    no-driver       {two_gates.spice two_gates.v two_gates_no_input.decl figures.txt}
                    {net b (read by p_and/B): no driver in the Verilog and no input line}
    no-frequency    {two_gates.spice two_gates.v two_gates_no_frequency.decl figures.txt}
                    {*two_gates_no_frequency.decl: no 'frequency_mhz' line}
    no-limit-75     {two_gates.spice two_gates.v two_gates_75mhz.decl figures.txt}
                    {figures: no limit at ss, 75 MHz}
    netlist-missing {absent.spice two_gates.v two_gates.decl figures.txt}
                    {elr::netlist: no netlist file */absent.spice}
    netlist-truncated {two_gates_truncated.spice two_gates.v two_gates.decl figures.txt}
                    {*two_gates_truncated.spice: .subckt two_gates has no .ends (truncated file?)}
    netlist-bad-value {two_gates_bad_value.spice two_gates.v two_gates.decl figures.txt}
                    {*two_gates_bad_value.spice:47: capacitor Cw3: '0,4f' is not a capacitance}
    netlist-bad-fields {two_gates_bad_fields.spice two_gates.v two_gates.decl figures.txt}
                    {*two_gates_bad_fields.spice:47: a capacitor line is 'NAME NODE NODE VALUE', not: Cw3 p PHI4 0.4 f}
    netlist-resistor {two_gates_resistor.spice two_gates.v two_gates.decl figures.txt}
                    {*two_gates_resistor.spice:64: 'Rsubstrate' is neither a transistor nor a capacitor: *}
    netlist-no-rail {two_gates.spice fanout.v two_gates.decl figures.txt}
                    {net m of the Verilog is not in the netlist}
    figures-missing {two_gates.spice two_gates.v two_gates.decl absent.txt}
                    {no figures file */absent.txt}
    figures-unknown-line {two_gates.spice two_gates.v two_gates.decl figures_unknown_line.txt}
                    {*figures_unknown_line.txt:5: not a figures line: residual elr_pfal_buf_1 ss 100 OUT 2.5}
    figures-not-a-number {two_gates.spice two_gates.v two_gates.decl figures_not_a_number.txt}
                    {*figures_not_a_number.txt:5: '3.0fF' is not a number of fF: *}
    figures-twice   {two_gates.spice two_gates.v two_gates.decl figures_twice.txt}
                    {*figures_twice.txt:6: limit elr_pfal_buf_1 ss 100.0 ground OUT twice (line 4 and 6)}
    figures-no-cell {two_gates.spice two_gates.v two_gates.decl buffer_under.txt}
                    {figures: no own elr_pfal_and2_1 OUT ground}
    declarations-missing {two_gates.spice two_gates.v absent.decl figures.txt}
                    {no declarations file */absent.decl}
    verilog-missing {two_gates.spice absent.v two_gates.decl figures.txt}
                    {no Verilog file */absent.v}
    verilog-positional {two_gates.spice two_gates_positional.v two_gates.decl figures.txt}
                    {*two_gates_positional.v:10: instance y_buf: 'p' is not a named connection .PIN(NET)}
    verilog-tie     {two_gates.spice two_gates_tie.v two_gates.decl figures.txt}
                    {Verilog line 12: tie_0 (elr_tie): signal pin HI and no PHI pin; the load check judges PFAL gates only}
}
foreach {name paths message} $inputs_error {
    test error-$name "[lindex $paths 0] [lindex $paths 1] [lindex $paths 2] [lindex $paths 3]: an error" -body {
        elr::load_check::check {*}[lmap path $paths {case $path}]
    } -returnCodes error -match glob -result $message
}

# --- report and command line ---

test report-header "the report names the four inputs, the corner and the frequency" -body {
    set paths [lmap path {two_gates.spice two_gates.v two_gates.decl figures.txt} {case $path}]
    set lines [split [lindex [elr::load_check::check {*}$paths] 0] \n]
    list [lrange $lines 0 3] [string match "load_check: corner ss, 100 MHz;*" [lindex $lines 4]]
} -result [list [list "load_check: netlist      [case two_gates.spice]" "load_check: verilog      [case two_gates.v]" \
    "load_check: declarations [case two_gates.decl]" "load_check: figures      [case figures.txt]"] \
    1]

test cli-none-over "exit 0 and no net over: two_gates with figures.txt" -body {
    lassign [run_check none {*}[lmap path {two_gates.spice two_gates.v two_gates.decl figures.txt} {case $path}]] \
        status out errors
    list $status [lindex [split $out \n] end] $errors
} -result {0 {load_check: 8 nets, 0 over} {}}

test cli-one-over "exit 1 with one net over, named in its row" -body {
    lassign [run_check one {*}[lmap path {buffer.spice buffer.v buffer.decl buffer_ground_out_lower.txt} {case $path}]] \
        status out errors
    set over [lsearch -all -inline -regexp [split $out \n] {^[^:]*\sover$}]
    list $status [lindex [split $out \n] end] [llength $over] [lrange [lindex $over 0] 0 4] $errors
} -result {1 {load_check: 4 nets, 1 over} 1 {y y_buf/OUT elr_pfal_buf_1 PHI2 ground} {}}

test cli-garbled "exit 2 and no report with a garbled netlist" -body {
    run_check garbled {*}[lmap path {two_gates_bad_value.spice two_gates.v two_gates.decl figures.txt} {case $path}]
} -match glob -result {2 {} {load_check: *two_gates_bad_value.spice:47: capacitor Cw3: '0,4f' is not a capacitance}}

test cli-arguments "exit 2 with three arguments" -body {
    run_check arguments a b c
} -result {2 {} {usage: tclsh bench/load_check.tcl NETLIST VERILOG DECLARATIONS FIGURES}}

cleanupTests
