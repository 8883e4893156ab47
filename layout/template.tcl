# Template of an Elramp row cell (architecture section 3): drawing frame, rails,
# n-well band, boundary and marker, pins. Magic Tcl; numbers from tech/elramp.tcl.

namespace eval elr {
    variable cell_w 0.0
    # Mask-hint rectangles (um) by hint layer: Magic writes them as drawn GDS layers.
    variable hints {}
    # Frame "lower" draws as given; "upper" turns the drawing 180 degrees about the
    # cell centre, so one procedure draws both halves of a PFAL gate.
    variable frame lower
}

proc elr::fmt {v} { return [format %.3fum $v] }

# Paint a rectangle (um, in the current frame) on one Magic layer.
proc elr::rect {layer x1 y1 x2 y2} {
    variable cell_w
    variable frame
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$frame eq "upper"} {
        set h [tech cell_height]
        lassign [list [expr {$cell_w - $x2}] [expr {$h - $y2}] [expr {$cell_w - $x1}] [expr {$h - $y1}]] x1 y1 x2 y2
    }
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![on_mfg_grid $v]} { error "elramp layout: $layer edge $v um is off the manufacturing grid" }
    }
    if {[string match hint:* $layer]} {
        variable hints
        dict lappend hints [string range $layer 5 end] [list $x1 $y1 $x2 $y2]
        return
    }
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# Implant bands that reach the cell sides, so that abutting cells merge their implants
# instead of leaving gaps under the 0.38 um implant spacing. Rows of y ranges (um).
proc elr::implant_bands {nsdm_rows psdm_rows} {
    variable cell_w
    foreach {y1 y2} $nsdm_rows { rect hint:NSDM 0 $y1 $cell_w $y2 }
    foreach {y1 y2} $psdm_rows { rect hint:PSDM 0 $y1 $cell_w $y2 }
}

# A rectangle given by its centre and size.
proc elr::rect_c {layer xc yc w h} {
    rect $layer [expr {$xc - $w/2.0}] [expr {$yc - $h/2.0}] [expr {$xc + $w/2.0}] [expr {$yc + $h/2.0}]
}

# Start a new cell of the given number of sites and LEF class.
proc elr::begin_cell {name sites {lef_class CORE}} {
    variable cell_w
    variable frame lower
    variable hints {}
    set cell_w [cell_width $sites]
    load $name -silent
    select top cell
    erase
    # LEF takes class, site and symmetry from these properties.
    property LEFclass $lef_class
    property LEFsite [tech site_name]
    property LEFsymmetry "X Y"
}

# VGND rails (met1, centred on both outer edges) with an li1 strip and mcons on every
# site, so that abutting and flipped cells put their mcons on the same spots; the
# VPWR rail (met1) in the middle. Labels are ports, in the top cell.
proc elr::draw_rails {} {
    variable cell_w
    set h [tech cell_height]
    set rw [expr {[tech rail_width] / 2.0}]
    set lw [expr {[tech li_rail_width] / 2.0}]
    foreach y [list 0.0 $h] {
        rect metal1 0 [expr {$y - $rw}] $cell_w [expr {$y + $rw}]
        rect locali 0 [expr {$y - $lw}] $cell_w [expr {$y + $lw}]
        for {set x [tech pin_grid_x0]} {$x < $cell_w} {set x [expr {$x + [tech site_width]}]} {
            mcon $x $y
        }
    }
    set ym [expr {$h / 2.0}]
    rect metal1 0 [expr {$ym - $rw}] $cell_w [expr {$ym + $rw}]
}

# The n-well band about the VPWR rail, holding both latch pfets; it overhangs the cell
# sides so that abutting cells share one well.
proc elr::draw_nwell {} {
    variable cell_w
    set h [tech cell_height]
    set yb [tech nwell_y_bottom]
    set ov [tech nwell_overhang]
    rect nwell [expr {-$ov}] $yb [expr {$cell_w + $ov}] [expr {$h - $yb}]
}

# A labelled port: a label rectangle centred on (x, y) on a layer. Labels are sticky (the
# leading "-"), so that a contact painted later under the pin cannot move them off li1;
# use and class go by name, since a box may hold other labels.
proc elr::pin {name layer x y w h use class index} {
    rect_c $layer $x $y $w $h
    label $name c -$layer
    port make $index
    port $name use $use
    port $name class $class
}

# The PHI port on its met2 bar, centred on (x, y). USE CLOCK, as Liberty (a clock pin) and
# Verilog (posedge PHI) have it. No USE keeps a clock tree off a power-clock: in a trial on
# OpenROAD 26Q2 (issue 8, 32 buffers on one PHI net, a Liberty with PHI as a clock pin),
# link_design retyped the pin from Liberty, clock_tree_synthesis buffered the PHI net with
# CLOCK, SIGNAL and POWER alike, and POWER dropped PHI from write_verilog. Keeping the
# phases out of clock_tree_synthesis is the block flow's part (set_dont_touch stopped it).
proc elr::phi_pin {x y w h index} {
    pin PHI metal2 $x $y $w $h clock input $index
}

# Supply ports on the rails: VGND on both outer rails, VPWR on the middle one.
proc elr::supply_pins {vpwr_index vgnd_index} {
    variable cell_w
    set h [tech cell_height]
    set rw [tech rail_width]
    set xc [expr {$cell_w / 2.0}]
    rect_c metal1 $xc [expr {$h / 2.0}] $cell_w $rw
    label VPWR c -metal1
    port make $vpwr_index
    port VPWR use power
    port VPWR class inout
    foreach y [list [expr {$rw / 4.0}] [expr {$h - $rw / 4.0}]] {
        box [fmt 0] [fmt [expr {$y - $rw/4.0}]] [fmt $cell_w] [fmt [expr {$y + $rw/4.0}]]
        label VGND c -metal1
        port make $vgnd_index
    }
    port VGND use ground
    port VGND class inout
}

# Write the cell's views into build/: GDS and LEF (the Tcl source is the layout's source).
# A cell with no standard-cell device gets areaid.standardc from a mask hint (marker).
proc elr::finish_cell {name builddir {marker ""}} {
    variable cell_w
    # FIXED_BBOX is what Magic writes the PR boundary (235/4) and areaid.standardc (81/4)
    # from. Set last, since painting may refine Magic's internal grid.
    box 0um 0um [fmt $cell_w] [fmt [tech cell_height]]
    # Properties count in units of two internal steps.
    set per_um [expr {[lindex [box values] 2] / $cell_w / 2.0}]
    property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]
    variable hints
    if {$marker eq "marker"} {
        dict lappend hints STDCELL [list 0 0 $cell_w [tech cell_height]]
    }
    dict for {layer rects} $hints {
        set values {}
        foreach r $rects { foreach v $r { lappend values [expr {round($v * $per_um)}] } }
        property MASKHINTS_$layer $values
    }
    select top cell
    file mkdir $builddir/gds $builddir/lef
    gds write $builddir/gds/$name.gds
    lef write $builddir/lef/$name.lef
    # PHI's PIN is its met2 bar only: the li1 taps and met1 straps under it are OBS, so
    # that a router reaches PHI only where a phase bus's via2 lands.
    lef_rewrite $builddir/lef/$name.lef PHI met2
}

# A fill cell of the given sites: the template's n-well band, rails and supply pins, and
# nothing else, so that a gap between row cells keeps one well and whole rails. No
# diffusion, so no implant: nsdm and psdm only enclose diffusion. No device either, so the
# marker comes from the mask hint.
proc elr::fill_cell {name sites builddir} {
    begin_cell $name $sites "CORE SPACER"
    draw_nwell
    draw_rails
    supply_pins 1 2
    finish_cell $name $builddir marker
}
