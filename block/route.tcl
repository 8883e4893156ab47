# Block stage 3: global and detailed routing of the signal nets
source block/block_lib.tcl

read_db $elr::blk::dir/3_place.odb
set_routing_layers -signal met1-met5
global_route -verbose
detailed_route -droute_end_iter [elr::block_value droute_end_iter] -output_drc $elr::blk::dir/5_route_drc.rpt -verbose 1

# The router's count goes to report.txt and does not stop the build, because signoff's
# routed check judges the GDS.
set violations [detailed_route_num_drvs]
elr::blk::record_count router_violations $violations
puts "block: the detailed router left $violations violations ($elr::blk::dir/5_route_drc.rpt)"

write_db $elr::blk::dir/6_final.odb
write_def $elr::blk::dir/6_final.def
