# Phase buses, their met4 stripes and the PHI bars' vias

# Met3 buses in every row, met4 stripes and PHI pins
proc elr::blk::draw_phase_buses {} {
    variable phases
    set tracks [elr::tech phase_bus_tracks]
    set stripes [elr::block_value phase_stripe_x]
    if {[llength $tracks] != [llength $phases] || [llength $stripes] != [llength $phases]} {
        error "block: [llength $phases] phases, [llength $tracks] bus tracks, [llength $stripes] stripes"
    }
    set bus_half [expr {[elr::block_value bus_width] / 2.0}]
    set stripe_half [expr {[elr::block_value stripe_width] / 2.0}]
    # Bus reaches past the stripe by the via3's met3 pad
    set via3_reach [via_reach M3M4_PR met3]
    set pin [elr::block_value pin_length]
    set rows [rows]
    set x_hi [lindex $rows 0 2]
    set top [um [[[ord::get_db_block] getDieArea] yMax]]
    foreach phase $phases track $tracks x $stripes {
        set swire [special_net $phase CLOCK]
        set lowest {}
        foreach row $rows {
            set y [expr {[lindex $row 0] + $track}]
            if {$lowest eq ""} { set lowest $y }
            wire_rect $swire met3 [expr {$x - $via3_reach}] [expr {$y - $bus_half}] $x_hi [expr {$y + $bus_half}] STRIPE
            wire_via $swire M3M4_PR $x $y
        }
        wire_rect $swire met4 [expr {$x - $stripe_half}] [expr {$lowest - $stripe_half}] [expr {$x + $stripe_half}] $top STRIPE
        port_pin $phase INPUT met4 [expr {$x - $stripe_half}] [expr {$top - $pin}] [expr {$x + $stripe_half}] $top
    }
}

# Bus track (um above the row base) of a phase net
proc elr::blk::bus_track {phase} {
    variable phases
    set k [lsearch -exact $phases $phase]
    if {$k < 0} { error "block: PHI pin on net '$phase', which is no phase" }
    return [lindex [elr::tech phase_bus_tracks] $k]
}

# Via2 from each PHI bar to its phase's bus
proc elr::blk::strap_phi_bars {} {
    set count 0
    foreach inst [[ord::get_db_block] getInsts] {
        set iterm [$inst findITerm PHI]
        if {$iterm eq "NULL" || $iterm eq ""} continue
        set net [$iterm getNet]
        if {$net eq "NULL" || $net eq ""} { error "block: [$inst getName] has no net on PHI" }
        set phase [$net getName]
        set bar [$iterm getBBox]
        set x [um [expr {([$bar xMin] + [$bar xMax]) / 2}]]
        set y [expr {[um [[$inst getBBox] yMin]] + [bus_track $phase]}]
        wire_via [lindex [$net getSWires] 0] M2M3_PR $x $y
        incr count
    }
    return $count
}
