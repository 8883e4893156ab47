# A linked, unplaced database of a netlist, for the phase check of a slice
# Run from the project's root: ELR_VERILOG=V ELR_TOP=MODULE ELR_ODB=OUT openroad -no_init -exit block/netlist_odb.tcl
source block/block_lib.tcl

foreach name {ELR_VERILOG ELR_TOP ELR_ODB} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "block/netlist_odb.tcl: $name is not set" }
}
elr::blk::read_views
read_verilog $::env(ELR_VERILOG)
link_design $::env(ELR_TOP)
write_db $::env(ELR_ODB)
