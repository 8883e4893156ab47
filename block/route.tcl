# Block stage 3: global and detailed routing of the signal nets (architecture section 8).
# The phases and supplies are special nets, already drawn, which the routers leave alone.
# Reads 3_place.odb; writes 6_final.odb and its DEF (which Magic reads for the GDS); the
# router's own count of violations must be none.
source block/block_lib.tcl

read_db $elr::blk::dir/3_place.odb
set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -output_drc $elr::blk::dir/5_route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} { error "block: the detailed router left $violations violations ($elr::blk::dir/5_route_drc.rpt)" }
write_db $elr::blk::dir/6_final.odb
write_def $elr::blk::dir/6_final.def
