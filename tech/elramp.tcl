# Elramp template numbers, typed here or read from the kit. Lengths in um, on the 0.005 um
# manufacturing grid.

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
        raised_strap_y      1.94 \
        phase_bus_tracks    {1.02 1.70 3.74 4.42} \
    ]
}

# xor2_nfet_width: the nfet strips of elr_pfal_xor2_1 (tree and latch nfets), widened by
# the least 0.005 um step at which its correctness bench passes at ss (docs/sizing.md);
# still sky130_fd_pr__special_nfet_01v8, whose bins reach 0.42 um.
# lvt_latch_length: the LVT latch option's pfet_01v8_lvt, whose least L is 0.35 um (no bin
# at 0.15 um); its width stays pfet_width, where its bins begin.
# out_pin_offset_max: how far an output pin's grid point may sit from its li1 spine's
# centre line, so that the pin's 0.17 um pad still overlaps the spine by 0.12 um.
# raised_strap_y: a latch pfet's PHI strap raised 0.06 um off the pfet's contact row, the
# least that leaves met1.2's 0.14 um to the flat met1 pad of an output pin on row 1.53.
# phase_bus_tracks: the met3 bus centre lines above a row's base (architecture section 8),
# each joined to a PHI bar by a via2. The bar's 0.28 um width leaves only via2.4's 0.04 um
# of met2 at the via's sides, so via2.5's 0.085 um end enclosure lies along the bar.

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

# Routed block (architecture section 8), in um from the die's origin.
# Four rows of 24 sites make the die three of the global router's 6.9 um cells high. A 2-row
# die left it no vertical capacity, and detailed routing took 2 minutes in place of 9 s.
# The core's origin puts the cells' pin columns and rows on the li1, met1 and met2 tracks and
# every row's buses on met3's. The four met4 phase stripes lie left of it.
# tapcell_distance 5 gives tap columns 10 sites apart (OpenROAD 26Q2 tapcell fills every
# column in the top and bottom rows and alternate ones between), so no site is more than
# 9.2 um from a tap in its row (docs/block.md), inside the 15 um of LU.2 and LU.3 in the
# kit's sky130A.tech. That file holds 15 um inside a chip's LOWTAPDENSITY marker, which
# spares 250 um at the die's edge, and 6 um outside it, so the block belongs in a core.
# bus_width is not a kit figure. It is met3's 0.30 um widened so that the 0.33 um met3 pad of
# M2M3_PR (and M3M4_PR's 0.32 um) lies inside the bus, with 0.005 um to spare each side.
# supply_pad_met3 {width height} is sized for met3's 0.24 um2 least area. strap_gap is met4's
# spacing, so a column's two straps (0.96 um) overhang its 0.92 um.
# supply_via_inset keeps a stack's 0.28 um met2 pads 0.18 um from a neighbour's PHI bar,
# which lies 0.09 um in from its side (met2.2 asks 0.14 um). The met3 pad jogs to the strap.
# droute_end_iter: the detailed router runs iterations 0 to this one and stops with what is
# left, for signoff to judge. The block routes clean in iteration 3 (54, 44, 35, 0 in
# OpenROAD 26Q2); 8 leaves room for net rules, and a route that cannot converge still ends.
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
        droute_end_iter     8 \
        phase_stripe_x      {0.46 1.38 2.30 3.22} \
        stripe_width        0.48 \
        bus_width           0.34 \
        supply_pad_met3     {0.38 0.64} \
        strap_gap           0.30 \
        supply_via_inset    0.23 \
        pin_length          0.96 \
    ]
}

# Kit figures, read on first use
# The via2 entries are M2M3_PR of the technology LEF that the block reads. Its met2 runs
# along y, as the PHI bar does, so x gives the enclosure at the via's sides and y the one at
# its ends. strap_width is M3M4_PR's met4 pad. routing_tracks holds the OpenLane tracks of
# sky130_fd_sc_hd, {x_offset x_pitch y_offset y_pitch} per layer.
namespace eval elr {
    variable kit_files [dict create \
        techlef             {libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef} \
        tracks              {libs.tech openlane sky130_fd_sc_hd tracks.info} \
    ]
    variable kit_figures [dict create \
        tech [dict create \
            via2_size             {techlef via_width M2M3_PR via2 x} \
            via2_m2_enclosure     {techlef via_enclosure M2M3_PR met2 via2 x} \
            via2_m2_end_enclosure {techlef via_enclosure M2M3_PR met2 via2 y} \
        ] \
        block [dict create \
            strap_width           {techlef via_width M3M4_PR met4 x} \
            routing_tracks        {tracks tracks_table} \
        ] \
    ]
    variable kit_values {}
}

# Value of one template entry; a missing or non-numeric entry stops the build with its name.
proc elr::tech {key} {
    set value [entry tech template $key]
    if {$key ne "site_name"} { numbers template $key $value $value }
    return $value
}

# One entry of a table of this file (tech, bench or block), typed or read from the kit; a
# missing one is an error naming the table's title and the key.
proc elr::entry {table title key} {
    variable $table
    variable kit_figures
    if {[dict exists $kit_figures $table $key]} {
        if {[dict exists [set $table] $key]} {
            error "elramp $title: entry '$key' is typed in tech/elramp.tcl and read from the kit"
        }
        return [kit_figure $table $title $key]
    }
    if {![dict exists [set $table] $key]} {
        error "elramp $title: no entry '$key' in tech/elramp.tcl"
    }
    return [dict get [set $table] $key]
}

# Every key of a table, typed or read from the kit.
proc elr::entries {table} {
    variable $table
    variable kit_figures
    set keys [dict keys [set $table]]
    if {[dict exists $kit_figures $table]} { lappend keys {*}[dict keys [dict get $kit_figures $table]] }
    return $keys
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
    if {$key eq "routing_tracks"} { set words [concat {*}[dict values $value]] }
    numbers block $key $value $words
    return $value
}

# True when x (um, from the die's origin) lies on a track of the given offset and pitch.
proc elr::on_track {x offset pitch} {
    set k [expr {($x - $offset) / $pitch}]
    return [expr {abs($k - round($k)) < 1e-6}]
}

# Kit readers

# A kit figure, read once; a reader's error is prefixed with the table's title and the key.
proc elr::kit_figure {table title key} {
    variable kit_figures
    variable kit_values
    if {![dict exists $kit_values $table $key]} {
        set reader [lassign [dict get $kit_figures $table $key] file]
        if {[catch {[lindex $reader 0] [kit_path $file] {*}[lrange $reader 1 end]} value]} {
            error "elramp $title: entry '$key' from the kit: $value"
        }
        dict set kit_values $table $key $value
    }
    return [dict get $kit_values $table $key]
}

# Path of a kit file under $PDK_ROOT/sky130A.
proc elr::kit_path {name} {
    variable kit_files
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) sky130A {*}[dict get $kit_files $name]]
}

proc elr::kit_lines {path} {
    if {![file isfile $path]} { error "no file $path" }
    set f [open $path]
    try {
        return [split [read $f] \n]
    } finally {
        close $f
    }
}

# Tracks of a tracks.info file, one "layer X|Y offset pitch" a line: a dict of layer to
# {x_offset x_pitch y_offset y_pitch}, the numbers as the file writes them.
proc elr::tracks_table {path} {
    set axes {}
    set lineno 0
    foreach line [kit_lines $path] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        lassign $words layer axis offset pitch
        if {[llength $words] != 4 || $axis ni {X Y}
                || ![string is double -strict $offset] || ![string is double -strict $pitch]} {
            error "$path:$lineno: want 'layer X|Y offset pitch', got '$line'"
        }
        if {[dict exists $axes $layer $axis]} { error "$path:$lineno: $layer $axis tracks twice" }
        dict set axes $layer $axis [list $offset $pitch]
    }
    if {[dict size $axes] == 0} { error "$path: no tracks" }
    set tracks {}
    dict for {layer pair} $axes {
        foreach axis {X Y} {
            if {![dict exists $pair $axis]} { error "$path: no $axis tracks for $layer" }
        }
        dict set tracks $layer [concat [dict get $pair X] [dict get $pair Y]]
    }
    return $tracks
}

# Shapes of one VIA of a technology LEF, one statement a line: a dict of layer to its RECTs
# {x1 y1 x2 y2} in um.
proc elr::lef_via {path via} {
    set shapes {}
    set state before
    set layer ""
    set lineno 0
    foreach line [kit_lines $path] {
        incr lineno
        set words [regexp -all -inline {\S+} [string map {; " ; "} [lindex [split $line #] 0]]]
        if {[llength $words] == 0} continue
        if {$state ne "inside"} {
            if {[lindex $words 0] eq "VIA" && [lindex $words 1] eq $via} {
                if {$state eq "done"} { error "$path:$lineno: VIA $via is defined twice" }
                set state inside
            }
            continue
        }
        switch -- [lindex $words 0] {
            END {
                if {[lindex $words 1] ne $via} { error "$path:$lineno: VIA $via ends with '[string trim $line]'" }
                set state done
            }
            LAYER {
                if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                    error "$path:$lineno: want 'LAYER name ;', got '[string trim $line]'"
                }
                set layer [lindex $words 1]
            }
            RECT {
                set box [lrange $words 1 4]
                set garbled [expr {[llength $words] != 6 || [lindex $words 5] ne ";" || $layer eq ""}]
                foreach x $box {
                    if {![string is double -strict $x]} { set garbled 1 }
                }
                if {$garbled} {
                    error "$path:$lineno: want 'RECT x1 y1 x2 y2 ;' after a LAYER, got '[string trim $line]'"
                }
                dict lappend shapes $layer $box
            }
            default { error "$path:$lineno: VIA $via: '[string trim $line]' is not read" }
        }
    }
    if {$state eq "before"} { error "no VIA $via in $path" }
    if {$state eq "inside"} { error "$path: VIA $via has no END" }
    return $shapes
}

# The one RECT of a layer in a VIA, as {x1 y1 x2 y2} in manufacturing-grid steps; it must be
# centred on the via's origin.
proc elr::via_rect {path via layer} {
    set shapes [lef_via $path $via]
    if {![dict exists $shapes $layer]} { error "VIA $via in $path has no $layer shape" }
    set rects [dict get $shapes $layer]
    if {[llength $rects] != 1} { error "VIA $via in $path has [llength $rects] $layer shapes, not one" }
    set steps {}
    foreach x [lindex $rects 0] {
        if {![on_mfg_grid $x]} { error "VIA $via in $path: $layer at $x um, off the [tech mfg_grid] um grid" }
        lappend steps [expr {round($x / [tech mfg_grid])}]
    }
    lassign $steps x1 y1 x2 y2
    if {$x1 != -$x2 || $y1 != -$y2} {
        error "VIA $via in $path: the $layer shape '[lindex $rects 0]' is not centred on the via"
    }
    return $steps
}

# Half of a centred RECT along x or y, in grid steps.
proc elr::half_steps {steps axis} {
    return [lindex $steps [dict get {x 2 y 3} $axis]]
}

# A length of whole grid steps as this file types it: two decimals, three for an odd count.
proc elr::grid_text {steps} {
    return [format [expr {$steps % 2 ? "%.3f" : "%.2f"}] [expr {$steps * [tech mfg_grid]}]]
}

# Width of a VIA's shape on a layer along x or y (um).
proc elr::via_width {path via layer axis} {
    return [grid_text [expr {2 * [half_steps [via_rect $path $via $layer] $axis]}]]
}

# How far a VIA's shape on one layer reaches past its cut along x or y (um).
proc elr::via_enclosure {path via layer cut axis} {
    set reach [expr {[half_steps [via_rect $path $via $layer] $axis] - [half_steps [via_rect $path $via $cut] $axis]}]
    if {$reach < 0} { error "VIA $via in $path: its $layer shape does not enclose its $cut along $axis" }
    return [grid_text $reach]
}
