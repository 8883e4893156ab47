# Row rails, supply straps and their via stacks

# Rows of the block, bottom to top, as {y_base x_lo x_hi} in um.
proc elr::blk::rows {} {
    set rows {}
    foreach row [[ord::get_db_block] getRows] {
        set box [$row getBBox]
        lappend rows [list [um [$box yMin]] [um [$box xMin]] [um [$box xMax]]]
    }
    if {[llength $rows] == 0} { error "block: no rows" }
    return [lsort -real -index 0 $rows]
}

# Explicit met1 rails: VGND on every row edge, VPWR at each row's middle. pdngen's
# followpins are not used, because they put power and ground on alternate row edges.
proc elr::blk::draw_rails {} {
    set h [elr::tech cell_height]
    set half [expr {[elr::tech rail_width] / 2.0}]
    set vgnd [special_net VGND GROUND]
    set vpwr [special_net VPWR POWER]
    set rows [rows]
    lassign [lindex $rows 0] - x1 x2
    set edges {}
    foreach row $rows {
        lassign $row y
        lappend edges $y
        set ym [expr {$y + $h / 2.0}]
        wire_rect $vpwr met1 $x1 [expr {$ym - $half}] $x2 [expr {$ym + $half}] FOLLOWPIN
    }
    lappend edges [expr {[lindex $rows end 0] + $h}]
    foreach y $edges {
        wire_rect $vgnd met1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] FOLLOWPIN
    }
}

# Tap columns from the taps' lower-left corners {x y} and the row bases, in database units:
# a dict from each column's left edge to the bases of the rows that hold a tap in it.
# tapcell puts every column in the bottom and top rows and alternate ones between, so the
# bottom row names the columns; a tap off them, or a row with no tap, stops the stage.
proc elr::blk::tap_columns {taps bases} {
    if {[llength $bases] == 0} { error "block: no rows" }
    foreach tap $taps {
        if {[llength $tap] != 2} { error "block: tap corner '$tap' is not {x y}" }
    }
    foreach value [concat {*}$taps $bases] {
        if {![string is entier -strict $value]} { error "block: '$value' is not in database units" }
    }
    set bottom [lindex [lsort -integer $bases] 0]
    set columns {}
    foreach tap $taps {
        lassign $tap x y
        if {$y == $bottom} { dict set columns $x {} }
    }
    if {[dict size $columns] == 0} { error "block: no tap in the bottom row (y = $bottom)" }

    set held {}
    foreach tap $taps {
        lassign $tap x y
        if {[lsearch -exact -integer $bases $y] < 0} { error "block: the tap at ($x, $y) is on no row base" }
        if {![dict exists $columns $x]} {
            error "block: the tap at ($x, $y) is off the columns [lsort -integer [dict keys $columns]]"
        }
        dict lappend columns $x $y
        lappend held $y
    }
    foreach y [lsort -integer $bases] {
        if {[lsearch -exact -integer $held $y] < 0} { error "block: the row at $y holds no tap" }
    }

    set sorted {}
    foreach x [lsort -integer [dict keys $columns]] {
        dict set sorted $x [lsort -integer -unique [dict get $columns $x]]
    }
    return $sorted
}

# Row edges (database units) of a tap column's VGND stacks: both edges of every row with a
# tap in the column, once each. Integers, so that two abutting rows share one edge: in um,
# 1.36 + 5.44 and 6.8 differ in the last bit, and the shared edge got two stacks.
proc elr::blk::vgnd_stack_edges {bases row_height} {
    if {[llength $bases] == 0} { error "block: a tap column with no rows" }
    foreach value [list {*}$bases $row_height] {
        if {![string is entier -strict $value]} { error "block: '$value' is not in database units" }
    }
    if {$row_height <= 0} { error "block: row height $row_height" }
    set edges {}
    foreach y $bases { lappend edges $y [expr {$y + $row_height}] }
    return [lsort -integer -unique $edges]
}

# A via stack from a met1 rail up to a met4 strap: via1 and via2 at x_low, via3 under the
# strap at x_strap, joined by one met3 pad (at least met3's 0.24 um2 least area). x_low
# keeps the met2 pads inside the tap column, clear of a neighbour's PHI bar.
proc elr::blk::supply_stack {swire x_low x_strap y} {
    wire_via $swire M1M2_PR $x_low $y
    wire_via $swire M2M3_PR $x_low $y
    wire_via $swire M3M4_PR $x_strap $y
    lassign [elr::block_value supply_pad_met3] pad_w pad_h
    set x1 [expr {min($x_low, $x_strap) - $pad_w / 2.0}]
    set x2 [expr {max($x_low, $x_strap) + $pad_w / 2.0}]
    wire_rect $swire met3 $x1 [expr {$y - $pad_h / 2.0}] $x2 [expr {$y + $pad_h / 2.0}] NONE
}

# Two met4 straps over every tap column, VGND left and VPWR right, symmetric about its
# centre. VGND gets a stack on each row edge that a tap of the column touches, VPWR one at
# the middle of each row with a tap in the column.
proc elr::blk::draw_supply_straps {} {
    variable tap_master
    set block [ord::get_db_block]
    set h [elr::tech cell_height]
    set tap_w [expr {2 * [elr::tech site_width]}]
    set w [elr::block_value strap_width]
    set gap [elr::block_value strap_gap]
    set inset [elr::block_value supply_via_inset]
    set top [um [[$block getDieArea] yMax]]
    set pin [elr::block_value pin_length]
    set vgnd [special_net VGND GROUND]
    set vpwr [special_net VPWR POWER]
    set bottom [lindex [rows] 0 0]

    set taps {}
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne $tap_master} continue
        set box [$inst getBBox]
        lappend taps [list [$box xMin] [$box yMin]]
    }
    set bases [lmap row [$block getRows] {[$row getBBox] yMin}]

    dict for {column held} [tap_columns $taps $bases] {
        set xc [expr {[um $column] + $tap_w / 2.0}]
        set x_vgnd [expr {$xc - ($gap + $w) / 2.0}]
        set x_vpwr [expr {$xc + ($gap + $w) / 2.0}]
        set low_vgnd [expr {$xc - $inset}]
        set low_vpwr [expr {$xc + $inset}]
        foreach base $held {
            supply_stack $vpwr $low_vpwr $x_vpwr [expr {[um $base] + $h / 2.0}]
        }
        foreach edge [vgnd_stack_edges $held [dbu $h]] {
            supply_stack $vgnd $low_vgnd $x_vgnd [um $edge]
        }
        foreach swire [list $vgnd $vpwr] x [list $x_vgnd $x_vpwr] net {VGND VPWR} {
            wire_rect $swire met4 [expr {$x - $w / 2.0}] [expr {$bottom - $w / 2.0}] [expr {$x + $w / 2.0}] $top STRIPE
            port_pin $net INOUT met4 [expr {$x - $w / 2.0}] [expr {$top - $pin}] [expr {$x + $w / 2.0}] $top
        }
    }
}
