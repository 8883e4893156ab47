# Row rails of the block as explicit met1 stripes (architecture section 8): VGND on every
# row edge, VPWR at each row's middle, over the cells' own rails. pdngen's followpins put
# power and ground on alternate row edges, which this template does not have (review O1/L4).
# VGND and VPWR reach met4 only through via stacks in elr_tap_2 columns, which hold no PHI
# bar and no bus via; each column carries a VGND and a VPWR strap, each with its block pin
# at the die's top edge.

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

# Tap columns: tapcell puts taps on a grid of columns, every column in the top and bottom
# rows and alternate columns in the rows between (its checkerboard). Returns the columns'
# left edges (um) and, per row base, the columns that hold a tap there; a tap off the
# columns of the edge rows stops the stage.
proc elr::blk::tap_columns {} {
    variable tap_master
    set per_row {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] ne $tap_master} continue
        set box [$inst getBBox]
        dict lappend per_row [um [$box yMin]] [um [$box xMin]]
    }
    set rows [rows]
    set columns [lsort -real -unique [dict get $per_row [lindex $rows 0 0]]]
    foreach row $rows {
        set y [lindex $row 0]
        if {![dict exists $per_row $y]} { error "block: the row at $y um holds no tap" }
        foreach x [dict get $per_row $y] {
            if {[lsearch -real $columns $x] < 0} { error "block: the tap at ($x, $y) um is off the columns $columns" }
        }
    }
    return [list $columns $per_row]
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

# Two met4 straps over every tap column, VGND on its left and VPWR on its right, each
# strap_width wide and strap_gap apart, symmetric about the column's centre; the pair
# overhangs the column's sides a little, their via cuts stay inside. VGND gets a stack on each row edge that a tap of the column
# touches, VPWR one at the middle of each row that holds a tap in the column. The edge rows
# hold every column, so the straps join through their rails into one VGND and one VPWR.
proc elr::blk::draw_supply_straps {} {
    set h [elr::tech cell_height]
    lassign [tap_columns] columns per_row
    set tap_w [expr {2 * [elr::tech site_width]}]
    set w [elr::block_value strap_width]
    set gap [elr::block_value strap_gap]
    set inset [elr::block_value supply_via_inset]
    set top [um [[[ord::get_db_block] getDieArea] yMax]]
    set pin [elr::block_value pin_length]
    set vgnd [special_net VGND GROUND]
    set vpwr [special_net VPWR POWER]
    set rows [rows]
    set bottom [lindex $rows 0 0]
    foreach x_left $columns {
        set xc [expr {$x_left + $tap_w / 2.0}]
        set x_vgnd [expr {$xc - ($gap + $w) / 2.0}]
        set x_vpwr [expr {$xc + ($gap + $w) / 2.0}]
        set low_vgnd [expr {$xc - $inset}]
        set low_vpwr [expr {$xc + $inset}]
        set edges {}
        foreach row $rows {
            set y [lindex $row 0]
            if {[lsearch -real [dict get $per_row $y] $x_left] < 0} continue
            lappend edges $y [expr {$y + $h}]
            supply_stack $vpwr $low_vpwr $x_vpwr [expr {$y + $h / 2.0}]
        }
        foreach y [lsort -real -unique $edges] { supply_stack $vgnd $low_vgnd $x_vgnd $y }
        foreach swire [list $vgnd $vpwr] x [list $x_vgnd $x_vpwr] net {VGND VPWR} {
            wire_rect $swire met4 [expr {$x - $w / 2.0}] [expr {$bottom - $w / 2.0}] [expr {$x + $w / 2.0}] $top STRIPE
            port_pin $net INOUT met4 [expr {$x - $w / 2.0}] [expr {$top - $pin}] [expr {$x + $w / 2.0}] $top
        }
    }
}
