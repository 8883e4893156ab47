# Elramp template numbers (architecture section 3): the one place they live.
# Every generator and check reads them through elr::tech; nothing retypes them.
# Lengths in um. Layout coordinates are multiples of the 0.005 um manufacturing grid.

namespace eval elr {
    variable tech [dict create \
        site_name           elr_site \
        site_width          0.46 \
        cell_height         5.44 \
        rail_width          0.48 \
        li_rail_width       0.17 \
        pin_grid_x0         0.23 \
        pin_grid_dx         0.46 \
        pin_grid_y0         0.17 \
        pin_grid_dy         0.34 \
        mfg_grid            0.005 \
        gate_length         0.15 \
        nfet_width          0.36 \
        xor2_nfet_width     0.385 \
        pfet_width          0.42 \
        lvt_latch_length    0.35 \
        contacted_pitch     0.43 \
        nfet_y_bottom       0.79 \
        pfet_y_bottom       1.67 \
        nwell_y_bottom      1.49 \
        nwell_overhang      0.19 \
        cross_contact_y     2.41 \
        input_row_below     0.51 \
        input_row_above     1.53 \
        phi_bar_width       0.28 \
        phi_bar_y_bottom    0.80 \
        out_pin_offset_max  0.05 \
        phase_bus_tracks    {1.02 1.70 3.74 4.42} \
        via2_size           0.20 \
        via2_m2_enclosure   0.04 \
        via2_m2_end_enclosure 0.085 \
        tap_distance        15.0 \
    ]
}

# The correctness bench of architecture section 7.1 (bench/gen_correct.tcl, whose judge is
# bench/judge_correct.tcl). Times in ns.
namespace eval elr {
    variable bench [dict create \
        f_clk_mhz           100 \
        input_switch_ns     1.0 \
        source_edge_ns      0.1 \
        tran_steps_per_period 1000 \
        hold_window         0.8 \
    ]
}

# f_clk_mhz: every power-clock's frequency; Evaluate, Hold, Recovery and Wait take a
# quarter period each. tran_steps_per_period: the transient's largest step is this share of
# a period (10 ps at 100 MHz), so a deck at 25 MHz takes as many steps a cycle as one at 100.
# input_switch_ns: when the ideal sources switch in each cycle, inside PHI1's Wait (its
# first quarter), so the first buffer stage never sees an input move while PHI1 is up.
# hold_window: the middle share of Hold over which the rail due low is judged for
# residual_pct (architecture 7.1: the middle 80 %).

# xor2_nfet_width: the nfet strips of elr_pfal_xor2_1 (tree and latch nfets), widened by
# the least 0.005 um step at which its correctness bench passes at ss (docs/sizing.md);
# still sky130_fd_pr__special_nfet_01v8, whose bins reach 0.42 um.
# lvt_latch_length: the LVT latch option's pfet_01v8_lvt, whose least L is 0.35 um (no bin
# at 0.15 um); its width stays pfet_width, where its bins begin.
# out_pin_offset_max: how far an output pin's grid point may sit from its li1 spine's
# centre line, so that the pin's 0.17 um pad still overlaps the spine by 0.12 um.
# phase_bus_tracks: the met3 phase buses' centre lines from a row's base (architecture
# section 8), one via2 each onto a PHI bar. Kit rules of that via2: via2.1a (size),
# via2.4 (met2 enclosure, every side) and via2.5 (met2 enclosure of two opposite edges,
# here the bar's length: its 0.28 um width leaves only via2.4's 0.04 um at the sides).

# The load sweep of architecture section 6 (bench/load_sweep.tcl): per load class, the
# largest added load at which the section 7.1 deck still passes. Loads in fF. first_ff: the
# first probe after 0; it doubles up to top_ff or halves down to bottom_ff, then bisects
# (geometric mean) until the failing probe lies within tolerance of the passing one, at most
# bisections times.
namespace eval elr {
    variable loads [dict create \
        first_ff            2.0 \
        top_ff              64.0 \
        bottom_ff           0.125 \
        tolerance           0.1 \
        bisections          8 \
        frequencies_mhz     {25 50 100} \
    ]
}

# Hold leakage (bench/leakage_hold.tcl). PHI stays at VCLK for hold_ns after its Evaluate,
# long enough for a stack's inner node (pulled below ground when the inputs fall, then
# charged by fA) to come within about 0.3 % of its end (xor2_1 at tt). The figure is the
# mean over the last window_ns; it counts as settled when the window that ends at the middle
# of Hold differs from it by at most settled_share of it. Transient steps: the first a
# share of a quarter period, the longest a share of the window. Times in ns.
namespace eval elr {
    variable leakage [dict create \
        hold_ns             1e6 \
        window_ns           1e4 \
        settled_share       0.01 \
        steps_per_quarter   25 \
        steps_per_window    20 \
    ]
}

# The routed block (architecture section 8, block/). Lengths in um, from the die's origin.
# rows, row_sites: 4 rows of 24 sites, so that the die is three of the global router's 6.9 um
# cells high (a 2-row die left it no vertical capacity, and detailed routing took 2 minutes
# in place of 9 s). routing_tracks: the kit's tracks {x_offset x_pitch y_offset y_pitch} per
# layer, as its sky130hd platform sets them (the technology LEF has none). core_x, core_y:
# the core's origin puts the cells' pin columns and rows on the li1, met1 and met2 tracks and
# every row's phase-bus tracks on met3's; left of it lie the four met4 phase stripes.
# tapcell_distance 5 puts tap columns 10 sites apart (OpenROAD 26Q2 tapcell: every column in
# the top and bottom rows, alternate ones between), so every cell lies within tap_distance of
# a tap in its row (docs/block.md). bus_width: the met3 track's 0.30 um widened so that a
# via2's 0.33 um met3 pad lies inside the bus. supply_pad_met3: met3 pad {width height} of a
# supply via stack, for met3's 0.24 um2 least area. strap_width: a via3's 0.33 um met4 pad;
# strap_gap: met4's spacing; two straps per tap column, 0.96 um, overhang its 0.92 um.
# supply_via_inset: a stack's via1 and via2 sit this far either side of the tap column's
# centre, so that their 0.28 um met2 pads keep 0.18 um from a neighbour's PHI bar, which lies
# 0.09 um in from its side (met2.2 asks 0.14 um); the met3 pad jogs to the strap.
namespace eval elr {
    variable block [dict create \
        rows                4 \
        row_sites           24 \
        core_x              4.60 \
        core_y              1.36 \
        margin_right        0.92 \
        margin_top          1.36 \
        tapcell_distance    5.0 \
        placement_density   0.6 \
        phase_stripe_x      {0.46 1.38 2.30 3.22} \
        stripe_width        0.48 \
        bus_width           0.34 \
        supply_pad_met3     {0.38 0.64} \
        strap_width         0.33 \
        strap_gap           0.30 \
        supply_via_inset    0.23 \
        pin_length          0.96 \
        routing_tracks      {li1 {0.23 0.46 0.17 0.34} met1 {0.17 0.34 0.17 0.34} met2 {0.23 0.46 0.23 0.46} met3 {0.34 0.68 0.34 0.68} met4 {0.46 0.92 0.46 0.92} met5 {1.70 3.40 1.70 3.40}} \
    ]
}

# Value of one template entry; a missing or non-numeric entry stops the build with its name.
proc elr::tech {key} {
    set value [entry tech template $key]
    if {$key ne "site_name"} { numbers template $key $value $value }
    return $value
}

# One entry of a table of this file (tech, bench or block); a missing one is an error naming
# the table's title and the key.
proc elr::entry {table title key} {
    variable $table
    if {![dict exists [set $table] $key]} {
        error "elramp $title: no entry '$key' in tech/elramp.tcl"
    }
    return [dict get [set $table] $key]
}

# Fails, naming the entry and its value, unless every word is a number.
proc elr::numbers {title key value words} {
    foreach word $words {
        if {![string is double -strict $word]} {
            error "elramp $title: entry '$key' is not a number list: '$value'"
        }
    }
}

# True when x (um) lies on the manufacturing grid.
proc elr::on_mfg_grid {x} {
    set steps [expr {$x / [tech mfg_grid]}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# True when (x, y) is a routing-grid point for a signal pin (architecture R3).
proc elr::on_pin_grid {x y} {
    set kx [expr {($x - [tech pin_grid_x0]) / [tech pin_grid_dx]}]
    set ky [expr {($y - [tech pin_grid_y0]) / [tech pin_grid_dy]}]
    return [expr {abs($kx - round($kx)) < 1e-6 && abs($ky - round($ky)) < 1e-6 && $kx > -1e-6 && $ky > -1e-6}]
}

# Cell width for a number of sites.
proc elr::cell_width {sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "elramp template: a cell is a whole number of sites, not '$sites'"
    }
    return [expr {$sites * [tech site_width]}]
}

# The y range (um) a PHI bar must cover so that a via2 centred on any phase-bus track is
# enclosed by its met2 (via2.1a, via2.5): {lowest highest}.
proc elr::phi_bar_span {} {
    set tracks [lsort -real [tech phase_bus_tracks]]
    set reach [expr {[tech via2_size] / 2.0 + [tech via2_m2_end_enclosure]}]
    return [list [expr {[lindex $tracks 0] - $reach}] [expr {[lindex $tracks end] + $reach}]]
}

# The phase-bus tracks whose via2 a bar from y1 to y2 (um) does not enclose; empty when
# it reaches them all. 1e-6 um is far below the 0.005 um grid.
proc elr::phi_bar_misses {y1 y2} {
    set reach [expr {[tech via2_size] / 2.0 + [tech via2_m2_end_enclosure]}]
    set missed {}
    foreach track [tech phase_bus_tracks] {
        if {$track - $reach < $y1 - 1e-6 || $track + $reach > $y2 + 1e-6} { lappend missed $track }
    }
    return $missed
}

# Value of one entry of a table that holds single numbers (bench, leakage).
proc elr::single_number {table key} {
    set value [entry $table $table $key]
    if {![string is double -strict $value]} {
        error "elramp $table: entry '$key' is not a number: '$value'"
    }
    return $value
}
proc elr::bench_number {key} { return [single_number bench $key] }

# Value of one load sweep entry: a number or a list of numbers.
proc elr::load_value {key} {
    set value [entry loads {load sweep} $key]
    numbers {load sweep} $key $value $value
    return $value
}

proc elr::leakage_value {key} { return [single_number leakage $key] }

# Value of one block entry: a number or a list of numbers; routing_tracks is a dict of
# layer names to four numbers each.
proc elr::block_value {key} {
    set value [entry block block $key]
    set words $value
    if {$key eq "routing_tracks"} {
        set words {}
        dict for {layer four} $value {
            if {[llength $four] != 4} { error "elramp block: routing_tracks $layer wants 4 numbers: '$four'" }
            lappend words {*}$four
        }
    }
    numbers block $key $value $words
    return $value
}

# True when x (um, from the die's origin) lies on a track of the given offset and pitch.
proc elr::on_track {x offset pitch} {
    set k [expr {($x - $offset) / $pitch}]
    return [expr {abs($k - round($k)) < 1e-6}]
}
