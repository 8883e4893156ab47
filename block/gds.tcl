# Block stage 4: the block's GDS (architecture section 8). Magic reads the cells' own GDS
# as they are (readonly, so that what signoff judged in each cell is what the block holds),
# the kit's technology LEF for its vias, and the routed DEF; then writes the whole block.
# Run from the project's root: magic -dnull -noconsole -rcfile <sky130A.magicrc> block/gds.tcl
# Any error ends Magic with a non-zero status.
if {[catch {
    set tlef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    gds readonly true
    gds rescale false
    foreach gds [lsort [glob build/gds/elr_*.gds]] { gds read $gds }
    lef read $tlef
    def read build/block/6_final.def
    load mul2x2
    select top cell
    gds write build/block/6_final.gds
} err]} {
    puts stderr "block/gds.tcl: $err"
    exit 1
}
exit 0
