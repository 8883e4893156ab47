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
        pfet_width          0.42 \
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
        phi_bar_span_min    {0.80 4.64} \
        phase_bus_tracks    {1.02 1.70 3.74 4.42} \
        tap_distance        15.0 \
    ]
}

# Value of one template entry; a missing or non-numeric entry stops the build with its name.
proc elr::tech {key} {
    variable tech
    if {![dict exists $tech $key]} {
        error "elramp template: no entry '$key' in tech/elramp.tcl"
    }
    set value [dict get $tech $key]
    foreach word $value {
        if {$key ne "site_name" && ![string is double -strict $word]} {
            error "elramp template: entry '$key' is not a number list: '$value'"
        }
    }
    return $value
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
