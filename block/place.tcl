# Block stage 2: placement, fills and the PHI bars' vias
source block/block_lib.tcl

read_db $elr::blk::dir/2_floorplan.odb
global_placement -density [elr::block_value placement_density]
detailed_placement

# Fills in every gap: a gap of 1 to 3 sites would leave two n-well bands closer than the
# 1.27 um well spacing.
filler_placement $elr::blk::fill_masters

# The check's count goes to report.txt and does not stop the build, because signoff judges
# the layout.
set violations [elr::blk::placement_violations]
elr::blk::record_count placement_violations $violations
puts "block: check_placement found $violations violations"

puts "block: [elr::blk::strap_phi_bars] PHI bars strapped to their phase buses"
write_db $elr::blk::dir/3_place.odb
