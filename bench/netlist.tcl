# SPICE .subckt reader and template check

namespace eval elr::netlist {
    variable here [file dirname [file normalize [info script]]]
    # Template devices by kind
    variable template_models {
        nfet sky130_fd_pr__special_nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
        lvt_pfet sky130_fd_pr__pfet_01v8_lvt
    }
}

if {[info commands ::elr::tech] eq ""} {
    source [file join [file dirname $::elr::netlist::here] tech elramp.tcl]
}

# SPICE number with scale suffix (360000u, 2meg) as a double
proc elr::netlist::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text - mantissa suffix]} {
        error "elr::netlist: '$text' is not a SPICE number"
    }
    set scale {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set value [expr {double($mantissa) * [dict get $scale [string tolower $suffix]]}]
    # Round to nine digits, so that 360000u and 0.36 give the same double.
    return [expr {double([format %.9g $value])}]
}

# Statements of a file as {first_line text}, continuations joined
proc elr::netlist::statements {path} {
    if {![file isfile $path]} {
        error "elr::netlist: no netlist file $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set statements {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        # Comments: whole lines, and ngspice's inline ';', ' $' and '//'
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {(;|\s\$|//).*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "elr::netlist: $path:$number: '+' continuation with no statement before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }
    return $statements
}

# Transistor line (X or M): instance d g s b model w l parameters
# Sizes follow the kit's .option scale=1.0u, so w=360000u and w=0.36 are both 0.36 um.
proc elr::netlist::transistor {where text} {
    # Join 'w = 0.36' into 'w=0.36'
    regsub -all {\s*=\s*} $text = text
    set words [regexp -all -inline {\S+} $text]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set positional [lrange $words 0 $first-1]
    if {[llength $positional] != 6} {
        error "elr::netlist: $where: device line is not 'NAME d g s b MODEL w=.. l=..': $text"
    }
    lassign $positional instance d g s b model
    set parameters {}
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^=]+)$} $word - key value]} {
            error "elr::netlist: $where: '$word' is not a parameter 'name=value' in: $text"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            error "elr::netlist: $where: parameter $key given twice in: $text"
        }
        dict set parameters $key $value
    }
    set device [dict create instance $instance d $d g $g s $s b $b model [string tolower $model]]
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "elr::netlist: $where: device $instance has no $key: $text"
        }
        if {[catch {number [dict get $parameters $key]} value]} {
            error "elr::netlist: $where: device $instance: $value"
        }
        dict set device $key $value
        dict unset parameters $key
    }
    dict set device parameters $parameters
    return $device
}

# One .subckt, its name in any case: name ports transistors others
# others holds every element that is not an X or M line (Magic's Cw parasitics).
proc elr::netlist::read_subckt {path cell} {
    set found {}
    set inside 0
    set ended 0
    foreach statement [statements $path] {
        lassign $statement number text
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
                if {[dict size $found]} {
                    error "elr::netlist: $where: a second .subckt $cell"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    # Parameters after the ports
                    if {[string match -nocase params:* $word] || [string match *=* $word]} break
                    lappend ports $word
                }
                set found [dict create name [lindex $words 1] ports $ports transistors {} others {}]
                set inside 1
                set ended 0
            }
            continue
        }
        switch -glob -- $first {
            .ends {
                if {[llength $words] > 1 && ![string equal -nocase [lindex $words 1] $cell]} {
                    error "elr::netlist: $where: '.ends [lindex $words 1]' closes .subckt $cell"
                }
                set inside 0
                set ended 1
            }
            .* {
                error "elr::netlist: $where: '$first' inside .subckt $cell is not read by this checker"
            }
            x* - m* {
                dict lappend found transistors [transistor $where $text]
            }
            default {
                dict lappend found others [list [lindex $words 0] [string index $first 0] $text]
            }
        }
    }
    if {![dict size $found]} {
        error "elr::netlist: $path holds no .subckt $cell"
    }
    if {!$ended} {
        error "elr::netlist: $path: .subckt $cell has no .ends (truncated file?)"
    }
    return $found
}

# Findings of one .subckt against the template, none on a pass
# The expectation holds transistors (the count) and may hold ports (their order), widened
# {KEY {INSTANCE ...}} (devices at the template entry KEY in place of the nfet or pfet
# width, as docs/sizing.md records) and latch lvt (pfet_01v8_lvt latch pfets at
# lvt_latch_length, and no standard pfet).
proc elr::netlist::check {path cell expectation} {
    variable template_models
    if {![dict exists $expectation transistors]} {
        error "elr::netlist: the expectation for $cell names no transistor count"
    }
    set subckt [read_subckt $path $cell]
    set findings {}
    set transistors [dict get $subckt transistors]
    set want [dict get $expectation transistors]
    if {[llength $transistors] != $want} {
        lappend findings "$cell: [llength $transistors] transistors, expected $want"
    }
    if {[dict exists $expectation ports] && [dict get $subckt ports] ne [dict get $expectation ports]} {
        lappend findings "$cell: ports '[dict get $subckt ports]', expected '[dict get $expectation ports]'"
    }
    set pfet pfet
    set pfet_length [elr::tech gate_length]
    if {[dict exists $expectation latch]} {
        switch -- [dict get $expectation latch] {
            standard {}
            lvt {
                set pfet lvt_pfet
                set pfet_length [elr::tech lvt_latch_length]
            }
            default { error "elr::netlist: a latch is standard or lvt, not '[dict get $expectation latch]'" }
        }
    }
    set widths [dict create \
        [dict get $template_models nfet] [elr::tech nfet_width] \
        [dict get $template_models $pfet] [elr::tech pfet_width]]
    set lengths [dict create \
        [dict get $template_models nfet] [elr::tech gate_length] \
        [dict get $template_models $pfet] $pfet_length]
    set widened {}
    if {[dict exists $expectation widened]} {
        foreach {key instances} [dict get $expectation widened] {
            foreach instance $instances { dict set widened $instance [elr::tech $key] }
        }
    }
    foreach device $transistors {
        set instance [dict get $device instance]
        set model [dict get $device model]
        if {[dict exists $widths $model]} {
            set want_w [dict get $widths $model]
            if {[dict exists $widened $instance]} {
                set want_w [dict get $widened $instance]
                dict unset widened $instance
            }
        } elseif {[string match *nfet* $model]} {
            lappend findings "$instance is $model, the template's nfet is [dict get $template_models nfet]"
        } elseif {[string match *pfet* $model]} {
            lappend findings "$instance is $model, the template's pfet is [dict get $template_models $pfet]"
        } else {
            lappend findings "$instance: unknown device model $model"
        }
        # 1e-6 um is far below the 0.005 um grid and far above rounding.
        if {[dict exists $widths $model] && abs([dict get $device w] - $want_w) > 1e-6} {
            lappend findings "$instance ($model) W=[dict get $device w] um, the template has $want_w"
        }
        if {[dict exists $lengths $model] && abs([dict get $device l] - [dict get $lengths $model]) > 1e-6} {
            lappend findings "$instance ($model) L=[dict get $device l] um, the template has [dict get $lengths $model]"
        }
        # A multiplier or finger count changes the device the W describes.
        foreach key {m mult nf} {
            if {[dict exists $device parameters $key]} {
                set value [dict get $device parameters $key]
                if {[catch {number $value} count] || $count != 1} {
                    lappend findings "$instance has $key=$value; the template has single devices"
                }
            }
        }
    }
    foreach instance [dict keys $widened] {
        lappend findings "$instance is named as widened but is not a template device of $cell"
    }
    foreach other [dict get $subckt others] {
        lassign $other instance kind text
        if {$kind ne "c"} {
            lappend findings "$instance is not a transistor or a capacitor: $text"
        }
    }
    return $findings
}
