# Shared by the block stages (block/*.tcl, run by `make block` from the project's root in
# OpenROAD): the template and block numbers, the views every stage reads, and um-to-dbu.
source tech/elramp.tcl

namespace eval elr::blk {
    variable dir build/block
    variable design mul2x2
    variable netlist block/mul2x2.v
    # Phase nets, in phase order: the bus tracks of tech/elramp.tcl follow this order.
    variable phases {PHI1 PHI2 PHI3 PHI4}
    variable tap_master elr_tap_2
    variable fill_masters {elr_fill_2 elr_fill_1}
}

# The kit's technology LEF, the Elramp site and the committed cell LEF (architecture 8).
proc elr::blk::read_views {} {
    read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    read_lef tech/elr_site.lef
    foreach lef [lsort [glob lef/*.lef]] { read_lef $lef }
}

# um to database units of the current block.
proc elr::blk::dbu {um} {
    return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc elr::blk::um {dbu} {
    return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

# A technology layer or via by name; a missing one stops the stage.
proc elr::blk::layer {name} {
    set layer [[[ord::get_db] getTech] findLayer $name]
    if {$layer eq "NULL" || $layer eq ""} { error "block: no layer $name in the technology LEF" }
    return $layer
}

proc elr::blk::tech_via {name} {
    set via [[[ord::get_db] getTech] findVia $name]
    if {$via eq "NULL" || $via eq ""} { error "block: no via $name in the technology LEF" }
    return $via
}

# How far (um) a technology LEF via's shape on a layer reaches left of the via's centre.
proc elr::blk::via_reach {via_name layer_name} {
    foreach box [[tech_via $via_name] getBoxes] {
        if {[[$box getTechLayer] getName] eq $layer_name} { return [um [expr {-[$box xMin]}]] }
    }
    error "block: via $via_name has no $layer_name shape"
}

# A special net of the block (found, or made with its signal type), with one routed swire.
proc elr::blk::special_net {name sig_type} {
    set block [ord::get_db_block]
    set net [$block findNet $name]
    if {$net eq "NULL" || $net eq ""} { set net [odb::dbNet_create $block $name] }
    $net setSpecial
    $net setSigType $sig_type
    set swires [$net getSWires]
    if {[llength $swires] == 0} { return [odb::dbSWire_create $net ROUTED] }
    return [lindex $swires 0]
}

# A rectangle (um) on a layer, in a special wire.
proc elr::blk::wire_rect {swire layer_name x1 y1 x2 y2 shape} {
    odb::dbSBox_create $swire [layer $layer_name] [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2] $shape
}

# A via of the technology LEF centred on (x, y) um, in a special wire.
proc elr::blk::wire_via {swire via_name x y} {
    odb::dbSBox_create $swire [tech_via $via_name] [dbu $x] [dbu $y] NONE
}

# A block port on a net, its pin a rectangle (um) on a layer, placed and fixed.
proc elr::blk::port_pin {net_name io_type layer_name x1 y1 x2 y2} {
    set block [ord::get_db_block]
    set net [$block findNet $net_name]
    set bterm [$block findBTerm $net_name]
    if {$bterm eq "NULL" || $bterm eq ""} {
        set bterm [odb::dbBTerm_create $net $net_name]
        $bterm setIoType $io_type
        $bterm setSigType [$net getSigType]
    }
    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin [layer $layer_name] [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2]
    $bpin setPlacementStatus FIRM
}

source block/rails.tcl
source block/phase_buses.tcl
