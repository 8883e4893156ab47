# The phase check (architecture R18, section 8). A PFAL gate is a latch clocked by its
# power-clock, so a gate on PHIk may only be fed by gates on PHI(k-1 mod 4); STA cannot see a
# wrong phase (a PHI1 -> PHI4 path has positive slack), so this check reads the connectivity.
# Run (openroad takes no script arguments, hence the environment):
#   ELR_ODB=build/block/6_final.odb ELR_PORT_PHASES=block/mul2x2_port_phases.txt \
#       openroad -no_init -exit block/phase_check.tcl
# It prints a line per fault, "phase_check: ...", then the last line
#   phase_check: PASS (G gates, I inputs judged)   exit 0
#   phase_check: FAIL (N faults)                   exit 1
#   phase_check: ERROR: WHAT                       exit 2: a file it cannot read, a
#                                                  declaration it cannot parse, a Tcl error
# Rules:
#   - The phase nets are the nets of the ports named on the `phases` line, in order. A gate is
#     an instance whose master has a pin PHI; its phase is the phase net on that pin.
#   - Every signal input of a gate (INPUT, SIGNAL, not PHI) is on a net with exactly one
#     driver: an output of a gate one phase earlier, a block input declared one phase earlier,
#     a declared tie port or an output of a declared tie_cell.
#   - Every output port declared with a phase is driven by exactly one gate on that phase.
#   - Every signal port (not a phase, not POWER or GROUND) is declared exactly once, with its
#     direction; every declared name is such a port.
#   - A phase net reaches only PHI pins and its own port; a PHI pin only a phase net; a
#     supply pin only a POWER or GROUND net (or nothing): no phase on a data pin or a rail.
#   - An instance with signal pins and no PHI is a fault unless its master is a declared
#     tie_cell; masters with only supply pins (taps, fills) are not judged.
# Declarations (ELR_PORT_PHASES): read line by line, never sourced; '#' starts a comment.
#   phases PHI1 PHI2 PHI3 PHI4   the four phase ports, each feeding the next, PHI4 feeding PHI1
#   input  NAME PHASE            the phase of the gate outside that drives this port
#   output NAME PHASE            the phase of the gate inside that drives this port
#   tie    NAME                  an input port carrying a DC level, accepted at any phase
#   tie_cell MASTER              a master whose outputs are DC levels

namespace eval elr::phase_check {
    variable faults {}
}

proc elr::phase_check::fault {text} {
    variable faults
    lappend faults $text
}

# The declarations as a dict: phases {names}, ports {name {{kind phase line} ...}},
# tie_cells {master {line ...}}. Any line it cannot parse is an error naming the line.
proc elr::phase_check::read_declarations {path} {
    if {![file isfile $path]} { error "no declarations file '$path'" }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set phases {}
    set phases_line 0
    set ports {}
    set tie_cells {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set where "$path:$number"
        set keyword [lindex $words 0]
        switch -exact -- $keyword {
            phases   { set want 5; set shape "phases P1 P2 P3 P4" }
            input    { set want 3; set shape "input NAME PHASE" }
            output   { set want 3; set shape "output NAME PHASE" }
            tie      { set want 2; set shape "tie NAME" }
            tie_cell { set want 2; set shape "tie_cell MASTER" }
            default  { error "$where: unknown keyword '$keyword'" }
        }
        if {[llength $words] != $want} {
            error "$where: want '$shape', got '[string trim $line]'"
        }
        switch -exact -- $keyword {
            phases {
                if {$phases_line} { error "$where: a second phases line (the first is line $phases_line)" }
                set phases [lrange $words 1 end]
                if {[llength [lsort -unique $phases]] != 4} { error "$where: the four phases must differ" }
                set phases_line $number
            }
            input - output { dict lappend ports [lindex $words 1] [list $keyword [lindex $words 2] $number] }
            tie            { dict lappend ports [lindex $words 1] [list tie "" $number] }
            tie_cell       { dict lappend tie_cells [lindex $words 1] $number }
        }
    }
    if {!$phases_line} { error "$path: no 'phases' line" }
    dict for {name declarations} $ports {
        foreach declaration $declarations {
            lassign $declaration kind phase number
            if {$kind ne "tie" && $phase ni $phases} {
                error "$path:$number: phase '$phase' of $name is not one of the phases ($phases)"
            }
        }
    }
    return [dict create phases $phases ports $ports tie_cells $tie_cells]
}

proc elr::phase_check::is_supply {type} {
    return [expr {$type in {POWER GROUND}}]
}

proc elr::phase_check::pin_name {iterm} {
    return "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
}

# A net's drivers, each {iterm OBJECT} or {port OBJECT}, sorted by name: outputs (and inouts) of instances
# other than supply pins, and block ports that bring a signal in.
proc elr::phase_check::drivers {net} {
    set found {}
    foreach iterm [$net getITerms] {
        set mterm [$iterm getMTerm]
        if {[is_supply [$mterm getSigType]]} continue
        if {[$mterm getIoType] in {OUTPUT INOUT}} { lappend found [list [pin_name $iterm] iterm $iterm] }
    }
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] in {INPUT INOUT}} { lappend found [list "port [$bterm getName]" port $bterm] }
    }
    return [lmap d [lsort -index 0 $found] {lrange $d 1 2}]
}

proc elr::phase_check::driver_name {driver} {
    lassign $driver kind object
    return [expr {$kind eq "port" ? "port [$object getName]" : [pin_name $object]}]
}

# The one driver of a net, or a fault about what the net has instead ("" after a fault).
proc elr::phase_check::one_driver {net what} {
    set found [drivers $net]
    if {[llength $found] == 0} {
        fault "$what: no driver"
        return ""
    }
    if {[llength $found] > 1} {
        fault "$what: [llength $found] drivers ([join [lmap d $found {driver_name $d}] {, }]), needs one"
        return ""
    }
    return [lindex $found 0]
}

proc elr::phase_check::main {} {
    variable faults
    foreach name {ELR_ODB ELR_PORT_PHASES} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    set declarations [read_declarations $::env(ELR_PORT_PHASES)]
    set phases [dict get $declarations phases]
    set ports [dict get $declarations ports]
    set tie_cells [dict get $declarations tie_cells]

    set odb $::env(ELR_ODB)
    if {![file isfile $odb]} { error "no odb '$odb'" }
    if {[catch {read_db $odb} message]} { error "cannot read odb '$odb': $message" }
    set chip [[ord::get_db] getChip]
    if {$chip eq "NULL" || [$chip getBlock] eq "NULL"} { error "odb '$odb' holds no block" }
    set block [$chip getBlock]

    # Phase nets: the nets of the phase ports, each index its phase.
    array set phase_of_net {}
    foreach phase $phases {
        set bterm [$block findBTerm $phase]
        if {$bterm eq "NULL"} {
            fault "phase $phase: the block has no port $phase"
            continue
        }
        set net [$bterm getNet]
        if {$net eq "NULL"} {
            fault "phase $phase: port $phase is on no net"
        } elseif {[info exists phase_of_net($net)]} {
            fault "phase $phase: port $phase is on the net of phase $phase_of_net($net)"
        } else {
            set phase_of_net($net) $phase
        }
    }
    # A phase net reaches only PHI pins (of gates) and its own port.
    foreach net [array names phase_of_net] {
        set phase $phase_of_net($net)
        if {[is_supply [$net getSigType]]} { fault "net [$net getName] (phase $phase) is a [$net getSigType] net" }
        foreach iterm [$net getITerms] {
            if {[[$iterm getMTerm] getName] ne "PHI"} {
                fault "net [$net getName] (phase $phase) reaches [pin_name $iterm], not a PHI pin"
            }
        }
        foreach bterm [$net getBTerms] {
            if {[$bterm getName] ne $phase} {
                fault "net [$net getName] (phase $phase) reaches port [$bterm getName], not its own port"
            }
        }
    }

    # Declared names against the block's ports.
    dict for {name declared} $ports {
        set lines [lmap d $declared {lindex $d 2}]
        if {[llength $declared] > 1} { fault "port $name: declared [llength $declared] times (lines [join $lines {, }])" }
        set bterm [$block findBTerm $name]
        lassign [lindex $declared 0] kind phase number
        if {$bterm eq "NULL"} {
            fault "declared $kind $name (line $number): the block has no port $name"
        } elseif {$name in $phases} {
            fault "declared $kind $name (line $number): $name is a phase"
        } elseif {[is_supply [$bterm getSigType]] || ([$bterm getNet] ne "NULL" && [is_supply [[$bterm getNet] getSigType]])} {
            fault "declared $kind $name (line $number): $name is a supply port, which needs no declaration"
        } elseif {[$bterm getIoType] ne [expr {$kind eq "output" ? "OUTPUT" : "INPUT"}]} {
            fault "declared $kind $name (line $number): port $name is [$bterm getIoType]"
        }
    }
    foreach bterm [$block getBTerms] {
        set name [$bterm getName]
        set net [$bterm getNet]
        if {$name in $phases || [is_supply [$bterm getSigType]]
                || ($net ne "NULL" && [is_supply [$net getSigType]])} continue
        if {![dict exists $ports $name]} { fault "port $name: not declared" }
    }
    dict for {master lines} $tie_cells {
        if {[llength $lines] > 1} { fault "tie_cell $master: declared [llength $lines] times (lines [join $lines {, }])" }
        set found [[ord::get_db] findMaster $master]
        if {$found eq "NULL"} {
            fault "declared tie_cell $master (line [lindex $lines 0]): no such master in the odb"
        } elseif {[$found findMTerm PHI] ne "NULL"} {
            fault "declared tie_cell $master (line [lindex $lines 0]): it has a PHI pin"
        }
    }

    # Instances: gates (with their phases), tie cells, the rest.
    array set phase_of_inst {}
    set gates {}
    set tie_insts {}
    foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
        set master [$inst getMaster]
        set name [$inst getName]
        # A supply pin only on a supply net (or on none): no phase or signal on a rail pin.
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if {[is_supply [[$iterm getMTerm] getSigType]] && $net ne "NULL" && ![is_supply [$net getSigType]]
                    && ![info exists phase_of_net($net)]} {
                fault "[pin_name $iterm] ([[$iterm getMTerm] getSigType]) on net [$net getName], not a supply net"
            }
        }
        if {[$master findMTerm PHI] ne "NULL"} {
            lappend gates $inst
            set net [[$inst findITerm PHI] getNet]
            if {$net eq "NULL"} {
                fault "$name/PHI: not connected"
            } elseif {![info exists phase_of_net($net)]} {
                fault "$name/PHI on net [$net getName]: not a phase net ([join $phases { }])"
            } else {
                set phase_of_inst($name) $phase_of_net($net)
            }
            foreach mterm [$master getMTerms] {
                set kind "[$mterm getIoType] [$mterm getSigType]"
                if {[$mterm getName] eq "PHI" || [is_supply [$mterm getSigType]]
                        || $kind in {{INPUT SIGNAL} {OUTPUT SIGNAL}}} continue
                fault "$name ([$master getName]): pin [$mterm getName] is $kind, which a PFAL gate does not have"
            }
            continue
        }
        set signal_pins [lmap m [$master getMTerms] {if {[is_supply [$m getSigType]]} continue; $m getName}]
        if {[llength $signal_pins] == 0} continue
        if {[dict exists $tie_cells [$master getName]]} {
            lappend tie_insts $name
        } else {
            fault "instance $name ([$master getName]): signal pins and no PHI pin, not a PFAL gate nor a declared tie_cell"
        }
    }
    if {[llength $gates] == 0} { fault "the block holds no PFAL gate (no instance with a PHI pin)" }

    # Each gate input: one driver, one phase earlier.
    set judged 0
    foreach inst $gates {
        set name [$inst getName]
        if {![info exists phase_of_inst($name)]} continue
        set phase $phase_of_inst($name)
        set earlier [lindex $phases [expr {([lsearch -exact $phases $phase] + 3) % 4}]]
        foreach iterm [$inst getITerms] {
            set mterm [$iterm getMTerm]
            if {[$mterm getName] eq "PHI" || [$mterm getIoType] ne "INPUT" || [$mterm getSigType] ne "SIGNAL"} continue
            incr judged
            set net [$iterm getNet]
            set what "[pin_name $iterm] ($phase)"
            if {$net eq "NULL"} { fault "$what: not connected"; continue }
            # A phase net on a data pin is its own fault above.
            if {[info exists phase_of_net($net)]} continue
            append what " on net [$net getName]"
            if {[is_supply [$net getSigType]]} { fault "$what: a [$net getSigType] net, not a signal"; continue }
            set driver [one_driver $net $what]
            if {$driver eq ""} continue
            lassign $driver kind object
            if {$kind eq "port"} {
                set port [$object getName]
                set declared [expr {[dict exists $ports $port] ? [lindex [dict get $ports $port] 0] : ""}]
                lassign $declared port_kind port_phase
                if {$port in $phases} {
                    fault "$what: driver port $port is a phase"
                } elseif {$port_kind eq "tie"} {
                } elseif {$port_kind ne "input"} {
                    fault "$what: driver port $port has no declared input phase"
                } elseif {$port_phase ne $earlier} {
                    fault "$what: driver port $port declared $port_phase, needs $earlier"
                }
                continue
            }
            set driver_inst [[$object getInst] getName]
            if {$driver_inst in $tie_insts} continue
            if {[[[$object getInst] getMaster] findMTerm PHI] eq "NULL"} {
                fault "$what: driver [pin_name $object] ([[[$object getInst] getMaster] getName]) is not a PFAL gate"
            } elseif {![info exists phase_of_inst($driver_inst)]} {
                fault "$what: driver [pin_name $object] has no phase"
            } elseif {$phase_of_inst($driver_inst) ne $earlier} {
                fault "$what: driver [pin_name $object] on $phase_of_inst($driver_inst), needs $earlier"
            }
        }
    }

    # Each declared output port: driven by one gate on its phase.
    foreach name [lsort [dict keys $ports]] {
        lassign [lindex [dict get $ports $name] 0] kind phase
        set bterm [$block findBTerm $name]
        if {$kind ne "output" || $bterm eq "NULL" || [$bterm getIoType] ne "OUTPUT"} continue
        set net [$bterm getNet]
        set what "port $name (output $phase)"
        if {$net eq "NULL"} { fault "$what: not connected"; continue }
        if {[info exists phase_of_net($net)]} continue
        append what " on net [$net getName]"
        set driver [one_driver $net $what]
        if {$driver eq ""} continue
        lassign $driver kind object
        if {$kind eq "port"} {
            fault "$what: driver port [$object getName] is not a gate"
        } elseif {[[[$object getInst] getMaster] findMTerm PHI] eq "NULL"} {
            fault "$what: driver [pin_name $object] ([[[$object getInst] getMaster] getName]) is not a PFAL gate"
        } elseif {![info exists phase_of_inst([[$object getInst] getName])]} {
            fault "$what: driver [pin_name $object] has no phase"
        } elseif {$phase_of_inst([[$object getInst] getName]) ne $phase} {
            fault "$what: driver [pin_name $object] on $phase_of_inst([[$object getInst] getName]), needs $phase"
        }
    }

    foreach text $faults { puts "phase_check: $text" }
    if {[llength $faults] > 0} {
        puts "phase_check: FAIL ([llength $faults] faults)"
        return 1
    }
    puts "phase_check: PASS ([llength $gates] gates, $judged inputs judged)"
    return 0
}

# Whatever it cannot read or decide ends here: no PASS line, a non-zero exit.
if {[catch {elr::phase_check::main} status]} {
    puts "phase_check: ERROR: $status"
    exit 2
}
exit $status
