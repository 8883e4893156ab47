# Cases of tech/elramp.tcl: its entries, the kit readers, the grids and the block's numbers.
# Run: tclsh tests/test_tech.tcl   (needs PDK_ROOT)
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

test tech-numbers "every entry but site_name, typed or read from the kit, is a list of numbers" -body {
    set wrong {}
    foreach key [elr::entries tech] {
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

test tech-on-mfg-grid "every length of the template, typed or read, lies on the manufacturing grid" -body {
    set off {}
    foreach key [elr::entries tech] {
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

# --- figures read from the kit ------------------------------------------------

# The kit's files, read here by regular expressions of their own, apart from tech/elramp.tcl.
set kit [file join $::env(PDK_ROOT) sky130A]
set kit_tlef [file join $kit libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set kit_tracks [file join $kit libs.tech openlane sky130_fd_sc_hd tracks.info]
set cases [file join $root tests cases tech]

# {x1 y1 x2 y2} of a layer's RECT in a VIA of the kit's technology LEF.
proc kit_rect {via layer} {
    if {![regexp "\nVIA $via\\M\[^\n\]*\n(.*?)\nEND $via\\M" [read_text $::kit_tlef] -> body]} {
        error "no VIA $via in $::kit_tlef"
    }
    if {![regexp "LAYER $layer ;\\s*RECT (\\S+) (\\S+) (\\S+) (\\S+) ;" $body -> x1 y1 x2 y2]} {
        error "no $layer RECT in VIA $via"
    }
    return [list $x1 $y1 $x2 $y2]
}

proc near {a b} { expr {abs($a - $b) < 1e-9} }

test kit-mfg-grid "the template's manufacturing grid is the technology LEF's" -body {
    regexp {\nMANUFACTURINGGRID (\S+) ;} [read_text $kit_tlef] -> grid
    near $grid [elr::tech mfg_grid]
} -result 1

test kit-via2-size "via2_size is the width and height of M2M3_PR's via2 cut" -body {
    lassign [kit_rect M2M3_PR via2] x1 y1 x2 y2
    list [near [elr::tech via2_size] [expr {$x2 - $x1}]] [near [elr::tech via2_size] [expr {$y2 - $y1}]]
} -result {1 1}

test kit-via2-enclosures "the via2 met2 enclosures are M2M3_PR's met2 past its cut, x at the sides, y at the ends" -body {
    lassign [kit_rect M2M3_PR via2] - - cut_x cut_y
    lassign [kit_rect M2M3_PR met2] - - met2_x met2_y
    list [near [elr::tech via2_m2_enclosure] [expr {$met2_x - $cut_x}]] \
         [near [elr::tech via2_m2_end_enclosure] [expr {$met2_y - $cut_y}]]
} -result {1 1}

test kit-strap-width "strap_width is the width of M3M4_PR's met4 pad" -body {
    lassign [kit_rect M3M4_PR met4] x1 - x2
    near [elr::block_value strap_width] [expr {$x2 - $x1}]
} -result 1

test kit-tracks "routing_tracks holds every line of the kit's tracks.info" -body {
    set text [read_text $kit_tracks]
    set lines [regexp -all -inline -line {^\S+ [XY] \S+ \S+$} $text]
    set expected {}
    foreach line $lines {
        lassign $line layer axis offset pitch
        dict set expected $layer $axis [list $offset $pitch]
    }
    set wrong {}
    if {[llength $lines] != [llength [regexp -all -inline -line {^.*\S.*$} $text]]} { lappend wrong "unread line" }
    set tracks [elr::block_value routing_tracks]
    if {[lsort [dict keys $tracks]] ne [lsort [dict keys $expected]]} { lappend wrong "layers [dict keys $tracks]" }
    dict for {layer axes} $expected {
        if {![dict exists $tracks $layer]} continue
        lassign [dict get $tracks $layer] xo xp yo yp
        if {![near $xo [lindex [dict get $axes X] 0]] || ![near $xp [lindex [dict get $axes X] 1]]} { lappend wrong "$layer X" }
        if {![near $yo [lindex [dict get $axes Y] 0]] || ![near $yp [lindex [dict get $axes Y] 1]]} { lappend wrong "$layer Y" }
    }
    list [dict size $expected] $wrong
} -result {6 {}}

# bus_width is typed: every met3 pad that lands on a bus (a via2 from a PHI bar, a via3 to
# a stripe) must lie inside it. The script runs here and in a copy of the template.
set bus_too_narrow {
    set narrow {}
    foreach via {M2M3_PR M3M4_PR} {
        lassign [kit_rect $via met3] - y1 - y2
        if {[elr::block_value bus_width] < $y2 - $y1 - 1e-9} { lappend narrow $via }
    }
    set narrow
}

test kit-bus-width "the phase bus is as high as the met3 pads of M2M3_PR and M3M4_PR or more" -body $bus_too_narrow -result {}

test kit-bus-width-narrow "a bus 0.005 um lower than M2M3_PR's 0.33 um met3 pad is named" -body {
    set copy [interp create]
    try {
        $copy eval [list source $tech_file]
        interp alias $copy kit_rect {} kit_rect
        $copy eval {dict set elr::block bus_width 0.325}
        $copy eval $bus_too_narrow
    } finally {
        interp delete $copy
    }
} -result M2M3_PR

test kit-lazy "without PDK_ROOT a typed entry reads and a kit figure fails naming PDK_ROOT" -body {
    set script [list source $tech_file]
    append script {
        puts [elr::tech nfet_width]
        puts [elr::bench_number f_clk_mhz]
        catch {elr::tech via2_size} message
        puts $message
    }
    exec env -u PDK_ROOT [info nameofexecutable] << $script
} -result "0.36\n100\nelramp template: entry 'via2_size' from the kit: PDK_ROOT is not set"

test kit-missing-file "a kit file that is not there fails the figure, naming the path" -body {
    in_copy {
        dict set elr::kit_files techlef {libs.ref nokit techlef nokit.tlef}
        elr::tech via2_size
    }
} -match glob -result "1 {elramp template: entry 'via2_size' from the kit: no file */sky130A/libs.ref/nokit/techlef/nokit.tlef}"

test kit-garbled-tracks "a garbled tracks.info line fails routing_tracks, naming the file's line" -body {
    in_copy [list dict set elr::kit_files tracks [list [file join $cases tracks_short_line.info]]]\n[list elr::block_value routing_tracks]
} -match glob -result "1 {elramp block: entry 'routing_tracks' from the kit: *tracks_short_line.info:8: want 'layer X|Y offset pitch', got 'met3 Y 0.34'}"

test kit-typed-twice "an entry both typed and read from the kit fails naming it" -body {
    in_copy {
        dict set elr::tech via2_size 0.20
        elr::tech via2_size
    }
} -result "1 {elramp template: entry 'via2_size' is typed in tech/elramp.tcl and read from the kit}"

test kit-read-once "a kit figure is read once: a file gone after the first read is not read again" -body {
    in_copy {
        set first [elr::tech via2_size]
        dict set elr::kit_files techlef {libs.ref nokit techlef nokit.tlef}
        list $first [elr::tech via2_size] [catch {elr::tech via2_m2_enclosure}]
    }
} -result {0 {0.20 0.20 1}}

# --- tracks.info reader --------------------------------------------------------

foreach {case message} {
    tracks_short_line.info  {*tracks_short_line.info:8: want 'layer X|Y offset pitch', got 'met3 Y 0.34'}
    tracks_bad_axis.info    {*tracks_bad_axis.info:8: want 'layer X|Y offset pitch', got 'met3 Z 0.34 0.68'}
    tracks_bad_number.info  {*tracks_bad_number.info:8: want 'layer X|Y offset pitch', got 'met3 Y 0.34 0,68'}
    tracks_no_y.info        {*tracks_no_y.info: no Y tracks for met3}
    tracks_twice.info       {*tracks_twice.info:9: met3 X tracks twice}
} {
    test tracks-[file rootname $case] "the tracks reader refuses $case" -body {
        elr::tracks_table [file join $cases $case]
    } -returnCodes error -match glob -result $message
}

test tracks-empty "an empty tracks file fails" -body {
    set empty [file join $run empty_tracks.info]
    write_text $empty "\n"
    elr::tracks_table $empty
} -returnCodes error -match glob -result {*empty_tracks.info: no tracks}

test tracks-missing "a tracks file that is not there fails naming it" -body {
    elr::tracks_table [file join $cases nokit.info]
} -returnCodes error -match glob -result {no file */nokit.info}

# --- technology LEF VIA reader ---------------------------------------------------

test via-no-met3 "a VIA with no met3 shape fails naming the VIA and the layer; its cut still reads" -body {
    set file [file join $cases via_no_met3.tlef]
    list [catch {elr::via_width $file M2M3_PR met3 y} message] $message [elr::via_width $file M2M3_PR via2 x]
} -match glob -result {1 {VIA M2M3_PR in *via_no_met3.tlef has no met3 shape} 0.20}

test via-no-met3-via3 "M3M4_PR with no met3 shape fails as well" -body {
    elr::via_width [file join $cases via_no_met3.tlef] M3M4_PR met3 y
} -returnCodes error -match glob -result {VIA M3M4_PR in *via_no_met3.tlef has no met3 shape}

foreach {via what message} {
    SHORT_RECT     {a RECT of three numbers}   {*via_defects.tlef:7: want 'RECT x1 y1 x2 y2 ;' after a LAYER, got 'RECT -0.1 -0.1 0.1 ;'}
    GARBLED_NUMBER {a garbled number}          {*via_defects.tlef:14: want 'RECT x1 y1 x2 y2 ;' after a LAYER, got 'RECT -0.1 -0.1 0,1 0.1 ;'}
    RECT_FIRST     {a RECT before any LAYER}   {*via_defects.tlef:18: want 'RECT x1 y1 x2 y2 ;' after a LAYER, *}
    OFF_CENTRE     {a met2 shape off centre}   {VIA OFF_CENTRE in *: the met2 shape '-0.14 -0.18 0.14 0.19' is not centred on the via}
    TWO_MET2       {two met2 shapes}           {VIA TWO_MET2 in * has 2 met2 shapes, not one}
    OFF_GRID       {a shape off the grid}      {VIA OFF_GRID in *: met2 at -0.142 um, off the 0.005 um grid}
    POLYGON_CUT    {a POLYGON}                 {*via_defects.tlef:53: VIA POLYGON_CUT: 'POLYGON *' is not read}
    WRONG_END      {the END of another VIA}    {*via_defects.tlef:59: VIA WRONG_END ends with 'END M2M3_PR'}
    TWICE          {a VIA defined twice}       {*via_defects.tlef:66: VIA TWICE is defined twice}
    NO_END         {a VIA with no END}         {*via_defects.tlef: VIA NO_END has no END}
    NOKIT_VIA      {a VIA that is not there}   {no VIA NOKIT_VIA in *via_defects.tlef}
} {
    test via-[string tolower $via] "the VIA reader refuses $what" -body {
        elr::via_enclosure [file join $cases via_defects.tlef] $via met2 via2 x
    } -returnCodes error -match glob -result $message
}

test via-narrow-met2 "a met2 shape narrower than its cut fails the enclosure" -body {
    elr::via_enclosure [file join $cases via_defects.tlef] NARROW_MET2 met2 via2 x
} -returnCodes error -match glob -result {VIA NARROW_MET2 in *: its met2 shape does not enclose its via2 along x}

test via-narrow-met2-y "the same VIA's met2 reaches 0.085 um past its cut along y" -body {
    elr::via_enclosure [file join $cases via_defects.tlef] NARROW_MET2 met2 via2 y
} -result 0.085

test grid-text "grid steps print with two decimals, three for an odd count" -body {
    lmap steps {0 1 8 17 40 66 200 341} {elr::grid_text $steps}
} -result {0.00 0.005 0.04 0.085 0.20 0.33 1.00 1.705}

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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
