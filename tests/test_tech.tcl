# The template procedures of tech/elramp.tcl: elr::tech gives each entry and names a
# missing or garbled one; elr::on_mfg_grid, elr::on_pin_grid and elr::cell_width accept
# what the template allows and refuse what is just off it.
# Run: tclsh tests/test_tech.tcl
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set tech_file [file join $root tech elramp.tcl]
set run [run_folder tech]

source $tech_file

# Runs a script in a fresh interpreter holding its own copy of the template, so that a
# garbled entry never reaches the one the other tests read. Returns {status result}.
proc in_copy {script} {
    set child [interp create]
    try {
        $child eval [list source $::tech_file]
        set status [catch {$child eval $script} result]
        return [list $status $result]
    } finally {
        interp delete $child
    }
}

# Points of the pin grid: (x0 + k*dx, y0 + m*dy).
proc grid_point {k m} {
    return [list [expr {[elr::tech pin_grid_x0] + $k * [elr::tech pin_grid_dx]}] \
                 [expr {[elr::tech pin_grid_y0] + $m * [elr::tech pin_grid_dy]}]]
}

# --- elr::tech ---------------------------------------------------------------

test tech-every-entry "elr::tech returns every entry of the template as written there" -body {
    set wrong {}
    dict for {key value} $elr::tech {
        if {[elr::tech $key] ne $value} { lappend wrong $key }
    }
    set wrong
} -result {}

test tech-numbers "every entry but site_name is a list of numbers" -body {
    set wrong {}
    dict for {key value} $elr::tech {
        if {$key eq "site_name"} continue
        foreach word [elr::tech $key] {
            if {![string is double -strict $word]} { lappend wrong $key }
        }
    }
    set wrong
} -result {}

test tech-lists "the phase-bus track entry holds four numbers" -body {
    llength [elr::tech phase_bus_tracks]
} -result 4

test tech-on-mfg-grid "every length of the template lies on the manufacturing grid" -body {
    set off {}
    dict for {key value} $elr::tech {
        if {$key in {site_name mfg_grid}} continue
        foreach word [elr::tech $key] {
            if {![elr::on_mfg_grid $word]} { lappend off "$key $word" }
        }
    }
    set off
} -result {}

# pfal.tcl draws the input contacts on these rows and puts pins on them.
test tech-input-rows "both input contact rows are pin-grid rows" -body {
    list [elr::on_pin_grid [elr::tech pin_grid_x0] [elr::tech input_row_below]] \
         [elr::on_pin_grid [elr::tech pin_grid_x0] [elr::tech input_row_above]]
} -result {1 1}

test tech-missing-key "a missing entry fails with a message naming it" -body {
    elr::tech no_such_entry
} -returnCodes error -match glob -result {*'no_such_entry'*}

test tech-garbled-entry "a garbled nfet_width fails with a message naming the entry and value" -body {
    in_copy {
        dict set elr::tech nfet_width abc
        elr::tech nfet_width
    }
} -match glob -result {1 {*'nfet_width'*'abc'*}}

test tech-garbled-list "one garbled number in a list entry fails naming the entry" -body {
    in_copy {
        dict set elr::tech phase_bus_tracks {1.02 1.70 3,74 4.42}
        elr::tech phase_bus_tracks
    }
} -match glob -result {1 {*'phase_bus_tracks'*}}

test tech-garbled-grid "a garbled mfg_grid stops elr::on_mfg_grid naming the entry" -body {
    in_copy {
        dict set elr::tech mfg_grid five
        elr::on_mfg_grid 0.1
    }
} -match glob -result {1 {*'mfg_grid'*}}

test tech-garbled-restored "the garbling stayed in its copy: this interpreter's entry is intact" -body {
    string is double -strict [elr::tech nfet_width]
} -result 1

# --- the PHI bar and the phase-bus tracks -----------------------------------

# By hand: a via2 is 0.20 um (via2.1a) with 0.085 um of met2 past its two ends (via2.5), so
# the bar must reach 0.185 um past the outer tracks 1.02 and 4.42: 0.835 to 4.605 um.
test phi-bar-span "the span a PHI bar must cover is the outer tracks +- 0.185 um" -body {
    lmap v [elr::phi_bar_span] {format %.3f $v}
} -result {0.835 4.605}

test phi-bar-span-exact "a bar exactly on the span reaches every track" -body {
    elr::phi_bar_misses 0.835 4.605
} -result {}

test phi-bar-template "the template's bar, y bottom to cell height less y bottom, reaches every track" -body {
    elr::phi_bar_misses [elr::tech phi_bar_y_bottom] [expr {[elr::tech cell_height] - [elr::tech phi_bar_y_bottom]}]
} -result {}

test phi-bar-short-bottom "a bar 0.005 um short at its bottom end misses the lowest track" -body {
    elr::phi_bar_misses 0.840 4.605
} -result 1.02

test phi-bar-short-top "a bar 0.005 um short at its top end misses the highest track" -body {
    elr::phi_bar_misses 0.835 4.600
} -result 4.42

test phi-bar-track-moved "a bus track moved below the template's bar is missed, naming it" -body {
    in_copy {
        dict set elr::tech phase_bus_tracks {0.90 1.70 3.74 4.42}
        elr::phi_bar_misses [elr::tech phi_bar_y_bottom] [expr {[elr::tech cell_height] - [elr::tech phi_bar_y_bottom]}]
    }
} -result {0 0.90}

test phi-bar-width "the bar is wide enough for via2.4's 0.04 um of met2 beside a via2" -body {
    expr {[elr::tech phi_bar_width] >= [elr::tech via2_size] + 2 * [elr::tech via2_m2_enclosure] - 1e-6}
} -result 1

test phi-bar-width-narrow "a bar 0.005 um narrower than via2 plus its enclosure fails the width rule" -body {
    in_copy {
        dict set elr::tech phi_bar_width 0.275
        expr {[elr::tech phi_bar_width] >= [elr::tech via2_size] + 2 * [elr::tech via2_m2_enclosure] - 1e-6}
    }
} -result {0 0}

# Flipped rows need no other bus order (architecture section 8). The script runs here and
# in a copy of the template.
set tracks_symmetric {
    set h [elr::tech cell_height]
    set tracks [lsort -real [elr::tech phase_bus_tracks]]
    set mirrored [lsort -real [lmap t $tracks {format %.3f [expr {$h - $t}]}]]
    expr {[lmap t $tracks {format %.3f $t}] eq $mirrored}
}

test bus-tracks-symmetric "the bus tracks are symmetric about the cell's middle (the VPWR rail)" -body {
    eval $tracks_symmetric
} -result 1

test bus-tracks-asymmetric "one track moved 0.34 um breaks the symmetry" -body {
    in_copy "dict set elr::tech phase_bus_tracks {1.02 1.70 3.74 4.76}; $tracks_symmetric"
} -result {0 0}

# --- elr::on_mfg_grid --------------------------------------------------------

test mfg-grid-multiples "multiples of the grid step, as numbers and as 3-decimal text, are on it" -body {
    set step [elr::tech mfg_grid]
    set off {}
    for {set k -2000} {$k <= 3000} {incr k 7} {
        set x [expr {$k * $step}]
        if {![elr::on_mfg_grid $x]} { lappend off $x }
        if {![elr::on_mfg_grid [format %.3f $x]]} { lappend off [format %.3f $x] }
    }
    set off
} -result {}

test mfg-grid-off "0.001 um either side of a grid point is off the grid" -body {
    set step [elr::tech mfg_grid]
    set on {}
    foreach k {0 1 2 91 1088 -5} {
        foreach d {-0.001 0.001} {
            set x [format %.3f [expr {$k * $step + $d}]]
            if {[elr::on_mfg_grid $x]} { lappend on $x }
        }
    }
    set on
} -result {}

# --- elr::on_pin_grid --------------------------------------------------------

test pin-grid-points "grid points for k, m = 0..12 are on the pin grid" -body {
    set off {}
    for {set k 0} {$k <= 12} {incr k} {
        for {set m 0} {$m <= 15} {incr m} {
            lassign [grid_point $k $m] x y
            if {![elr::on_pin_grid $x $y]} { lappend off [list $k $m] }
            if {![elr::on_pin_grid [format %.3f $x] [format %.3f $y]]} { lappend off [list $k $m text] }
        }
    }
    set off
} -result {}

test pin-grid-off-x "0.005 um left or right of a grid point is off the pin grid" -body {
    set on {}
    foreach {k m} {0 0 1 3 5 14 12 7} {
        lassign [grid_point $k $m] x y
        foreach d {-0.005 0.005} {
            if {[elr::on_pin_grid [format %.3f [expr {$x + $d}]] $y]} { lappend on [list $k $m $d] }
        }
    }
    set on
} -result {}

test pin-grid-off-y "0.005 um below or above a grid point is off the pin grid" -body {
    set on {}
    foreach {k m} {0 0 1 3 5 14 12 7} {
        lassign [grid_point $k $m] x y
        foreach d {-0.005 0.005} {
            if {[elr::on_pin_grid $x [format %.3f [expr {$y + $d}]]]} { lappend on [list $k $m $d] }
        }
    }
    set on
} -result {}

test pin-grid-negative "points of negative column or row are off the pin grid" -body {
    set on {}
    foreach {k m} {-1 0 -1 3 -4 2 0 -1 2 -3 -1 -1} {
        lassign [grid_point $k $m] x y
        if {[elr::on_pin_grid $x $y]} { lappend on [list $k $m] }
    }
    set on
} -result {}

# --- elr::cell_width ---------------------------------------------------------

test cell-width-sites "1 to 40 sites give sites times the site width, on the manufacturing grid" -body {
    set wrong {}
    for {set n 1} {$n <= 40} {incr n} {
        set w [elr::cell_width $n]
        if {abs($w - $n * [elr::tech site_width]) > 1e-9 || ![elr::on_mfg_grid $w]} {
            lappend wrong "$n $w"
        }
    }
    set wrong
} -result {}

foreach bad {0 -1 1.5 x {}} {
    test cell-width-refuses-[expr {$bad eq "" ? "empty" : $bad}] "a width of '$bad' sites fails naming the value" -body {
        elr::cell_width $bad
    } -returnCodes error -match glob -result "*whole number of sites*'$bad'"
}

# --- the routed block's numbers ----------------------------------------------

# Off-track places of the block (tech/elramp.tcl, architecture section 8): each cell pin
# column on the li1 and met2 x tracks, each pin row on the li1 and met1 y tracks, every
# row's phase-bus tracks on met3's y tracks, and the phase stripes on met4's x tracks.
set block_off_tracks {
    set tracks [elr::block_value routing_tracks]
    set off {}
    foreach layer {li1 met2} {
        lassign [dict get $tracks $layer] xo xp
        set x [expr {[elr::block_value core_x] + [elr::tech pin_grid_x0]}]
        if {![elr::on_track $x $xo $xp]} { lappend off "pin column $layer" }
    }
    foreach layer {li1 met1} {
        lassign [dict get $tracks $layer] - - yo yp
        set y [expr {[elr::block_value core_y] + [elr::tech pin_grid_y0]}]
        if {![elr::on_track $y $yo $yp]} { lappend off "pin row $layer" }
    }
    lassign [dict get $tracks met3] - - yo yp
    for {set r 0} {$r < [elr::block_value rows]} {incr r} {
        foreach track [elr::tech phase_bus_tracks] {
            set y [expr {[elr::block_value core_y] + $r * [elr::tech cell_height] + $track}]
            if {![elr::on_track $y $yo $yp]} { lappend off "bus row $r $track" }
        }
    }
    lassign [dict get $tracks met4] xo xp
    foreach x [elr::block_value phase_stripe_x] {
        if {![elr::on_track $x $xo $xp]} { lappend off "stripe $x" }
    }
    set off
}

test block-on-tracks "the block's core, bus tracks and phase stripes lie on the kit's tracks" -body $block_off_tracks -result {}

test block-core-y-off "a core 0.34 um higher puts every bus off met3's tracks (the pin rows stay on)" -body {
    lindex [in_copy "dict set elr::block core_y 1.70; $block_off_tracks"] 1
} -result {{bus row 0 1.02} {bus row 0 1.70} {bus row 0 3.74} {bus row 0 4.42} {bus row 1 1.02} {bus row 1 1.70} {bus row 1 3.74} {bus row 1 4.42} {bus row 2 1.02} {bus row 2 1.70} {bus row 2 3.74} {bus row 2 4.42} {bus row 3 1.02} {bus row 3 1.70} {bus row 3 3.74} {bus row 3 4.42}}

test block-core-x-off "a core 0.23 um to the right puts the pin columns off li1's and met2's tracks" -body {
    lindex [in_copy "dict set elr::block core_x 4.83; $block_off_tracks"] 1
} -result {{pin column li1} {pin column met2}}

test block-stripe-off "a phase stripe 0.46 um off met4's pitch is named" -body {
    lindex [in_copy "dict set elr::block phase_stripe_x {0.46 1.84 2.30 3.22}; $block_off_tracks"] 1
} -result {{stripe 1.84}}

test on-track-near "0.001 um either side of a track is off it; the track itself is on" -body {
    list [elr::on_track 1.019 0.34 0.68] [elr::on_track 1.02 0.34 0.68] [elr::on_track 1.021 0.34 0.68]
} -result {0 1 0}

test block-value-missing "a missing block entry fails naming it" -body {
    elr::block_value no_such_entry
} -returnCodes error -result "elramp block: no entry 'no_such_entry' in tech/elramp.tcl"

test block-value-garbled "a garbled number in a block list fails naming the entry" -body {
    lindex [in_copy {dict set elr::block phase_stripe_x {0.46 1.38 x 3.22}; elr::block_value phase_stripe_x}] 1
} -result "elramp block: entry 'phase_stripe_x' is not a number list: '0.46 1.38 x 3.22'"

test block-tracks-short "a routing_tracks layer with three numbers fails naming it" -body {
    lindex [in_copy {dict set elr::block routing_tracks {met1 {0.17 0.34 0.17}}; elr::block_value routing_tracks}] 1
} -result "elramp block: routing_tracks met1 wants 4 numbers: '0.17 0.34 0.17'"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
