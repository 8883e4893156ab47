# Slice schematic against its structural Verilog netlist

namespace eval elr::slice_netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach {command file} {::elr::load_check::read_verilog bench/load_check.tcl
        ::elr::correct::module_ports bench/gen_correct.tcl} {
    if {[info commands $command] eq ""} { source [file join $elr::slice_netlist::root $file] }
}

# The subcircuit's ports and its X lines {NAME {nets cell}}, continuation lines joined
proc elr::slice_netlist::read_subckt {path name} {
    if {![file isfile $path]} { error "no schematic $path" }
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\+(.*)$} $line - rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set ports ""
    set instances {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} continue
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            if {[string index $first 0] ne "x" || [llength $words] < 3} {
                error "$path: a line of $name that is not an instance 'XNAME NET ... CELL': '$line'"
            }
            set instance [string range [lindex $words 0] 1 end]
            if {[dict exists $instances $instance]} { error "$path: instance X$instance twice" }
            dict set instances $instance [list [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    if {$ports eq ""} { error "$path has no subcircuit $name" }
    return [list $ports $instances]
}

# A schematic's gate serves for the netlist's when it is the same cell or its LVT latch twin
proc elr::slice_netlist::same_gate {netlist_cell schematic_cell} {
    if {$schematic_cell eq $netlist_cell} { return 1 }
    return [expr {[regexp {^elr_pfal_(\w+)$} $netlist_cell - name] && $schematic_cell eq "elr_pfal_lvt_$name"}]
}

# Differences between the schematic and the netlist, one line each; empty when they agree.
# Each netlist instance must be an X line of the same name, cell (or its LVT latch twin) and
# nets in the cell's port order (supplies VPWR and VGND), and the subcircuit's ports must be
# the model's.
proc elr::slice_netlist::compare {schematic name verilog model} {
    lassign [read_subckt $schematic $name] ports instances
    set netlist [elr::load_check::read_verilog $verilog]
    set differences {}
    set wanted [elr::correct::module_ports $model $name elr::slice_netlist]
    if {$ports ne $wanted} { lappend differences "ports '$ports', the model's are '$wanted'" }
    set cells_dir [file join [file dirname [file dirname [file normalize $model]]] cells]
    dict for {instance found} [dict get $netlist instances] {
        set cell [dict get $found cell]
        set pins [dict get $found pins]
        set nets {}
        foreach pin [elr::correct::module_ports [file join $cells_dir $cell.v] $cell elr::slice_netlist] {
            if {$pin in {VPWR VGND}} {
                lappend nets $pin
            } elseif {[dict exists $pins $pin]} {
                lappend nets [dict get $pins $pin]
            } else {
                lappend nets "(no $pin)"
            }
        }
        if {![dict exists $instances $instance]} {
            lappend differences "X$instance is missing ($cell [join $nets { }])"
            continue
        }
        lassign [dict get $instances $instance] drawn drawn_cell
        if {![same_gate $cell $drawn_cell] || $drawn ne $nets} {
            lappend differences "X$instance is '[join $drawn { }] $drawn_cell', the netlist's is '[join $nets { }] $cell'"
        }
        dict unset instances $instance
    }
    foreach instance [dict keys $instances] { lappend differences "X$instance is not in $verilog" }
    return $differences
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh bench/slice_netlist.tcl SCHEMATIC SUBCKT VERILOG MODEL"
        exit 2
    }
    if {[catch {elr::slice_netlist::compare {*}$argv} differences]} {
        puts stderr "slice_netlist: $differences"
        exit 1
    }
    foreach line $differences { puts $line }
    exit [expr {[llength $differences] > 0}]
}
