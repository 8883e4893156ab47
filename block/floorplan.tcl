# Block stage 1: rows, taps, rails, straps, phase buses and pins
source block/block_lib.tcl

elr::blk::read_views
read_verilog $elr::blk::netlist
link_design $elr::blk::design
set block [ord::get_db_block]

# Die and rows: the core's origin on every grid (tech/elramp.tcl), so rows are made here
# rather than by initialize_floorplan, which snaps the core to whole row heights.
set h [elr::tech cell_height]
set site_w [elr::tech site_width]
set core_x [elr::block_value core_x]
set core_y [elr::block_value core_y]
set n_rows [elr::block_value rows]
set n_sites [elr::block_value row_sites]
set die_w [expr {$core_x + $n_sites * $site_w + [elr::block_value margin_right]}]
set die_h [expr {$core_y + $n_rows * $h + [elr::block_value margin_top]}]
$block setDieArea [odb::new_Rect 0 0 [elr::blk::dbu $die_w] [elr::blk::dbu $die_h]]
set site NULL
foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite [elr::tech site_name]]
    if {$found ne "NULL" && $found ne ""} { set site $found }
}
if {$site eq "NULL"} { error "block: no site [elr::tech site_name] in the LEF read" }
for {set i 0} {$i < $n_rows} {incr i} {
    odb::dbRow_create $block ROW_$i $site [elr::blk::dbu $core_x] [elr::blk::dbu [expr {$core_y + $i * $h}]] \
        [expr {$i % 2 ? "MX" : "R0"}] HORIZONTAL $n_sites [elr::blk::dbu $site_w]
}
$block setCoreArea [odb::new_Rect [elr::blk::dbu $core_x] [elr::blk::dbu $core_y] \
    [elr::blk::dbu [expr {$core_x + $n_sites * $site_w}]] [elr::blk::dbu [expr {$core_y + $n_rows * $h}]]]
dict for {layer t} [elr::block_value routing_tracks] {
    lassign $t xo xp yo yp
    make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}

tapcell -distance [elr::block_value tapcell_distance] -tapcell_master $elr::blk::tap_master

# Supply pins on VPWR and VGND
elr::blk::special_net VPWR POWER
elr::blk::special_net VGND GROUND
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
global_connect

elr::blk::draw_rails
elr::blk::draw_supply_straps
elr::blk::draw_phase_buses
# The phases are special nets, drawn here: no resizer or clock-tree step may touch them.
foreach phase $elr::blk::phases { set_dont_touch [get_nets $phase] }

# Signal pins on met2 at the top and bottom edges; the left edge holds the phase stripes.
place_pins -hor_layers met3 -ver_layers met2 -exclude left:* -exclude right:*

write_db $elr::blk::dir/2_floorplan.odb
