# Slice array procedures (layout/slices/array.tcl) in plain tclsh, with Magic's commands
# replaced by recorders. The built slice itself is judged by signoff (drc, lvs, pex, lef).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set run [run_folder slice_layout]

# Magic stand-ins: the box in um, every paint and label recorded
namespace eval magic {
    variable box {0 0 0 0}
    variable painted {}
    variable labelled {}
    # instance -> abutment box (um) that `instance list abutment` reports
    variable abutment {}
    variable per_um 200
}
proc um {text} { return [string map {um ""} $text] }
proc box {args} {
    if {$args eq "values"} { return [lmap v $magic::box {expr {round($v * $magic::per_um)}}] }
    set magic::box [lmap v $args {um $v}]
}
proc paint {layer} { lappend magic::painted [list $layer {*}$magic::box] }
proc label {text args} { lappend magic::labelled [list $text {*}$magic::box] }
proc tech {args} {}
foreach command {load select erase property port gds lef identify getcell} {
    proc $command {args} {}
}
proc instance {what kind inst} {
    return [lmap v [dict get $magic::abutment $inst] {expr {round($v * $magic::per_um)}}]
}

source [file join $root tech elramp.tcl]
source [file join $root layout template.tcl]
source [file join $root layout devices.tcl]
source [file join $root layout lef_rewrite.tcl]
source [file join $root layout slices array.tcl]

# Routing tracks of the sky130_fd_sc_hd tracks.info, as test input, so that no kit is needed
set tracks {li1 {0.23 0.46 0.17 0.34} met1 {0.17 0.34 0.17 0.34} met2 {0.23 0.46 0.23 0.46}
    met3 {0.34 0.68 0.34 0.68} met4 {0.46 0.92 0.46 0.92}}
proc use_tracks {table} { dict set elr::kit_values block routing_tracks $table }
use_tracks $tracks
# Wire widths and pads of the kit's technology LEF, as test input
set elr::array::sizes {m1 0.14 m2 0.14 m3 0.3 via1_m1_pad {0.32 0.26} via1_m2_pad {0.32 0.26}
    via2_m2_pad {0.37 0.28} via2_m3_pad 0.33 via3_m4_pad 0.33}

# One gate instance g of a cell with two pins, in one row
proc one_gate {{orient N}} {
    set magic::painted {}
    set elr::array::instances [list g [list gate $orient 0.0 0.0 1.84]]
    set elr::array::labels {gate {A {1.15 1.53} B {1.15 0.51}}}
    set elr::array::port_labels {}
    set elr::array::row_count 1
    set elr::array::width 1.84
}

# Rectangles painted on one layer, each rounded to the manufacturing grid
proc painted {layer} {
    set out {}
    foreach p $magic::painted {
        if {[lindex $p 0] eq $layer} { lappend out [lmap v [lrange $p 1 end] {format %.3f $v}] }
    }
    return $out
}

# Numbers of a list to 0.001 um
proc fixed {values} { lmap v $values {format %.3f $v} }

# --- grid ---

test grid-tracks "met2 track 3 and met1 track 4 lie on the pin grid" -body {
    list [elr::array::track_x 3] [format %.2f [elr::array::track_y 4]]
} -result {1.61 1.53}

test grid-met3-track "y index 14.5 is met3 track 7" -body {
    elr::array::met3_track 14.5
} -result 7

test grid-met3-off "y index 4 lies on no met3 track" -body {
    elr::array::met3_track 4
} -returnCodes error -result "elramp array: y index 4 is not on a met3 track"

test grid-met3-just-past "2e-6 past a met3 track is off it" -body {
    elr::array::met3_track 14.500002
} -returnCodes error -result "elramp array: y index 14.500002 is not on a met3 track"

test grid-check-good "the kit's tracks fit the pin grid" -body {
    elr::array::check_grid
} -result {}

test grid-check-met3 "met3 tracks that are not halfway between met1 tracks fail" -body {
    use_tracks [dict replace $tracks met3 {0.34 0.68 0.17 0.68}]
    elr::array::check_grid
} -cleanup {
    use_tracks $tracks
} -returnCodes error -result "elramp array: met3 tracks (0.17 + k 0.68) do not lie halfway between met1 tracks"

test grid-check-met2 "met2 tracks off the pin columns fail" -body {
    use_tracks [dict replace $tracks met2 {0.17 0.46 0.23 0.46}]
    elr::array::check_grid
} -cleanup {
    use_tracks $tracks
} -returnCodes error -result "elramp array: met2 tracks (0.17 + k 0.46) are not the pin columns"

test grid-no-layer "a layer with no tracks fails" -body {
    use_tracks [dict remove $tracks met4]
    elr::array::tracks met4
} -cleanup {
    use_tracks $tracks
} -returnCodes error -result "elramp array: no routing tracks for met4"

# --- kit sizes ---

set tlef [file join $run tech.lef]
write_text $tlef {# test input written for tests/test_slice_layout.tcl: parts of a technology LEF
LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;                     # Met1 1
  SPACINGTABLE
     PARALLELRUNLENGTH 0.00
     WIDTH 0 0.14
     WIDTH 3 0.28 ;
END met1
LAYER met2
  TYPE ROUTING ;
  SPACINGTABLE
     WIDTH 0 0.14 ;
END met2
VIA M1M2_PR DEFAULT
  LAYER via ;
  RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met1 ;
  RECT -0.16 -0.13 0.16 0.13 ;
END M1M2_PR
}

test size-width "a layer's WIDTH, not the widths of its spacing table" -body {
    elr::array::layer_width $tlef met1
} -result 0.14

test size-no-width "a layer with no WIDTH line fails" -body {
    elr::array::layer_width $tlef met2
} -returnCodes error -result "elramp array: $tlef gives no WIDTH for met2"

test size-no-layer "a layer the LEF does not hold fails" -body {
    elr::array::layer_width $tlef met3
} -returnCodes error -result "elramp array: $tlef gives no WIDTH for met3"

test size-pad-turned "a via pad along x and along y" -body {
    list [elr::array::via_pad $tlef M1M2_PR met1 x] [elr::array::via_pad $tlef M1M2_PR met1 y]
} -result {{0.32 0.26} {0.26 0.32}}

test size-unknown "an unknown size fails" -body {
    elr::array::size via4_pad
} -returnCodes error -result "elramp array: no size 'via4_pad'"

# --- wires ---

test wire-both-orders "a wire drawn right to left paints what left to right does" -body {
    one_gate
    elr::array::wire m1 0.23 0.51 1.15 0.51
    elr::array::wire m1 1.15 0.51 0.23 0.51
    painted metal1
} -result {{0.160 0.440 1.220 0.580} {0.160 0.440 1.220 0.580}}

test wire-jog "a met1 jog across its tracks is pad-wide" -body {
    one_gate
    elr::array::wire m1 0.69 0.51 0.69 0.85
    painted metal1
} -result {{0.560 0.380 0.820 0.980}}

test wire-diagonal "a wire that is not straight fails" -body {
    elr::array::wire m2 0.23 0.51 0.69 0.85
} -returnCodes error -result "elramp array: m2 wire (0.23, 0.51) to (0.69, 0.85) is not straight"

test wire-met3-across "a met3 wire across the bus tracks fails" -body {
    elr::array::wire m3 0.23 0.34 0.23 1.02
} -returnCodes error -result "elramp array: met3 wire (0.23, 0.34) to (0.23, 1.02) runs across the bus tracks"

# --- routes ---

test route-pin-to-edge "pin A to the bottom edge: mcon and via1 at the pin, met2 down, a port label" -body {
    one_gate
    elr::array::route n {
        {g A} m1 {3 4} m2 {3 0} bottom
    }
    set label [lindex [dict get $elr::array::port_labels n] 0]
    list [llength [painted viali]] [painted m2contact] [lindex $label 0] [fixed [lrange $label 1 end]]
} -result {1 {{1.480 1.400 1.740 1.660}} metal2 {1.540 0.000 1.680 0.170}}

test route-pin-flag "a '|' on the pin stands its met1 pad upright" -body {
    one_gate
    elr::array::route n {
        {g A |} m1 {3 4}
    }
    lindex [painted metal1] 0
} -result {1.020 1.370 1.280 1.690}

test route-junction "a path may start on a wire the net has, with no via there" -body {
    one_gate
    elr::array::route n {
        {3 4 m1} m1 {2 4} {g A}
    }
    list [llength [painted m2contact]] [llength [painted viali]]
} -result {0 1}

test route-junction-flag "a flag on a path's first point turns its via stack: '|-' stands the met1 pad and lays the met2 pad" -body {
    one_gate
    elr::array::route n {
        {3 4 m1 |-} m2 {3 3}
    }
    list [painted metal1] [lindex [painted metal2] 0]
} -result {{{1.480 1.370 1.740 1.690}} {1.450 1.400 1.770 1.660}}

test route-junction-unflagged "with no flag the via stack's pads lie along their tracks" -body {
    one_gate
    elr::array::route n {
        {3 4 m1} m2 {3 3}
    }
    list [painted metal1] [lindex [painted metal2] 0]
} -result {{{1.450 1.400 1.770 1.660}} {1.480 1.370 1.740 1.690}}

test route-via2 "m2 to m3 on a met3 track puts a via2 there" -body {
    one_gate
    elr::array::route n {
        {3 0.5 m2} m3 {5 0.5}
    }
    painted via2
} -result {{1.470 0.200 1.750 0.480}}

test route-via2-off-track "a via2 off a met3 track fails" -body {
    one_gate
    elr::array::route n {
        {3 4 m2} m3 {5 4}
    }
} -returnCodes error -result "elramp array: y index 4 is not on a met3 track"

test route-wrong-pin "a path that ends away from its pin fails" -body {
    one_gate
    elr::array::route n {
        {g A} m1 {3 4} {g B}
    }
} -returnCodes error -result "elramp array: n ends at (1.61, 1.53), not at g/B (1.15, 0.51)"

test route-edge-on-m1 "an edge reached on met1 fails" -body {
    one_gate
    elr::array::route n {
        {g A} m1 {3 4} bottom
    }
} -returnCodes error -result "elramp array: n reaches the bottom edge on m1, not m2"

test route-edge-mid-path "an edge in the middle of a path fails" -body {
    one_gate
    elr::array::route n {
        {g A} m2 {2 0} bottom m1 {3 0}
    }
} -returnCodes error -result "elramp array: n: 'bottom' must end a path"

test route-unknown-layer "a move on an unknown layer fails" -body {
    one_gate
    elr::array::route n {
        {g A} m4 {3 4}
    }
} -returnCodes error -result "elramp array: n: 'm4' is not a layer, a pin or an edge"

test route-layer-no-point "a layer with no point fails" -body {
    one_gate
    elr::array::route n {
        {g A} m1 here
    }
} -returnCodes error -result "elramp array: n: m1 wants a point {c j}, got 'here'"

test route-bad-start "a start that is neither a pin nor a point on a layer fails" -body {
    one_gate
    elr::array::route n {
        {3 4 m9} m1 {2 4}
    }
} -returnCodes error -result "elramp array: n: a path starts at a pin or {c j layer ?flag?}, not '3 4 m9'"

test route-no-pin "a pin the cell does not have fails" -body {
    one_gate
    elr::array::route n {
        {g C} m1 {3 4}
    }
} -returnCodes error -result "elramp array: g has no pin C"

test route-flipped "a pin of a cell placed FS lies mirrored in the row" -body {
    one_gate FS
    fixed [elr::array::pin_point g B]
} -result {1.150 4.930}

# --- rows ---

test rows-placed "two abutted cells land where their widths put them" -body {
    set elr::array::instances {}
    set elr::array::phases {}
    set elr::array::row_count 0
    set magic::abutment {a {0 0 1.84 5.44} b {1.84 0 2.76 5.44}}
    proc elr::array::cell_width {cell} { dict get {gate 1.84 tap 0.92} $cell }
    elr::array::place_rows {{{a gate N PHI1} {b tap N}}}
    list [fixed $elr::array::width] $elr::array::phases [fixed [lrange [dict get $elr::array::instances b] 2 end]]
} -result {2.760 {a PHI1} {1.840 0.000 0.920}}

test rows-misplaced "a cell that lands 0.005 um off fails" -body {
    set elr::array::row_count 0
    set magic::abutment {a {0.005 0 1.845 5.44}}
    elr::array::place_rows {{{a gate N}}}
} -returnCodes error -result "elramp array: a (gate N) lands on 0.005 0.000 1.845 5.440, not 0.000 0.000 1.840 5.440"

test rows-unequal "rows of unequal width fail" -body {
    set elr::array::row_count 0
    set magic::abutment {a {0 0 1.84 5.44} b {1.84 0 2.76 5.44} c {0 5.44 1.84 10.88}}
    elr::array::place_rows {{{a gate N} {b tap N}} {{c gate FS}}}
} -returnCodes error -result "elramp array: row 2 is 1.840 um wide, the first 2.760 um"

test rails "VGND on the three row edges of two rows, VPWR mid-row" -body {
    set elr::array::row_count 2
    list [fixed [elr::array::rail_ys VGND]] [fixed [elr::array::rail_ys VPWR]]
} -result {{0.000 5.440 10.880} {2.720 8.160}}

# --- ports ---

set spice [file join $run ports.spice]
write_text $spice "* test input written for tests/test_slice_layout.tcl\n.subckt s a b\n+ y VPWR VGND\nXg a b y VPWR VGND g\n.ends s\n.subckt t\n.ends t\n"

test ports-continued "the .subckt line and its + line give the ports in order" -body {
    elr::array::subckt_ports $spice s
} -result {a b y VPWR VGND}

test ports-slice "the slice schematic lists its 22 ports, inputs first" -body {
    set ports [elr::array::subckt_ports [file join $root cells elr_mul2x2.spice] elr_mul2x2]
    list [llength $ports] [lrange $ports 0 1] [lrange $ports end-1 end]
} -result {22 {a0 a0_n} {VPWR VGND}}

test ports-no-subckt "a schematic without the .subckt fails" -body {
    elr::array::subckt_ports $spice u
} -returnCodes error -result "elramp array: no .subckt u in $spice"

test ports-empty "a .subckt with no ports fails" -body {
    elr::array::subckt_ports $spice t
} -returnCodes error -result "elramp array: .subckt t in $spice has no ports"

test ports-no-file "a missing schematic fails" -body {
    elr::array::subckt_ports [file join $run none.spice] s
} -returnCodes error -result "elramp array: no schematic [file join $run none.spice]"

test ports-kind "a label on the bottom edge is an input, one on the top an output" -body {
    set elr::array::port_labels {a {{metal2 1 0.0 1.14 0.17}} y {{metal2 1 10.71 1.14 10.88}}}
    list [elr::array::port_kind a] [elr::array::port_kind y] [elr::array::port_kind PHI2] [elr::array::port_kind VGND]
} -result {{signal input} {signal output} {clock input} {ground inout}}

test ports-unlabelled "a port with no label fails" -body {
    set elr::array::name s
    set elr::array::port_labels {a {{metal2 1 0.0 1.14 0.17}}}
    elr::array::label_ports $spice
} -returnCodes error -result "elramp array: port b has no label"

test ports-stray-label "a label for a net the schematic does not list fails" -body {
    set elr::array::name s
    set elr::array::port_labels {z {{metal2 1 0.0 1.14 0.17}}}
    elr::array::label_ports $spice
} -returnCodes error -result "elramp array: a label for z, which $spice does not list"

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
