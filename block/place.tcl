# Block stage 2: placement (architecture section 8). Global and detailed placement of the
# gates between the tap columns, fillers in every gap (an n-well band closer than 1.27 um
# to the next one breaks the well spacing), then a via2 from each PHI bar to its phase's
# bus. Reads 2_floorplan.odb, writes 3_place.odb.
source block/block_lib.tcl

read_db $elr::blk::dir/2_floorplan.odb
global_placement -density [elr::block_value placement_density]
detailed_placement
filler_placement $elr::blk::fill_masters
check_placement -verbose
puts "block: [elr::blk::strap_phi_bars] PHI bars strapped to their phase buses"
write_db $elr::blk::dir/3_place.odb
