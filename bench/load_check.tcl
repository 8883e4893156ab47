# Load check of an extracted slice or block

namespace eval elr::load_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable supplies {vgnd vpwr 0 gnd}
    variable phase_classes {phi_own phi_next phi_opposite phi_before}
    variable classes {ground pair phi_own phi_next phi_opposite phi_before stage_before}
    variable limit_classes {ground ground_both pair phi_own phi_next phi_opposite phi_before stage_before}
    variable supply_pins {VPWR VGND VNB VPB}
}
foreach {command file} {::elr::netlist::statements bench/netlist.tcl ::read_text bench/text_files.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::load_check::root $file] }
}

# Plain decimal numbers of the figures and declarations files
proc elr::load_check::plain_number {text} {
    return [regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc elr::load_check::is_supply {net} {
    variable supplies
    return [expr {[string tolower $net] in $supplies}]
}

# --- netlist ---

# Flat .subckt: name, capacitors {{name a b ff line} ...}, transistors, nodes
# Node names are lower-cased, as SPICE reads them.
proc elr::load_check::read_netlist {path} {
    set statements [elr::netlist::statements $path]
    set name ""
    set inside 0
    set ended 0
    set capacitors {}
    set transistors {}
    set nodes {}
    foreach statement $statements {
        lassign $statement number text
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            switch -glob -- $first {
                .subckt {
                    if {$name ne ""} { error "$where: a second .subckt; the load check reads one flat .subckt" }
                    set name [lindex $words 1]
                    set inside 1
                }
                .end - .option - .options {}
                default { error "$where: '[lindex $words 0]' outside the .subckt is not read by the load check" }
            }
            continue
        }
        switch -glob -- $first {
            .ends {
                set inside 0
                set ended 1
            }
            x* - m* {
                set device [elr::netlist::transistor $where $text]
                # A width far from um means the file has another scale than the kit's.
                set width [dict get $device w]
                if {$width < 0.01 || $width > 100} {
                    error "$where: W = $width is not a width in um (scale?): $text"
                }
                foreach key {d g s b} {
                    dict set device $key [string tolower [dict get $device $key]]
                    dict set nodes [dict get $device $key] 1
                }
                lappend transistors $device
            }
            c* {
                if {[llength $words] != 4} {
                    error "$where: a capacitor line is 'NAME NODE NODE VALUE', not: $text"
                }
                lassign $words element a b value
                if {[catch {elr::netlist::number $value} farad] || $farad < 0} {
                    error "$where: capacitor $element: '$value' is not a capacitance"
                }
                set a [string tolower $a]
                set b [string tolower $b]
                dict set nodes $a 1
                dict set nodes $b 1
                lappend capacitors [list $element $a $b [expr {$farad * 1e15}] $number]
            }
            default {
                error "$where: '[lindex $words 0]' is neither a transistor nor a capacitor: $text"
            }
        }
    }
    if {$name eq ""} { error "$path holds no .subckt" }
    if {!$ended} { error "$path: .subckt $name has no .ends (truncated file?)" }
    return [dict create name $name capacitors $capacitors transistors $transistors nodes $nodes]
}

# --- structural Verilog ---

# One module of named connections: module, instances {NAME {cell pins line}}
proc elr::load_check::read_verilog {path} {
    if {![file isfile $path]} { error "no Verilog file $path" }
    set text [read_text $path]
    # Blank out comments but keep their newlines, so that line numbers still hold.
    foreach pattern {{/\*.*?\*/} {//[^\n]*}} {
        foreach span [lreverse [regexp -all -indices -inline $pattern $text]] {
            lassign $span from to
            set blank [regsub -all {[^\n]} [string range $text $from $to] " "]
            set text [string replace $text $from $to $blank]
        }
    }
    set modules [regexp -all -inline {\mmodule\M} $text]
    if {[llength $modules] != 1} {
        error "$path: [llength $modules] modules; the load check reads one"
    }
    if {![regexp -indices {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)\s*(\([^;]*\))?\s*;} $text header name_span]} {
        error "$path: no 'module NAME (PORTS);' line"
    }
    set module [string range $text {*}$name_span]
    set body_start [expr {[lindex $header 1] + 1}]
    set body_end [string first endmodule $text $body_start]
    if {$body_end < 0} { error "$path: module $module has no endmodule" }

    set instances {}
    set position $body_start
    foreach statement [split [string range $text $body_start $body_end-1] ";"] {
        set line [expr {[regexp -all \n [string range $text 0 $position-1]] + 1}]
        incr line [regexp -all \n [lindex [regexp -inline {^\s*} $statement] 0]]
        incr position [expr {[string length $statement] + 1}]
        set statement [string trim $statement]
        if {$statement eq ""} continue
        set where "$path:$line"
        set keyword [lindex [regexp -inline {^\S+} $statement] 0]
        if {$keyword in {input output inout wire supply0 supply1 tri}} continue
        if {$keyword eq "assign"} { error "$where: assign joins nets, which the load check does not follow" }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$} \
                $statement - cell instance connections]} {
            error "$where: not an instance 'CELL NAME (.PIN(NET), ...)': [string range $statement 0 80]"
        }
        set instance [string trimleft $instance \\]
        if {[dict exists $instances $instance]} { error "$where: instance $instance twice" }
        set pins {}
        if {[string trim $connections] ne ""} {
            foreach connection [split $connections ,] {
                set connection [string trim $connection]
                if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$} $connection - pin net]} {
                    error "$where: instance $instance: '$connection' is not a named connection .PIN(NET)"
                }
                set net [string trim $net]
                if {[string index $net 0] eq "\\"} {
                    set net [string range $net 1 end]
                } elseif {$net ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $net]} {
                    error "$where: instance $instance pin $pin: '$net' is not a net name"
                }
                if {[dict exists $pins $pin]} { error "$where: instance $instance: pin $pin twice" }
                dict set pins $pin $net
            }
        }
        dict set instances $instance [dict create cell $cell pins $pins line $line]
    }
    return [dict create module $module instances $instances]
}

# --- declarations ---

# Declarations: phases, corner, frequency, inputs {NET {cell pin phase line}}
proc elr::load_check::read_declarations {path} {
    if {![file isfile $path]} { error "no declarations file $path" }
    set shapes {
        phases        {5 "phases PHI1 PHI2 PHI3 PHI4"}
        corner        {2 "corner NAME"}
        frequency_mhz {2 "frequency_mhz NUMBER"}
        input         {5 "input NET CELL PIN PHASE"}
    }
    set found {}
    set inputs {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        regsub {#.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set where "$path:$number"
        set keyword [lindex $words 0]
        if {![dict exists $shapes $keyword]} { error "$where: unknown keyword '$keyword'" }
        lassign [dict get $shapes $keyword] count shape
        if {[llength $words] != $count} { error "$where: want '$shape', got '[string trim $line]'" }
        if {$keyword eq "input"} {
            lassign $words - net cell pin phase
            if {[dict exists $inputs $net]} {
                error "$where: input $net twice (line [dict get $inputs $net line] and $number)"
            }
            if {$pin ni {OUT OUT_N}} { error "$where: input $net: pin '$pin' is not OUT or OUT_N" }
            dict set inputs $net [dict create cell $cell pin $pin phase $phase line $number]
            continue
        }
        if {[dict exists $found $keyword]} {
            error "$where: a second $keyword line (the first is line [dict get $found $keyword line])"
        }
        set value [lrange $words 1 end]
        switch -- $keyword {
            phases {
                if {[llength [lsort -unique [string tolower $value]]] != 4} { error "$where: the four phases must differ" }
            }
            frequency_mhz {
                if {![plain_number $value] || $value <= 0} { error "$where: frequency_mhz '$value' is not a number above 0" }
            }
        }
        dict set found $keyword [dict create value $value line $number]
    }
    foreach keyword {phases corner frequency_mhz} {
        if {![dict exists $found $keyword]} { error "$path: no '$keyword' line" }
    }
    set phases [dict get $found phases value]
    dict for {net input} $inputs {
        if {[dict get $input phase] ni $phases} {
            error "$path:[dict get $input line]: input $net: phase '[dict get $input phase]' is not one of $phases"
        }
    }
    return [dict create phases $phases corner [dict get $found corner value] \
        frequency [dict get $found frequency_mhz value] inputs $inputs]
}

# --- figures ---

# Figures of the load sweep: gate_ff, deck_fanout, own, limits, max_capacitance
# F_MHZ is kept as a double, so that 100 and 100.0 are one frequency.
proc elr::load_check::read_figures {path} {
    variable classes
    variable limit_classes
    if {![file isfile $path]} { error "no figures file $path" }
    set shapes {
        gate_ff_per_um  {3 "gate_ff_per_um CORNER VALUE"}
        deck_fanout     {4 "deck_fanout CELL CORNER VALUE"}
        own             {5 "own CELL RAIL CLASS VALUE"}
        limit           {8 "limit CELL CORNER F_MHZ CLASS RAIL VALUE BOUND"}
        max_capacitance {5 "max_capacitance CELL CORNER RAIL VALUE"}
    }
    set figures [dict create gate_ff {} deck_fanout {} own {} limits {} max_capacitance {}]
    set seen {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {![dict exists $shapes $kind]} { error "$where: not a figures line: $line" }
        lassign [dict get $shapes $kind] count shape
        if {[llength $words] != $count} { error "$where: want '$shape', got '$line'" }
        set value [lindex $words [expr {$kind eq "limit" ? 6 : $count - 1}]]
        if {![plain_number $value]} { error "$where: '$value' is not a number of fF: $line" }
        set value [expr {double($value)}]
        switch -- $kind {
            gate_ff_per_um {
                set key [lindex $words 1]
                set slot gate_ff
                set entry $value
            }
            deck_fanout {
                set key [lrange $words 1 2]
                set slot deck_fanout
                set entry $value
            }
            own {
                lassign $words - cell rail class
                if {$class ni $classes} { error "$where: class '$class' is not one of $classes" }
                if {$rail ni {OUT OUT_N} && !($rail eq "both" && $class eq "pair")} {
                    error "$where: own $class on rail '$rail' (OUT or OUT_N, or both for pair)"
                }
                set key [list $cell $rail $class]
                set slot own
                set entry $value
            }
            limit {
                lassign $words - cell corner frequency class rail - bound
                if {![plain_number $frequency] || $frequency <= 0} {
                    error "$where: F_MHZ '$frequency' is not a number above 0"
                }
                if {$class ni $limit_classes} { error "$where: class '$class' is not one of $limit_classes" }
                set want [expr {$class in {ground_both pair} ? "both" : "OUT OUT_N"}]
                if {$rail ni $want} { error "$where: a $class limit is on rail [join $want { or }], not '$rail'" }
                if {$bound ni {found ceiling floor}} { error "$where: bound '$bound' is not found, ceiling or floor" }
                set key [list $cell $corner [expr {double($frequency)}] $class $rail]
                set slot limits
                set entry [list $value $bound $number]
            }
            max_capacitance {
                lassign $words - cell corner rail
                if {$rail ni {OUT OUT_N both}} { error "$where: rail '$rail' is not OUT, OUT_N or both" }
                set key [list $cell $corner $rail]
                set slot max_capacitance
                set entry $value
            }
        }
        if {[dict exists $seen $kind $key]} {
            error "$where: $kind [join $key] twice (line [dict get $seen $kind $key] and $number)"
        }
        dict set seen $kind $key $number
        dict set figures $slot $key $entry
    }
    # A cell's own pair on both rails and on one rail would be the same capacitor twice.
    dict for {key value} [dict get $figures own] {
        lassign $key cell rail class
        if {$rail eq "both" && ([dict exists $figures own [list $cell OUT pair]]
                || [dict exists $figures own [list $cell OUT_N pair]])} {
            error "$path: own $cell pair is given on rail both and on a single rail"
        }
    }
    return $figures
}

# Ground load of a gate's own deck on each rail, fF
proc elr::load_check::deck_fanout {figures cell corner} {
    if {![dict exists $figures deck_fanout [list $cell $corner]]} {
        error "figures: no deck_fanout of $cell at $corner"
    }
    return [dict get $figures deck_fanout [list $cell $corner]]
}

# Limit of one class on one rail: {value bound from}
# Ground takes the lesser of the rail's own limit and the both-rails one. A floor counts
# as 0 fF whatever its figure, because no added load was seen to pass.
proc elr::load_check::class_limit {figures cell corner frequency class pin} {
    set frequency [expr {double($frequency)}]
    switch -- $class {
        ground  { set lines [list [list ground $pin] {ground_both both}] }
        pair    { set lines {{pair both}} }
        default { set lines [list [list $class $pin]] }
    }
    set best {}
    foreach line $lines {
        lassign $line name rail
        set key [list $cell $corner $frequency $name $rail]
        if {![dict exists $figures limits $key]} {
            error "figures: no limit for $cell at $corner, [format %g $frequency] MHz, $name $rail"
        }
        lassign [dict get $figures limits $key] value bound
        if {$bound eq "floor"} { set value 0.0 }
        set candidate [list $value $bound "$name $rail"]
        if {$best eq "" || [limit_below $candidate $best]} { set best $candidate }
    }
    return $best
}

proc elr::load_check::limit_below {a b} {
    lassign $a a_value a_bound
    lassign $b b_value b_bound
    if {$a_value == $b_value} { return [expr {$a_bound eq "floor" && $b_bound ne "floor"}] }
    return [expr {$a_value < $b_value}]
}

# Cell's own capacitance on a pin, 0 if not given
proc elr::load_check::own {figures cell pin class} {
    foreach rail [expr {$class eq "pair" ? [list $pin both] : [list $pin]}] {
        if {[dict exists $figures own [list $cell $rail $class]]} {
            return [dict get $figures own [list $cell $rail $class]]
        }
    }
    if {$class eq "ground"} { error "figures: no own $cell $pin ground" }
    return 0.0
}

# --- design ---

# Rails and phases of the design, nets in lower case
# A rail is {name instance pin cell phase complement}, with phase an index into phases and
# instance empty for a declared input.
proc elr::load_check::design {verilog declarations} {
    variable supply_pins
    set phases [dict get $declarations phases]
    set phase_nets {}
    foreach phase $phases { dict set phase_nets [string tolower $phase] [dict size $phase_nets] }

    # Each Verilog net once, whatever its case
    set names {}
    dict for {instance data} [dict get $verilog instances] {
        dict for {pin net} [dict get $data pins] {
            if {$net eq ""} continue
            set key [string tolower $net]
            if {[dict exists $names $key] && [dict get $names $key] ne $net} {
                error "Verilog: nets '[dict get $names $key]' and '$net' differ only in case, as SPICE cannot tell"
            }
            dict set names $key $net
        }
    }

    set rails {}
    set readers {}
    set used_phases {}
    foreach instance [lsort [dict keys [dict get $verilog instances]]] {
        set data [dict get $verilog instances $instance]
        set cell [dict get $data cell]
        set pins [dict get $data pins]
        set what "Verilog line [dict get $data line]: $instance ($cell)"
        if {![dict exists $pins PHI]} {
            dict for {pin net} $pins {
                if {$net ne "" && ![is_supply $net]} {
                    error "$what: signal pin $pin and no PHI pin; the load check judges PFAL gates only"
                }
            }
            continue
        }
        set phi [string tolower [dict get $pins PHI]]
        if {![dict exists $phase_nets $phi]} {
            error "$what: PHI on net '[dict get $pins PHI]', not one of the phases $phases"
        }
        dict set used_phases $phi 1
        foreach pin {OUT OUT_N} {
            if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} { error "$what: $pin is not connected" }
        }
        set out [string tolower [dict get $pins OUT]]
        set out_n [string tolower [dict get $pins OUT_N]]
        if {$out eq $out_n} { error "$what: OUT and OUT_N on one net" }
        foreach {pin net complement} [list OUT $out $out_n OUT_N $out_n $out] {
            if {[is_supply $net] || [dict exists $phase_nets $net]} {
                error "$what: $pin on net [dict get $pins $pin], a supply or phase net"
            }
            if {[dict exists $rails $net]} {
                set other [dict get $rails $net]
                error "net [dict get $pins $pin]: two drivers, [dict get $other instance]/[dict get $other pin] and $instance/$pin"
            }
            dict set rails $net [dict create name [dict get $pins $pin] instance $instance pin $pin \
                cell $cell phase [dict get $phase_nets $phi] complement $complement]
        }
        dict for {pin net} $pins {
            if {$pin in [list PHI OUT OUT_N {*}$supply_pins]} continue
            if {$net eq ""} { error "$what: input $pin is not connected" }
            set net [string tolower $net]
            if {[is_supply $net] || [dict exists $phase_nets $net]} continue
            set partner [expr {[string match *_N $pin] ? [string range $pin 0 end-2] : "${pin}_N"}]
            if {![dict exists $pins $partner] || [dict get $pins $partner] eq ""} {
                error "$what: input $pin has no partner $partner"
            }
            dict lappend readers $net [list $instance $pin [string tolower [dict get $pins $partner]]]
        }
    }

    # Declared inputs and their complements
    set inputs [dict get $declarations inputs]
    dict for {net input} $inputs {
        set key [string tolower $net]
        set what "input $net (declarations line [dict get $input line])"
        if {![dict exists $names $key]} { error "$what: no net $net in the Verilog" }
        if {[dict exists $rails $key]} {
            set other [dict get $rails $key]
            error "$what: the net is driven inside the design by [dict get $other instance]/[dict get $other pin]"
        }
        if {[is_supply $key] || [dict exists $phase_nets $key]} { error "$what: a supply or phase net" }
        set complement ""
        if {[dict exists $readers $key]} {
            set partners [lsort -unique [lmap reader [dict get $readers $key] {lindex $reader 2}]]
            if {[llength $partners] > 1} {
                error "$what: the gates that read it pair it with different nets ($partners)"
            }
            set complement [lindex $partners 0]
            set partner_input [lsearch -inline -nocase -exact [dict keys $inputs] $complement]
            if {$partner_input eq ""} {
                error "$what: its complement [dict get $names $complement] is not a declared input"
            }
            set partner [dict get $inputs $partner_input]
            if {[dict get $partner pin] eq [dict get $input pin] || [dict get $partner phase] ne [dict get $input phase]
                    || [dict get $partner cell] ne [dict get $input cell]} {
                error "$what: its complement $partner_input is declared\
                    [dict get $partner cell] [dict get $partner pin] [dict get $partner phase]"
            }
        }
        dict set rails $key [dict create name [dict get $names $key] instance "" pin [dict get $input pin] \
            cell [dict get $input cell] phase [dict get $phase_nets [string tolower [dict get $input phase]]] \
            complement $complement]
    }

    # Every net a gate reads has a driver
    foreach net [lsort [dict keys $readers]] {
        if {[dict exists $rails $net]} continue
        lassign [lindex [dict get $readers $net] 0] instance pin
        error "net [dict get $names $net] (read by $instance/$pin): no driver in the Verilog and no input line"
    }
    return [dict create phases $phases phase_nets $phase_nets used_phases [dict keys $used_phases] rails $rails]
}

# Class of a capacitor from a rail to another net
proc elr::load_check::classify {design net other} {
    variable phase_classes
    set rail [dict get $design rails $net]
    set phase [dict get $rail phase]
    if {$other eq $net} { return other }
    if {[is_supply $other]} { return ground }
    if {$other eq [dict get $rail complement]} { return pair }
    if {[dict exists $design phase_nets $other]} {
        return [lindex $phase_classes [expr {([dict get $design phase_nets $other] - $phase) % 4}]]
    }
    if {[dict exists $design rails $other] && [dict get $design rails $other phase] == ($phase + 3) % 4} {
        return stage_before
    }
    return other
}

# Capacitance per rail and class: {net {class {total_ff count}}}
proc elr::load_check::totals {design netlist} {
    set totals {}
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor element a b ff
        # A capacitor with both ends on one net loads it once.
        foreach {net other} [expr {$a eq $b ? [list $a $b] : [list $a $b $b $a]}] {
            if {![dict exists $design rails $net]} continue
            set class [classify $design $net $other]
            set total 0.0
            set count 0
            if {[dict exists $totals $net $class]} { lassign [dict get $totals $net $class] total count }
            dict set totals $net $class [list [expr {$total + $ff}] [incr count]]
        }
    }
    return $totals
}

# Fan-out gate width on a rail, um
# The driver's own latch devices (gate on the rail, drain or source on its complement)
# are left out.
proc elr::load_check::fanout_width {design netlist net} {
    set complement [dict get $design rails $net complement]
    set width 0.0
    foreach device [dict get $netlist transistors] {
        if {[dict get $device g] ne $net} continue
        if {$complement ne "" && $complement in [list [dict get $device d] [dict get $device s]]} continue
        set width [expr {$width + [dict get $device w]}]
    }
    return $width
}

# --- judging ---

# Judged rows, worst first, then the unjudged class other
# Ground is judged on every rail, since its fan-out gates load it. Another class is judged
# where a capacitor of it sits on the rail.
proc elr::load_check::judge {design netlist figures corner frequency} {
    variable classes
    set frequency [expr {double($frequency)}]
    set stated 0
    foreach key [dict keys [dict get $figures limits]] {
        if {[lindex $key 1] eq $corner && [lindex $key 2] == $frequency} { set stated 1; break }
    }
    if {!$stated} { error "figures: no limit at $corner, [format %g $frequency] MHz" }
    if {![dict exists $figures gate_ff $corner]} { error "figures: no gate_ff_per_um for corner $corner" }
    set gate_ff [dict get $figures gate_ff $corner]

    # Every rail and driving phase must be in the netlist, or it would load nothing.
    foreach net [concat [lsort [dict keys [dict get $design rails]]] [dict get $design used_phases]] {
        if {![dict exists $netlist nodes $net]} {
            set name [expr {[dict exists $design rails $net] ? [dict get $design rails $net name] : $net}]
            error "net $name of the Verilog is not in the netlist"
        }
    }

    set totals [totals $design $netlist]
    set judged {}
    set unjudged {}
    foreach net [lsort [dict keys [dict get $design rails]]] {
        set rail [dict get $design rails $net]
        dict with rail {}
        set row [dict create net $name driver [expr {$instance eq "" ? "input" : $instance}]/$pin \
            cell $cell phase [lindex [dict get $design phases] $phase]]
        foreach class [concat $classes other] {
            if {[dict exists $totals $net $class]} {
                set total [lindex [dict get $totals $net $class] 0]
            } elseif {$class eq "ground"} {
                set total 0.0
            } else {
                continue
            }
            dict set row class $class
            dict set row total $total
            if {$class eq "other"} {
                lappend unjudged [dict merge $row {own "" fanout "" added "" limit "" bound "" from "" excess ""
                    verdict "no stated limit (not judged)"}]
                continue
            }
            # The driver of a declared input is outside the netlist, and so is its own capacitance.
            set own_ff [expr {$instance eq "" ? 0.0 : [own $figures $cell $pin $class]}]
            set fanout ""
            set added [expr {$total - $own_ff}]
            if {$class eq "ground"} {
                set fanout [expr {$gate_ff * [fanout_width $design $netlist $net]}]
                set added [expr {$added + $fanout - [deck_fanout $figures $cell $corner]}]
            }
            lassign [class_limit $figures $cell $corner $frequency $class $pin] limit bound from
            set over [expr {$added > $limit}]
            lappend judged [dict merge $row [dict create own $own_ff fanout $fanout added $added \
                limit $limit bound $bound from $from excess [expr {$added - $limit}] \
                verdict [expr {$over ? "over" : "within"}]]]
        }
    }
    # Ties keep net and class order, because lsort is stable and the rows come in that order.
    set order [lsort -indices -decreasing -real [lmap row $judged {dict get $row excess}]]
    set rows [lmap i $order {lindex $judged $i}]
    set order [lsort -indices -decreasing -real [lmap row $unjudged {dict get $row total}]]
    lappend rows {*}[lmap i $order {lindex $unjudged $i}]
    return $rows
}

# --- report ---

proc elr::load_check::ff {value} {
    if {$value eq ""} { return - }
    set text [format %.3f $value]
    if {$text eq "-0.000"} { return 0.000 }
    return $text
}

# Report text and count of nets over
proc elr::load_check::report {inputs declarations rows} {
    lassign $inputs netlist verilog declarations_path figures
    set lines [list "load_check: netlist      $netlist" "load_check: verilog      $verilog" \
        "load_check: declarations $declarations_path" "load_check: figures      $figures" \
        "load_check: corner [dict get $declarations corner], [dict get $declarations frequency] MHz;\
            loads in fF, added = total - own (+ fan-out gates - deck fan-out, class ground)"]
    set table [list {net driver cell phase class total own fan-out added limit bound verdict}]
    set nets {}
    set over {}
    set unjudged 0
    foreach row $rows {
        dict with row {}
        dict set nets $net 1
        if {$verdict eq "over"} { dict set over $net 1 }
        if {$class eq "other"} { incr unjudged }
        set shown_bound [expr {$bound eq "" ? "-" : $bound}]
        if {$class eq "ground" && $from ne ""} { set shown_bound "$bound ([lindex $from 0])" }
        lappend table [list $net $driver $cell $phase $class [ff $total] [ff $own] [ff $fanout] \
            [ff $added] [ff $limit] $shown_bound $verdict]
    }
    set widths [lrepeat 12 0]
    foreach cells $table {
        set i 0
        foreach cell $cells {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    foreach cells $table {
        set text ""
        set i 0
        foreach cell $cells width $widths {
            # Names left, numbers right
            set align [expr {$i in {5 6 7 8 9} ? "" : "-"}]
            append text [format "%${align}${width}s  " $cell]
            incr i
        }
        lappend lines [string trimright $text]
    }
    if {$unjudged} {
        lappend lines "load_check: $unjudged rows of class other have no stated limit and are not judged"
    }
    lappend lines "load_check: [dict size $nets] nets, [dict size $over] over"
    return [list [join $lines \n] [dict size $over]]
}

# Whole check: {report_text over_count}
proc elr::load_check::check {netlist_path verilog_path declarations_path figures_path} {
    set declarations [read_declarations $declarations_path]
    set figures [read_figures $figures_path]
    set verilog [read_verilog $verilog_path]
    set netlist [read_netlist $netlist_path]
    set design [design $verilog $declarations]
    set rows [judge $design $netlist $figures [dict get $declarations corner] [dict get $declarations frequency]]
    return [report [list $netlist_path $verilog_path $declarations_path $figures_path] $declarations $rows]
}

# Exit status: 0 none over, 1 a net over its limit, 2 an input it cannot read
proc elr::load_check::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh bench/load_check.tcl NETLIST VERILOG DECLARATIONS FIGURES"
        return 2
    }
    if {[catch {check {*}$arguments} result]} {
        puts stderr "load_check: $result"
        return 2
    }
    lassign $result text over
    puts $text
    return [expr {$over > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [elr::load_check::main $argv]
}
