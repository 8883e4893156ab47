# Template rules on each built cell (needs magic, and KLayout in PYTHON_EXE)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder layout]

source [file join $root tech elramp.tcl]

# Sites and ports of each cell, "fill 1" marking a fill (the template's frame only)
set cells {
    elr_pfal_buf_1  {sites 3 ports {A A_N PHI OUT OUT_N VPWR VGND}}
    elr_pfal_and2_1 {sites 4 ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}}
    elr_pfal_xor2_1 {sites 6 ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}}
    elr_pfal_lvt_buf_1  {sites 4 ports {A A_N PHI OUT OUT_N VPWR VGND}}
    elr_pfal_lvt_and2_1 {sites 5 ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}}
    elr_pfal_lvt_xor2_1 {sites 7 ports {A A_N B B_N PHI OUT OUT_N VPWR VGND}}
    elr_tap_2       {sites 2 ports {VPWR VGND}}
    elr_fill_1      {sites 1 ports {VPWR VGND} fill 1}
    elr_fill_2      {sites 2 ports {VPWR VGND} fill 1}
}
set supplies {VPWR VGND}
# GDS layers of sky130 (layer/datatype)
set gds_layer {
    prboundary      235/4
    areaid_sc       81/4
    nwell_drawing   64/20
    li1_drawing     67/20
    mcon_drawing    67/44
    met1_drawing    68/20
    met1_label      68/5
    met1_pin        68/16
    li1_label       67/5
    met2_drawing    69/20
    met2_label      69/5
}

# Equal lengths in um, far within the 0.001 um database unit
proc same_um {a b} { expr {abs($a - $b) < 1e-6} }

proc magicrc {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rc]} { error "no Magic rc file at $rc" }
    return $rc
}

# Magic build of one cell from a source tree: {exit_status log_text}
# The build runs from out, so that nothing lands elsewhere.
proc magic_build {source_tree cell out} {
    file mkdir $out
    set ::env(ELR_CELL) $cell
    set ::env(ELR_BUILD) $out
    # No terminal input, so that a Magic that stops at its prompt meets end of file and leaves.
    try {
        return [run_logged $out magic.log magic -dnull -noconsole -rcfile [magicrc] \
            [file join $source_tree layout build.tcl]]
    } finally {
        unset ::env(ELR_CELL) ::env(ELR_BUILD)
    }
}

# tests/gds_report.py run: {exit_status output}
proc gds_report_run {gds} {
    if {![info exists ::env(PYTHON_EXE)]} { error "PYTHON_EXE is not set" }
    set dir [file join $::run gds_report]
    file mkdir $dir
    run_logged $dir [file tail $gds].txt $::env(PYTHON_EXE) [file join $::root tests gds_report.py] $gds
}

# GDS report as a dict: top, layer (L/D -> box), polygon (L/D -> boxes), text
proc gds_report {gds} {
    lassign [gds_report_run $gds] status output
    if {$status} { error "gds_report.py failed on $gds: $output" }
    set top ""
    set layers {}
    set polygons {}
    set texts {}
    foreach line [split $output \n] {
        switch -- [lindex $line 0] {
            top     { set top [lindex $line 1] }
            layer   { dict set layers [lindex $line 1] [lrange $line 2 5] }
            polygon { dict lappend polygons [lindex $line 1] [lrange $line 2 6] }
            text    { lappend texts [lrange $line 1 4] }
        }
    }
    return [dict create top $top layer $layers polygon $polygons text $texts]
}

# Labels of one port, {layer x y} each
proc labels_of {report name} {
    set found {}
    foreach t [dict get $report text] {
        lassign $t layer string x y
        if {$string eq $name} { lappend found [list $layer $x $y] }
    }
    return $found
}

# Polygons on one layer, {x1 y1 x2 y2 box|other} each
proc polygons_on {report ld} {
    expr {[dict exists $report polygon $ld] ? [dict get $report polygon $ld] : {}}
}

# A slice reaches a pin by an mcon with via1's met1 pad on its label, either way round, so
# the pad must keep met1.2's 0.14 um from the cell's own met1.
set met1_spacing 0.14
proc via1_met1_pad {} {
    set tlef [elr::kit_path techlef]
    list [elr::via_width $tlef M1M2_PR met1 x] [elr::via_width $tlef M1M2_PR met1 y]
}

# 1 when a rectangle keeps the spacing from every box, as a DRC spacing rule measures it
proc clears {rect boxes spacing} {
    lassign $rect x1 y1 x2 y2
    foreach b $boxes {
        lassign $b bx1 by1 bx2 by2
        set dx [expr {max($bx1 - $x2, $x1 - $bx2)}]
        set dy [expr {max($by1 - $y2, $y1 - $by2)}]
        if {$dx < $spacing - 1e-6 && $dy < $spacing - 1e-6} { return 0 }
    }
    return 1
}

# 1 when the pad fits at (x, y) flat or upright
proc pad_fits {x y pad boxes spacing} {
    lassign $pad along across
    foreach {w h} [list $along $across $across $along] {
        set rect [list [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]]
        if {[clears $rect $boxes $spacing]} { return 1 }
    }
    return 0
}

# Met1 rectangle found at each rail box, 1 or 0
proc rails_found {report rail_boxes} {
    set met1 [polygons_on $report [dict get $::gds_layer met1_drawing]]
    lmap want $rail_boxes {
        set hit 0
        foreach p $met1 {
            if {[lindex $p 4] eq "box" && [box_is [lrange $p 0 3] $want]} { set hit 1 }
        }
        set hit
    }
}

# Mcon cut found at each centre {x y}, 1 or 0
proc mcons_found {report centres} {
    set cuts [polygons_on $report [dict get $::gds_layer mcon_drawing]]
    lmap want $centres {
        lassign $want x y
        set hit 0
        foreach p $cuts {
            lassign $p x1 y1 x2 y2 shape
            if {$shape eq "box" && [same_um [expr {($x1 + $x2) / 2.0}] $x] && [same_um [expr {($y1 + $y2) / 2.0}] $y]} {
                set hit 1
            }
        }
        set hit
    }
}

# Layers of a fill's frame, with no diffusion, tap, poly or implant
set fill_layers [lsort [lmap key {prboundary areaid_sc nwell_drawing li1_drawing mcon_drawing met1_drawing met1_label met1_pin} {
    dict get $gds_layer $key}]]

# Layers of a report beyond the allowed ones
proc layers_beyond {report allowed} {
    lmap ld [lsort [dict keys [dict get $report layer]]] {if {$ld in $allowed} continue; set ld}
}

proc box_is {box want} {
    if {[llength $box] != 4} { return 0 }
    foreach a $box b $want { if {![same_um $a $b]} { return 0 } }
    return 1
}

# LEF macro: name, head (before the first PIN), pins in order, pin_text
proc lef_macro {lef} {
    set name ""
    set head {}
    set pins {}
    set pin_text {}
    set pin ""
    foreach line [split [read_text $lef] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$pin ne ""} {
            if {$words eq [list END $pin]} { set pin "" } else { dict append pin_text $pin $line\n }
        } elseif {[lindex $words 0] eq "MACRO"} {
            set name [lindex $words 1]
        } elseif {[lindex $words 0] eq "PIN"} {
            set pin [lindex $words 1]
            lappend pins $pin
            dict set pin_text $pin ""
        } elseif {$name ne "" && $pins eq {}} {
            append head $line\n
        }
    }
    if {$name eq ""} { error "no MACRO in $lef" }
    return [dict create name $name head $head pins $pins pin_text $pin_text]
}

# --- builds: sequential, one run folder per cell -------------------------------

set built {}
foreach cell [dict keys $cells] {
    dict set built $cell [magic_build $root $cell [file join $run $cell]]
}
proc out_of {cell} { return [file join $::run $cell] }
proc gds_of {cell} { return [file join [out_of $cell] gds $cell.gds] }
proc lef_of {cell} { return [file join [out_of $cell] lef $cell.lef] }

set reports {}
proc report_of {cell} {
    if {![dict exists $::reports $cell]} { dict set ::reports $cell [gds_report [gds_of $cell]] }
    return [dict get $::reports $cell]
}

dict for {cell spec} $cells {
    set sites [dict get $spec sites]
    set width [elr::cell_width $sites]
    set height [elr::tech cell_height]
    set cell_box [list 0 0 $width $height]
    # Cell box as LEF prints it, for test titles
    set size_text [format "%.3f BY %.3f" $width $height]
    set gate [expr {"PHI" in [dict get $spec ports]}]
    set signals [lmap p [dict get $spec ports] {if {$p in [list PHI {*}$supplies]} continue; set p}]

    # a. build
    test build-$cell "$cell: Magic exits 0 and writes its GDS and LEF" -body {
        lassign [dict get $built $cell] status log
        list $status [file size [gds_of $cell]] [file size [lef_of $cell]]
    } -match glob -result {0 [1-9]* [1-9]*}

    # b. GDS
    test gds-top-$cell "$cell: the GDS has one top cell, named $cell" -body {
        dict get [report_of $cell] top
    } -result $cell

    foreach {what key} {boundary prboundary marker areaid_sc} {
        set ld [dict get $gds_layer $key]
        test gds-$what-$cell "$cell: $ld is one rectangle exactly on the cell box, 0 0 to $size_text" -body {
            set report [report_of $cell]
            set polygons [expr {[dict exists $report polygon $ld] ? [dict get $report polygon $ld] : {}}]
            set bbox [expr {[dict exists $report layer $ld] ? [dict get $report layer $ld] : {}}]
            lassign [lindex $polygons 0] x1 y1 x2 y2 shape
            list [box_is $bbox $cell_box] [llength $polygons] [box_is [list $x1 $y1 $x2 $y2] $cell_box] $shape
        } -result {1 1 1 box}
    }

    # Template met1 rails: VGND on both outer edges, VPWR in the middle
    set rail_half [expr {[elr::tech rail_width] / 2.0}]
    set rail_boxes [lmap y [list 0.0 [expr {$height / 2.0}] $height] {
        list 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]}]
    test gds-rails-$cell "$cell: met1 rails at y 0, [expr {$height / 2.0}] and $height um, [elr::tech rail_width] um wide, across the cell" -body {
        rails_found [report_of $cell] $rail_boxes
    } -result {1 1 1}

    # An mcon on every site's column on both VGND rails, so that abutting and flipped cells
    # put theirs on the same spots.
    set mcon_centres {}
    for {set k 0} {$k < $sites} {incr k} {
        set x [expr {[elr::tech pin_grid_x0] + $k * [elr::tech site_width]}]
        lappend mcon_centres [list $x 0.0] [list $x $height]
    }
    test gds-rail-mcons-$cell "$cell: an mcon centred on each of its $sites site columns on both VGND rails" -body {
        lsort -unique [mcons_found [report_of $cell] $mcon_centres]
    } -result 1

    set ov [elr::tech nwell_overhang]
    set yb [elr::tech nwell_y_bottom]
    set well_box [list [expr {-$ov}] $yb [expr {$width + $ov}] [expr {$height - $yb}]]
    test gds-nwell-$cell "$cell: one n-well band, y $yb to [expr {$height - $yb}] um, $ov um past each side" -body {
        set polygons [polygons_on [report_of $cell] [dict get $gds_layer nwell_drawing]]
        list [llength $polygons] [box_is [lrange [lindex $polygons 0] 0 3] $well_box] [lindex $polygons 0 4]
    } -result {1 1 box}

    test gds-labels-$cell "$cell: each port has its label in the GDS (VGND one per rail)" -body {
        set report [report_of $cell]
        lmap p [dict get $spec ports] {list $p [llength [labels_of $report $p]]}
    } -result [lmap p [dict get $spec ports] {list $p [expr {$p eq "VGND" ? 2 : 1}]}]

    if {$gate} {
        test gds-pins-li1-$cell "$cell: each signal pin is labelled on li1 ([dict get $gds_layer li1_label])" -body {
            set report [report_of $cell]
            set wrong {}
            foreach p $signals {
                foreach l [labels_of $report $p] {
                    if {[lindex $l 0] ne [dict get $gds_layer li1_label]} { lappend wrong [list $p {*}$l] }
                }
            }
            set wrong
        } -result {}

        test gds-pins-grid-$cell "$cell: each signal pin label sits on the routing grid" -body {
            set report [report_of $cell]
            set off {}
            foreach p $signals {
                foreach l [labels_of $report $p] {
                    lassign $l layer x y
                    if {![elr::on_pin_grid $x $y]} { lappend off [list $p $x $y] }
                }
            }
            set off
        } -result {}

        test gds-out-pads-$cell "$cell: an mcon's met1 pad fits on each output label, clear of the cell's met1" -body {
            set report [report_of $cell]
            set met1 [lmap p [polygons_on $report [dict get $gds_layer met1_drawing]] {lrange $p 0 3}]
            set blocked {}
            foreach p {OUT OUT_N} {
                foreach l [labels_of $report $p] {
                    lassign $l layer x y
                    if {![pad_fits $x $y [via1_met1_pad] $met1 $met1_spacing]} { lappend blocked [list $p $x $y] }
                }
            }
            set blocked
        } -result {}

        lassign [elr::phi_bar_span] span_y1 span_y2
        test gds-phi-bar-$cell "$cell: PHI is labelled on met2 on one met2 bar spanning y $span_y1 to $span_y2" -body {
            set report [report_of $cell]
            set phi [labels_of $report PHI]
            if {[llength $phi] != 1} { return "[llength $phi] PHI labels" }
            lassign [lindex $phi 0] layer x y
            if {$layer ne [dict get $gds_layer met2_label]} { return "PHI label on $layer" }
            set bars {}
            set met2 [dict get $gds_layer met2_drawing]
            if {[dict exists $report polygon $met2]} {
                foreach b [dict get $report polygon $met2] {
                    lassign $b x1 y1 x2 y2 shape
                    # The bar is the one rectangle under the label; a jumper's bent met2 may
                    # hold the label inside its box without covering it.
                    if {$shape eq "box" && $x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
                        lappend bars $b
                    }
                }
            }
            if {[llength $bars] != 1} { return "[llength $bars] met2 rectangles under the PHI label" }
            lassign [lindex $bars 0] x1 y1 x2 y2
            set missed [elr::phi_bar_misses $y1 $y2]
            expr {$missed eq {} ? "spans" : "bar from y $y1 to $y2 misses track(s) $missed"}
        } -result spans
    } else {
        test gds-no-met2-$cell "$cell: no met2 at all (no PHI bar)" -body {
            lsearch -all -inline [dict keys [dict get [report_of $cell] layer]] 69/*
        } -result {}
    }

    if {[dict exists $spec fill]} {
        test gds-fill-layers-$cell "$cell: only the template's frame is drawn: $fill_layers" -body {
            layers_beyond [report_of $cell] $fill_layers
        } -result {}
    }

    # c. LEF
    test lef-pins-$cell "$cell: LEF pins in the library's order: [dict get $spec ports]" -body {
        dict get [lef_macro [lef_of $cell]] pins
    } -result [dict get $spec ports]

    test lef-supplies-$cell "$cell: VPWR is USE POWER, VGND USE GROUND" -body {
        set pin_text [dict get [lef_macro [lef_of $cell]] pin_text]
        lmap p $supplies {regexp -inline {USE \S+ ;} [dict get $pin_text $p]}
    } -result {{{USE POWER ;}} {{USE GROUND ;}}}

    # template.tcl's supply_pins makes both supplies inout ports.
    test lef-supply-direction-$cell "$cell: VPWR and VGND are DIRECTION INOUT" -body {
        set pin_text [dict get [lef_macro [lef_of $cell]] pin_text]
        lmap p $supplies {regexp -inline {DIRECTION \S+ ;} [dict get $pin_text $p]}
    } -result {{{DIRECTION INOUT ;}} {{DIRECTION INOUT ;}}}
}

# --- the rail and well checks on made-up reports ----------------------------------

# buf_1-sized report (1.38 x 5.44 um), three met1 rails, one edited
proc fake_rail_report {vpwr_box} {
    set met1 [dict get $::gds_layer met1_drawing]
    dict create polygon [dict create $met1 [list \
        {0 -0.24 1.38 0.24 box} [list {*}$vpwr_box box] {0 5.2 1.38 5.68 box} {0.115 1.74 1.31 2.02 box}]]
}
set fake_rails {{0 -0.24 1.38 0.24} {0 2.48 1.38 2.96} {0 5.2 1.38 5.68}}

test rails-exact "made-up rails exactly on the template's boxes are found" -body {
    rails_found [fake_rail_report {0 2.48 1.38 2.96}] $fake_rails
} -result {1 1 1}

test rails-narrow "a VPWR rail 0.005 um narrower is not the template's rail" -body {
    rails_found [fake_rail_report {0 2.485 1.38 2.96}] $fake_rails
} -result {1 0 1}

test rails-short "a VPWR rail 0.005 um short of the cell's right side is not the template's rail" -body {
    rails_found [fake_rail_report {0 2.48 1.375 2.96}] $fake_rails
} -result {1 0 1}

test rails-missing "a report with no met1 at all finds no rail" -body {
    rails_found [dict create polygon {}] $fake_rails
} -result {0 0 0}

# Frame layers plus one made-up diffusion rectangle (65/20)
test fill-layers-diffusion "a made-up fill report with diffusion has it beyond the frame's layers" -body {
    set layers {}
    foreach ld [list {*}$fill_layers 65/20] { dict set layers $ld {0 0 0.46 5.44} }
    layers_beyond [dict create layer $layers] $fill_layers
} -result 65/20

# Mcons of a 2-site cell's lower rail, one 0.005 um off its column
test mcons-off-column "an mcon 0.005 um off its site column is not found" -body {
    set cuts [list {0.145 -0.085 0.315 0.085 box} {0.610 -0.085 0.780 0.085 box}]
    mcons_found [dict create polygon [dict create [dict get $gds_layer mcon_drawing] $cuts]] {{0.23 0.0} {0.69 0.0}}
} -result {1 0}

# --- d. broken copies: each in its own run folder, from a copy of tech/ and layout/ ----

# Copy of tech/ and layout/ under dir/src, one file edited by a regsub that matches once
proc broken_copy {dir file pattern replacement} {
    set src [file join $dir src]
    file mkdir $src
    foreach folder {tech layout} { file copy [file join $::root $folder] $src }
    set path [file join $src $file]
    set text [read_text $path]
    if {[regsub -all -line -- $pattern $text $replacement text] != 1} {
        error "$file: '$pattern' does not match exactly once"
    }
    write_text $path $text
    return $src
}

# Build of a broken copy: {stopped message_found gds_written}
proc broken_build {name cell file pattern replacement message} {
    set dir [file join $::run $name]
    set src [broken_copy $dir $file $pattern $replacement]
    lassign [magic_build $src $cell [file join $dir out]] status log
    list [expr {$status != 0}] [regexp -- $message $log] \
        [file exists [file join $dir out gds $cell.gds]]
}

test fault-tree-no-phi "a half whose tree ends on its own output, never on PHI, stops the build" -body {
    broken_build fault-tree-no-phi elr_pfal_buf_1 layout/elr_pfal_buf_1.tcl \
        {nodes   \{VGND OUT PHI\}} {nodes   {VGND OUT OUT}} {the tree never reaches PHI: VGND OUT OUT}
} -result {1 1 0}

test fault-gate-no-input "a half with a tree gate but no input entry for it stops the build" -body {
    broken_build fault-gate-no-input elr_pfal_buf_1 layout/elr_pfal_buf_1.tcl \
        {inputs  \{\{A below 0 2\}\}} {inputs  {}} {gate 1 \(A\) has no input entry}
} -result {1 1 0}

# xor2's output pins sit 0.045 um off their spines, so a limit of 0.040 is 0.005 um short.
test fault-out-pin-offset "an output pin just past the allowed offset from its spine stops the build" -body {
    broken_build fault-out-pin-offset elr_pfal_xor2_1 tech/elramp.tcl \
        {out_pin_offset_max  0.05} {out_pin_offset_max  0.04} {is 0.045 um off its spine}
} -result {1 1 0}

# A bar from 0.84 um reaches 0.005 um short of the lowest track's via2 (0.835 um) and, being
# symmetric, of the highest one's (4.605 um).
test fault-phi-bar-short "a PHI bar 0.005 um short of the via2 enclosure stops the build, naming the tracks" -body {
    broken_build fault-phi-bar-short elr_pfal_buf_1 tech/elramp.tcl \
        {phi_bar_y_bottom    0.80} {phi_bar_y_bottom    0.84} {misses the via2 of bus track\(s\) 1.02 4.42}
} -result {1 1 0}

test fault-no-nfet-width "a tech file without nfet_width stops the build, naming the entry" -body {
    broken_build fault-no-nfet-width elr_pfal_buf_1 tech/elramp.tcl {^\s*nfet_width\s.*\n} "" {'nfet_width'}
} -result {1 1 0}

# xor2 widens its nfet strips (docs/sizing.md), and a strip narrower than the template's is refused.
test fault-strip-narrow "an nfet strip 0.005 um below the template's W stops the build" -body {
    broken_build fault-strip-narrow elr_pfal_xor2_1 tech/elramp.tcl \
        {xor2_nfet_width     0.385} {xor2_nfet_width     0.355} {a strip W of 0.355 um is below the template's 0.36}
} -result {1 1 0}

test fault-gate-count "a half with one gate too few stops the build, naming the count" -body {
    broken_build fault-gate-count elr_pfal_buf_1 layout/elr_pfal_buf_1.tcl \
        {gates   \{OUT_N A\}} {gates   {OUT_N}} {3 nodes need 2 gates, got 1}
} -result {1 1 0}

test fault-pin-off-grid "an input pin on a half grid column stops the build: off the routing grid" -body {
    broken_build fault-pin-off-grid elr_pfal_buf_1 layout/elr_pfal_buf_1.tcl \
        {\{A below 0 2\}} {{A below 0 1.5}} {pin A at \([^)]*\) is off the routing grid}
} -result {1 1 0}

# lvt_buf_1's output stubs leave the spine on row 4 (y 1.53 um); the spine's upright part
# ends at the cross row, y 2.41 um, so row 7 (2.55 um) is the first row past it.
test fault-stub-off-spine "an output stub on a row above the spine's upright part stops the build" -body {
    broken_build fault-stub-off-spine elr_pfal_lvt_buf_1 layout/elr_pfal_lvt_buf_1.tcl \
        {(self    OUT\n    inputs  \{\{A below 0 2\}\}\n    out_pin) \{2 4 stub\}} {\1 {2 7 stub}} {the output stub on row y 2.550 misses the spine}
} -result {1 1 0}

test fault-stub-word "an output pin with a third word other than stub stops the build" -body {
    broken_build fault-stub-word elr_pfal_lvt_buf_1 layout/elr_pfal_lvt_buf_1.tcl \
        {(self    OUT\n    inputs  \{\{A below 0 2\}\}\n    out_pin) \{2 4 stub\}} {\1 {2 4 stud}} {an output pin is \{kx ky\} or \{kx ky stub\}}
} -result {1 1 0}

test fault-latch-kind "a latch other than standard or lvt stops the build" -body {
    broken_build fault-latch-kind elr_pfal_lvt_buf_1 layout/elr_pfal_lvt_buf_1.tcl \
        {^set elr::latch lvt$} {set elr::latch hvt} {a latch is standard or lvt, not 'hvt'}
} -result {1 1 0}

test pad-clear-at-spacing "a pad exactly 0.14 um below a met1 box clears it" -body {
    clears {0 0 0.32 0.26} {{0 0.40 1 0.68}} 0.14
} -result 1

test pad-too-close "a pad 0.135 um below a met1 box does not, from either side" -body {
    list [clears {0 0 0.32 0.26} {{0 0.395 1 0.675}} 0.14] [clears {0 0.395 1 0.675} {{0 0 0.32 0.26}} 0.14]
} -result {0 0}

test pad-diagonal "a box 0.10 um off in both x and y is too close, one 0.14 um off in x alone is not" -body {
    list [clears {0 0 0.32 0.26} {{0.42 0.36 1 1}} 0.14] [clears {0 0 0.32 0.26} {{0.46 0.20 1 1}} 0.14]
} -result {0 1}

# A flat pad (0.26 um tall) clears boxes 0.21 um above and below its centre line where an
# upright one (0.32 um) does not, and the other way round across x.
test pad-either-way "a pad fits where only one of its orientations clears" -body {
    list [pad_fits 0 0 {0.32 0.26} {{-1 0.27 1 1} {-1 -1 1 -0.27}} 0.14] \
        [pad_fits 0 0 {0.32 0.26} {{0.27 -1 1 1} {-1 -1 -0.27 1}} 0.14] \
        [pad_fits 0 0 {0.32 0.26} {{-1 0.26 1 1} {0.26 -1 1 1}} 0.14]
} -result {1 1 0}

test fault-strap-entry "a pfet_strap_y naming no template entry stops the build, naming it" -body {
    broken_build fault-strap-entry elr_pfal_lvt_and2_1 layout/elr_pfal_lvt_and2_1.tcl \
        {pfet_strap_y raised_strap_y} {pfet_strap_y no_such_entry} {'no_such_entry'}
} -result {1 1 0}

test fault-gds-missing "gds_report.py on a missing file exits non-zero, naming the file" -body {
    set gds [file join $run fault-gds-missing no_such_cell.gds]
    lassign [gds_report_run $gds] status output
    list [expr {$status != 0}] [string match *no_such_cell.gds* $output]
} -result {1 1}

test fault-gds-garbled "gds_report.py on a GDS cut to 100 bytes exits non-zero" -body {
    set dir [file join $run fault-gds-garbled]
    file mkdir $dir
    set gds [file join $dir elr_pfal_buf_1.gds]
    set chan [open [gds_of elr_pfal_buf_1] rb]
    set head [read $chan 100]
    close $chan
    set chan [open $gds wb]
    puts -nonewline $chan $head
    close $chan
    lassign [gds_report_run $gds] status output
    list [file size $gds] [expr {$status != 0}] [string match *elr_pfal_buf_1.gds* $output]
} -result {100 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
