# Slice arrays in Magic Tcl: rows of built cells, phase buses, supplies, routes and ports

# Route format
# Points lie on the routing tracks (elr::block_value routing_tracks). A point {c j} is met2
# track c, which is also pin column c, and met1 track j. A met3 track lies halfway between
# two met1 tracks, so met3 track k is j = 2 k + 0.5. A route holds one path a line:
#   start  {inst PIN ?flag?}  a cell pin, reached by an mcon at its label
#          {c j layer ?flag?} a point on a wire the net already has
#   moves  layer {c j ?flag?} a wire on m1, m2 or m3 from the last point; a change of layer
#                             puts the via stack at the last point
#   end    {inst PIN ?flag?}  a cell pin at the last point
#          bottom, top        met2 on to the array's edge, where the port label goes
# A flag turns the pads at a point where a cell's metal is near: "|" stands the met1 pad
# upright, "-" lays the met2 pad flat and "|-" does both. By default each lies along its
# layer's tracks.

namespace eval elr::array {
    variable name ""
    # instance -> {cell orientation x y width}
    variable instances {}
    # instance -> phase net on its PHI pin
    variable phases {}
    # cell -> pin -> {x y} label centres in the cell's own frame (um)
    variable labels {}
    variable width 0.0
    variable row_count 0
    # port -> {layer x1 y1 x2 y2} of its label
    variable port_labels {}
    # Wire widths and via pads (um), read from the kit's technology LEF on first use
    variable sizes {}
    # Magic's via3 area: the 0.2 um cut and 0.06 um round it (via3.4), as elr::via2_area is
    # for via2
    variable via3_area 0.32
}

# --- kit sizes ---

# One size from the technology LEF: m1, m2 and m3 give a layer's least wire width, the pads
# {along across} a via's metal (M1M2_PR, M2M3_PR and M3M4_PR, the vias the routed block uses).
# An mcon's met1 pad is via1's, which covers met1.4 and met1.5.
proc elr::array::size {key} {
    variable sizes
    if {$key ni {m1 m2 m3 via1_m1_pad via1_m2_pad via2_m2_pad via2_m3_pad via3_m4_pad}} {
        error "elramp array: no size '$key'"
    }
    if {![dict exists $sizes $key]} {
        set tlef [elr::kit_path techlef]
        switch -- $key {
            m1 - m2 - m3 { set value [layer_width $tlef [dict get {m1 met1 m2 met2 m3 met3} $key]] }
            via1_m1_pad { set value [via_pad $tlef M1M2_PR met1 x] }
            via1_m2_pad { set value [via_pad $tlef M1M2_PR met2 y] }
            via2_m2_pad { set value [via_pad $tlef M2M3_PR met2 y] }
            via2_m3_pad { set value [elr::via_width $tlef M2M3_PR met3 x] }
            via3_m4_pad { set value [elr::via_width $tlef M3M4_PR met4 x] }
        }
        dict set sizes $key $value
    }
    return [dict get $sizes $key]
}

# A via's pad on one layer as {along across}, along the given axis
proc elr::array::via_pad {tlef via layer along} {
    set across [dict get {x y y x} $along]
    return [list [elr::via_width $tlef $via $layer $along] [elr::via_width $tlef $via $layer $across]]
}

# A layer's WIDTH in a technology LEF
proc elr::array::layer_width {tlef layer} {
    set inside 0
    foreach line [elr::kit_lines $tlef] {
        set line [string trim [lindex [split $line #] 0]]
        if {[regexp "^LAYER\\s+$layer\$" $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp "^END\\s+$layer\$" $line]} break
        if {[regexp {^WIDTH\s+([0-9.]+)\s*;$} $line - width]} { return $width }
    }
    error "elramp array: $tlef gives no WIDTH for $layer"
}

# --- grid ---

# One layer's routing tracks {x_offset x_pitch y_offset y_pitch}.
proc elr::array::tracks {layer} {
    set table [elr::block_value routing_tracks]
    if {![dict exists $table $layer]} { error "elramp array: no routing tracks for $layer" }
    return [dict get $table $layer]
}

# x of met2 track c, which is also the cells' pin column c.
proc elr::array::track_x {c} {
    lassign [tracks met2] x0 dx
    return [expr {$x0 + $c * $dx}]
}

# y of met1 track j (met3 track k is j = 2 k + 0.5)
proc elr::array::track_y {j} {
    lassign [tracks met1] - - y0 dy
    return [expr {$y0 + $j * $dy}]
}

# The grid holds only if the pin grid is met2's x grid and met3's tracks lie halfway
# between met1's, at twice their pitch.
proc elr::array::check_grid {} {
    lassign [tracks met2] x0 dx
    lassign [tracks met1] - - y0 dy
    lassign [tracks met3] - - y3 dy3
    if {abs($x0 - [elr::tech pin_grid_x0]) > 1e-6 || abs($dx - [elr::tech pin_grid_dx]) > 1e-6} {
        error "elramp array: met2 tracks ($x0 + k $dx) are not the pin columns"
    }
    if {abs($y0 - [elr::tech pin_grid_y0]) > 1e-6 || abs($dy - [elr::tech pin_grid_dy]) > 1e-6} {
        error "elramp array: met1 tracks ($y0 + k $dy) are not the pin rows"
    }
    if {abs($y3 - ($y0 + $dy / 2.0)) > 1e-6 || abs($dy3 - 2 * $dy) > 1e-6} {
        error "elramp array: met3 tracks ($y3 + k $dy3) do not lie halfway between met1 tracks"
    }
}

# met3 track index of a met1-grid y index, or an error off a met3 track.
proc elr::array::met3_track {j} {
    set k [expr {($j - 0.5) / 2.0}]
    if {abs($k - round($k)) > 1e-6} { error "elramp array: y index $j is not on a met3 track" }
    return [expr {round($k)}]
}

# --- drawing ---

# Internal Magic units per um, read afresh: reading GDS may refine Magic's grid.
proc elr::array::per_um {} {
    box 0um 0um 1um 1um
    return [expr {[lindex [box values] 2] / 1.0}]
}

proc elr::array::paint_rect {layer x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![elr::on_mfg_grid $v]} { error "elramp array: $layer edge $v um is off the manufacturing grid" }
    }
    box [elr::fmt $x1] [elr::fmt $y1] [elr::fmt $x2] [elr::fmt $y2]
    paint $layer
}

proc elr::array::paint_centred {layer x y w h} {
    paint_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Magic layer of a route layer name
proc elr::array::magic_layer {layer} {
    return [dict get {m1 metal1 m2 metal2 m3 metal3} $layer]
}

# A wire from (x1, y1) to (x2, y2), straight, reaching half its width past both ends. A
# jog across a layer's tracks (met1 along y, met2 along x) is as wide as a via pad across, so
# that it meets the turned pad at its end flush and leaves no notch (met1.2, met2.2).
proc elr::array::wire {layer x1 y1 x2 y2} {
    if {abs($x1 - $x2) > 1e-6 && abs($y1 - $y2) > 1e-6} {
        error "elramp array: $layer wire ($x1, $y1) to ($x2, $y2) is not straight"
    }
    # A met2 run of one met1 pitch joins two via1 pads. At wire width it would leave a
    # notch between them (met2.2), so it is pad-wide too.
    set pitch [lindex [tracks met1] 3]
    set across [expr {($layer eq "m1" && abs($x1 - $x2) < 1e-6 && abs($y1 - $y2) > 1e-6)
                      || ($layer eq "m2" && abs($y1 - $y2) < 1e-6 && abs($x1 - $x2) > 1e-6)
                      || ($layer eq "m2" && abs($x1 - $x2) < 1e-6 && abs(abs($y1 - $y2) - $pitch) < 1e-6)}]
    if {$layer eq "m3" && abs($x1 - $x2) < 1e-6 && abs($y1 - $y2) > 1e-6} {
        error "elramp array: met3 wire ($x1, $y1) to ($x2, $y2) runs across the bus tracks"
    }
    set half [expr {($across ? [lindex [size via1_m1_pad] 1] : [size $layer]) / 2.0}]
    paint_rect [magic_layer $layer] [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Pad of a size {along across}, turned when upright
proc elr::array::pad {layer x y size upright} {
    lassign $size along across
    if {$upright} {
        paint_centred $layer $x $y $across $along
    } else {
        paint_centred $layer $x $y $along $across
    }
}

proc elr::array::mcon_at {x y flag} {
    elr::mcon $x $y
    pad metal1 $x $y [size via1_m1_pad] [string match {*|*} $flag]
}

proc elr::array::via1_at {x y flag} {
    elr::via1 $x $y
    pad metal1 $x $y [size via1_m1_pad] [string match {*|*} $flag]
    pad metal2 $x $y [size via1_m2_pad] [expr {![string match {*-*} $flag]}]
}

proc elr::array::via2_at {x y} {
    set m3 [size via2_m3_pad]
    paint_centred via2 $x $y $elr::via2_area $elr::via2_area
    pad metal2 $x $y [size via2_m2_pad] 1
    paint_centred metal3 $x $y $m3 $m3
}

# via3 on a met3 bus under a met4 stripe
proc elr::array::via3_at {x y} {
    variable via3_area
    set m4 [size via3_m4_pad]
    paint_centred via3 $x $y $via3_area $via3_area
    paint_centred metal4 $x $y $m4 $m4
}

# The vias between two layers at one point, one layer step at a time.
proc elr::array::via_stack {from to x y flag} {
    set order {li m1 m2 m3}
    set a [lsearch -exact $order $from]
    set b [lsearch -exact $order $to]
    if {$a < 0 || $b < 0} { error "elramp array: no via from $from to $to" }
    for {set i [expr {min($a, $b)}]} {$i < max($a, $b)} {incr i} {
        switch -- [lindex $order $i] {
            li { mcon_at $x $y $flag }
            m1 { via1_at $x $y $flag }
            m2 { via2_at $x $y }
        }
    }
}

# --- cells and rows ---

# Reads the cells' GDS as they are (readonly, as block/gds.tcl does), so that the slice holds
# the cells that signoff judged.
proc elr::array::read_cells {builddir cells} {
    gds readonly true
    gds rescale false
    foreach cell [lsort -unique $cells] {
        set path [file join $builddir gds $cell.gds]
        if {![file isfile $path]} { error "elramp array: no GDS $path (make layout first)" }
        gds read $path
    }
}

# Label centres of a cell, read once from the cell itself.
proc elr::array::cell_labels {cell} {
    variable labels
    variable name
    if {![dict exists $labels $cell]} {
        load $cell -silent
        set scale [per_um]
        select top cell
        select area labels
        set found {}
        foreach text [setlabel text] rect [setlabel box] {
            lassign $rect x1 y1 x2 y2
            dict set found $text [list [expr {($x1 + $x2) / 2.0 / $scale}] [expr {($y1 + $y2) / 2.0 / $scale}]]
        }
        select clear
        dict set labels $cell $found
        if {$name ne ""} { load $name -silent }
    }
    return [dict get $labels $cell]
}

# Width of a cell from the FIXED_BBOX that Magic read from its GDS boundary. place_rows
# checks it against each placed instance's abutment box.
proc elr::array::cell_width {cell} {
    variable name
    load $cell -silent
    set scale [per_um]
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    if {$name ne ""} { load $name -silent }
    return [expr {($x2 - $x1) / $scale}]
}

# The cells that rows place, each once
proc elr::array::row_cells {rows} {
    return [lsort -unique [lmap entry [concat {*}$rows] {lindex $entry 1}]]
}

# Starts the slice's top cell.
proc elr::array::begin {slice} {
    variable name $slice
    variable instances {}
    variable phases {}
    variable port_labels {}
    variable row_count 0
    check_grid
    load $slice -silent
    select top cell
    erase
    property LEFclass BLOCK
}

# Places rows of abutted cells from the array's origin up, each row left to right. A row is a
# list of cells {instance cell orientation ?phase?}; orientation as DEF names it (N, FN, FS,
# S), phase the net on a gate's PHI pin.
proc elr::array::place_rows {rows} {
    variable instances
    variable phases
    variable width
    variable row_count
    set h [elr::tech cell_height]
    set y 0.0
    set width ""
    foreach row $rows {
        set x 0.0
        foreach entry $row {
            lassign $entry inst cell orient phase
            set w [cell_width $cell]
            # The corner of the cell that lands on (x, y), in its own frame, by orientation
            set turn [dict get {N {0 0 0} FN {h 1 0} FS {v 0 1} S {180 1 1}} $orient]
            lassign $turn magic_orient fx fy
            box [elr::fmt $x] [elr::fmt $y] [elr::fmt $x] [elr::fmt $y]
            set args [list $cell]
            if {$magic_orient ne "0"} { lappend args $magic_orient }
            getcell {*}$args child [elr::fmt [expr {$fx * $w}]] [elr::fmt [expr {$fy * $h}]]
            identify $inst
            set scale [per_um]
            lassign [instance list abutment $inst] ax1 ay1 ax2 ay2
            set want [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
            foreach got [list $ax1 $ay1 $ax2 $ay2] v $want {
                if {abs($got / $scale - $v) > 1e-6} {
                    set got_um [lmap g [list $ax1 $ay1 $ax2 $ay2] {format %.3f [expr {$g / $scale}]}]
                    error "elramp array: $inst ($cell $orient) lands on $got_um, not [lmap v $want {format %.3f $v}]"
                }
            }
            dict set instances $inst [list $cell $orient $x $y $w]
            if {$phase ne ""} { dict set phases $inst $phase }
            set x [expr {$x + $w}]
        }
        if {$width eq ""} {
            set width $x
        } elseif {abs($x - $width) > 1e-6} {
            error "elramp array: row [expr {$row_count + 1}] is [format %.3f $x] um wide, the first [format %.3f $width] um"
        }
        set y [expr {$y + $h}]
        incr row_count
    }
}

# Where a point of a cell (its own frame) lies in the array
proc elr::array::cell_point {inst x y} {
    variable instances
    if {![dict exists $instances $inst]} { error "elramp array: no instance $inst" }
    lassign [dict get $instances $inst] cell orient x0 y0 w
    set h [elr::tech cell_height]
    if {$orient in {FN S}} { set x [expr {$w - $x}] }
    if {$orient in {FS S}} { set y [expr {$h - $y}] }
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# Array position of an instance's pin label
proc elr::array::pin_point {inst pin} {
    variable instances
    if {![dict exists $instances $inst]} { error "elramp array: no instance $inst" }
    set found [cell_labels [lindex [dict get $instances $inst] 0]]
    if {![dict exists $found $pin]} { error "elramp array: $inst has no pin $pin" }
    return [cell_point $inst {*}[dict get $found $pin]]
}

# --- phase buses and supplies ---

# Four met3 buses along every row on the phase-bus tracks, PHI1 lowest, a via2 from every
# gate's PHI bar to its own phase's bus, and four met4 stripes over the array's left end
# (the first four met4 tracks) that join each phase's buses by via3 and carry its port label
# at the top edge.
proc elr::array::phase_buses {} {
    variable instances
    variable phases
    variable row_count
    variable width
    variable port_labels
    set names {PHI1 PHI2 PHI3 PHI4}
    set tracks [elr::tech phase_bus_tracks]
    if {[llength $tracks] != [llength $names]} { error "elramp array: [llength $tracks] bus tracks for four phases" }
    set h [elr::tech cell_height]
    set top [expr {$row_count * $h}]
    set bus_w [elr::block_value bus_width]
    set stripe_w [elr::block_value stripe_width]
    lassign [tracks met4] m4_x0 m4_dx
    for {set r 0} {$r < $row_count} {incr r} {
        foreach track $tracks {
            set y [expr {$r * $h + $track}]
            paint_rect metal3 0 [expr {$y - $bus_w / 2.0}] $width [expr {$y + $bus_w / 2.0}]
        }
    }
    dict for {inst phase} $phases {
        set k [lsearch -exact $names $phase]
        if {$k < 0} { error "elramp array: $inst is on '$phase', which is no phase" }
        lassign [pin_point $inst PHI] x -
        set row [expr {round([lindex [dict get $instances $inst] 3] / $h)}]
        via2_at $x [expr {$row * $h + [lindex $tracks $k]}]
    }
    foreach phase $names track $tracks k {0 1 2 3} {
        set x [expr {$m4_x0 + $k * $m4_dx}]
        paint_rect metal4 [expr {$x - $stripe_w / 2.0}] [expr {$track - $stripe_w / 2.0}] [expr {$x + $stripe_w / 2.0}] $top
        for {set r 0} {$r < $row_count} {incr r} {
            via3_at $x [expr {$r * $h + $track}]
        }
        dict set port_labels $phase [list [list metal4 [expr {$x - $stripe_w / 2.0}] [expr {$top - $stripe_w}] [expr {$x + $stripe_w / 2.0}] $top]]
    }
}

# A met2 strap on track c that joins every rail of one supply by a via1 on each, so that
# the array's VGND and VPWR are one net each. It belongs in a tap column, which holds no
# PHI bar.
proc elr::array::supply_strap {net c} {
    set x [track_x $c]
    set ys [rail_ys $net]
    set half [expr {[lindex [size via1_m2_pad] 1] / 2.0}]
    paint_rect metal2 [expr {$x - $half}] [lindex $ys 0] [expr {$x + $half}] [lindex $ys end]
    foreach y $ys { via1_at $x $y "" }
}

# Centre lines of a supply's rails, bottom up: VGND on every row edge, VPWR mid-row
proc elr::array::rail_ys {net} {
    variable row_count
    set h [elr::tech cell_height]
    set ys {}
    switch -- $net {
        VGND { for {set r 0} {$r <= $row_count} {incr r} { lappend ys [expr {$r * $h}] } }
        VPWR { for {set r 0} {$r < $row_count} {incr r} { lappend ys [expr {($r + 0.5) * $h}] } }
        default { error "elramp array: no supply $net" }
    }
    return $ys
}

# Supply labels on every rail, over top-level met1 as wide as the rail
proc elr::array::supply_labels {} {
    variable width
    variable port_labels
    set half [expr {[elr::tech rail_width] / 2.0}]
    foreach net {VGND VPWR} {
        dict set port_labels $net [lmap y [rail_ys $net] {list metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]}]
    }
}

# --- routes ---

# Draws one net's paths (see the head of this file). The edges a path reaches are recorded
# as the net's port labels.
proc elr::array::route {net paths} {
    variable row_count
    variable port_labels
    set top [expr {$row_count * [elr::tech cell_height]}]
    foreach path [split $paths \n] {
        if {[string trim $path] eq ""} continue
        lassign [start_point $net [lindex $path 0]] layer c j flag
        set rest [lrange $path 1 end]
        while {[llength $rest] > 0} {
            set token [lindex $rest 0]
            set x [track_x $c]
            set y [track_y $j]
            if {$token in {m1 m2 m3}} {
                set point [lindex $rest 1]
                if {[llength $point] < 2 || ![string is double -strict [lindex $point 0]]} {
                    error "elramp array: $net: $token wants a point {c j}, got '$point'"
                }
                lassign $point nc nj next_flag
                if {$token ne $layer} {
                    if {"m3" in [list $token $layer]} { met3_track $j }
                    via_stack $layer $token $x $y $flag
                }
                if {$token eq "m3"} { met3_track $nj }
                wire $token $x $y [track_x $nc] [track_y $nj]
                lassign [list $token $nc $nj $next_flag] layer c j flag
                set rest [lrange $rest 2 end]
            } elseif {$token in {bottom top}} {
                if {[llength $rest] != 1} { error "elramp array: $net: '$token' must end a path" }
                if {$layer ne "m2"} { error "elramp array: $net reaches the $token edge on $layer, not m2" }
                set edge [expr {$token eq "bottom" ? 0.0 : $top}]
                wire m2 $x $y $x $edge
                set half [expr {[size m2] / 2.0}]
                dict lappend port_labels $net [list metal2 [expr {$x - $half}] [expr {min($y, $edge)}] [expr {$x + $half}] [expr {max($y, $edge)}]]
                set rest {}
            } elseif {[llength $token] >= 2 && ![string is double -strict [lindex $token 0]]} {
                if {[llength $rest] != 1} { error "elramp array: $net: the pin '$token' must end a path" }
                lassign $token inst pin pin_flag
                lassign [pin_point $inst $pin] px py
                if {abs($px - $x) > 1e-6 || abs($py - $y) > 1e-6} {
                    error "elramp array: $net ends at ($x, $y), not at $inst/$pin ($px, $py)"
                }
                via_stack $layer li $x $y [expr {$pin_flag ne "" ? $pin_flag : $flag}]
                set rest {}
            } else {
                error "elramp array: $net: '$token' is not a layer, a pin or an edge"
            }
        }
    }
}

# First point of a path: {layer c j flag}
proc elr::array::start_point {net start} {
    if {[llength $start] >= 2 && ![string is double -strict [lindex $start 0]]} {
        lassign $start inst pin flag
        lassign [pin_point $inst $pin] x y
        set c [expr {($x - [track_x 0]) / ([track_x 1] - [track_x 0])}]
        set j [expr {($y - [track_y 0]) / ([track_y 1] - [track_y 0])}]
        if {abs($c - round($c)) > 1e-6 || abs($j - round($j)) > 1e-6} {
            error "elramp array: $inst/$pin at ($x, $y) is off the routing grid"
        }
        return [list li [expr {round($c)}] [expr {round($j)}] $flag]
    }
    lassign $start c j layer flag
    if {$layer ni {m1 m2 m3}} { error "elramp array: $net: a path starts at a pin or {c j layer ?flag?}, not '$start'" }
    return [list $layer $c $j $flag]
}

# --- ports and views ---

# Labels every port in the order of the schematic's .subckt line; a port with no label is
# an error, and so is a label for no port.
proc elr::array::label_ports {schematic} {
    variable name
    variable port_labels
    set ports [subckt_ports $schematic $name]
    foreach port [dict keys $port_labels] {
        if {$port ni $ports} { error "elramp array: a label for $port, which $schematic does not list" }
    }
    set index 1
    foreach port $ports {
        if {![dict exists $port_labels $port]} { error "elramp array: port $port has no label" }
        lassign [port_kind $port] use class
        foreach rect [dict get $port_labels $port] {
            lassign $rect layer x1 y1 x2 y2
            paint_rect $layer $x1 $y1 $x2 $y2
            label $port c -$layer
            port make $index
        }
        port $port use $use
        port $port class $class
        incr index
    }
}

# Use and class of a port, by its name and where its label lies
proc elr::array::port_kind {port} {
    variable port_labels
    switch -glob -- $port {
        VPWR { return {power inout} }
        VGND { return {ground inout} }
        PHI* { return {clock input} }
    }
    lassign [lindex [dict get $port_labels $port] 0] - - y1
    return [expr {$y1 < 1e-6 ? {signal input} : {signal output}}]
}

# Port names of a .subckt line (with its + continuations) in a SPICE file
proc elr::array::subckt_ports {path subckt} {
    if {![file isfile $path]} { error "elramp array: no schematic $path" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set words {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$inside} {
            if {[string index $line 0] ne "+"} break
            lappend words {*}[lrange [regexp -all -inline {\S+} $line] 1 end]
        } elseif {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $subckt} {
            set inside 1
            lappend words {*}[lrange [regexp -all -inline {\S+} $line] 2 end]
        }
    }
    if {!$inside} { error "elramp array: no .subckt $subckt in $path" }
    if {[llength $words] == 0} { error "elramp array: .subckt $subckt in $path has no ports" }
    return $words
}

# Boundary, GDS and LEF. Every pin of the LEF keeps only its label's layer; the rest of each
# net moves to OBS.
proc elr::array::finish {builddir} {
    variable name
    variable width
    variable row_count
    variable port_labels
    set top [expr {$row_count * [elr::tech cell_height]}]
    select top cell
    # FIXED_BBOX counts in units of two internal steps here, as in elr::finish_cell; the
    # LEF's SIZE is checked below.
    box 0um 0um [elr::fmt $width] [elr::fmt $top]
    property FIXED_BBOX [lmap v [box values] {expr {$v / 2}}]
    file mkdir $builddir/gds $builddir/lef
    gds write $builddir/gds/$name.gds
    set lef $builddir/lef/$name.lef
    lef write $lef
    set elr::lef_header "# Generated by layout/slices/build.tcl: Magic's lef write, then elr::lef_rewrite (layout/lef_rewrite.tcl)."
    dict for {port rects} $port_labels {
        set layer [dict get {metal1 met1 metal2 met2 metal3 met3 metal4 met4} [lindex $rects 0 0]]
        elr::lef_rewrite $lef $port $layer
    }
    # The LEF's size must be the array's.
    set f [open $lef]
    set text [read $f]
    close $f
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $text - lef_w lef_h]
            || abs($lef_w - $width) > 1e-3 || abs($lef_h - $top) > 1e-3} {
        error "elramp array: $lef gives SIZE [expr {[info exists lef_w] ? "$lef_w BY $lef_h" : "none"}], not $width BY $top"
    }
}
