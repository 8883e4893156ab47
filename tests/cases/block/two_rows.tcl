# Block procedures on a two-row design, for tests/test_block.tcl
# Run from the project's root: openroad -no_init -exit tests/cases/block/two_rows.tcl
source block/block_lib.tcl

# One line per case: case NAME STATUS RESULT
proc case {name script} {
    set status [catch {uplevel 1 $script} result]
    puts [list case $name $status $result]
}

elr::blk::read_views
read_verilog tests/cases/phase_check/chain_1_2.v
link_design chain_1_2
set block [ord::get_db_block]

# Counts kept in the database
case count-missing { elr::blk::recorded_count router_violations }
case count-recorded {
    elr::blk::record_count router_violations 3
    set first [elr::blk::recorded_count router_violations]
    elr::blk::record_count router_violations 0
    list $first [elr::blk::recorded_count router_violations]
}

case placement-no-rows { elr::blk::placement_violations }

# Two rows of 24 sites at the block's core origin, the second flipped
$block setDieArea [odb::new_Rect 0 0 16560 13600]
foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite elr_site]
    if {$found ne "NULL"} { set site $found }
}
odb::dbRow_create $block ROW_0 $site 4600 1360 R0 HORIZONTAL 24 460
odb::dbRow_create $block ROW_1 $site 4600 6800 MX HORIZONTAL 24 460
$block setCoreArea [odb::new_Rect 4600 1360 15640 12240]

# One tap column in both rows, the two buffers side by side in row 0
set tap [$block findInst tap]
$tap setLocation 9200 1360
$tap setPlacementStatus FIRM
set upper [odb::dbInst_create $block [$tap getMaster] tap_row_1]
$upper setOrient MX
$upper setLocation 9200 6800
$upper setPlacementStatus FIRM
foreach name {first second} x {4600 6440} {
    set inst [$block findInst $name]
    $inst setLocation $x 1360
    $inst setPlacementStatus PLACED
}

case placement-clean { elr::blk::placement_violations }

# Supply via1 of each net, {x y} in database units
proc via1_points {net} {
    set points {}
    foreach box [[lindex [[[ord::get_db_block] findNet $net] getSWires] 0] getWires] {
        if {[$box isVia] && [[$box getTechVia] getName] eq "M1M2_PR"} { lappend points [$box getViaXY] }
    }
    return [lsort -integer -index 1 $points]
}
case supply-stacks {
    elr::blk::draw_rails
    elr::blk::draw_supply_straps
    list [via1_points VGND] [via1_points VPWR]
}

case placement-overlap {
    [$block findInst second] setLocation 4600 1360
    elr::blk::placement_violations
}
