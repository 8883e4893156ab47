# What the block stages share, run from the project's root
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

# Kit technology LEF, site and cell LEF
proc elr::blk::read_views {} {
    read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    read_lef tech/elr_site.lef
    foreach lef [lsort [glob lef/*.lef]] { read_lef $lef }
}

# um and database units of the current block
proc elr::blk::dbu {um} {
    return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc elr::blk::um {dbu} {
    return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

# Technology layer or via by name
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

# Reach (um) of a via's shape left of its centre
proc elr::blk::via_reach {via_name layer_name} {
    foreach box [[tech_via $via_name] getBoxes] {
        if {[[$box getTechLayer] getName] eq $layer_name} { return [um [expr {-[$box xMin]}]] }
    }
    error "block: via $via_name has no $layer_name shape"
}

# Special net with one routed swire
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

# Rectangle (um) in a special wire
proc elr::blk::wire_rect {swire layer_name x1 y1 x2 y2 shape} {
    odb::dbSBox_create $swire [layer $layer_name] [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2] $shape
}

# Technology via centred on (x, y) um in a special wire
proc elr::blk::wire_via {swire via_name x y} {
    odb::dbSBox_create $swire [tech_via $via_name] [dbu $x] [dbu $y] NONE
}

# Block port with a fixed pin rectangle (um)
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

# Counts a stage leaves for report.tcl, as integer properties of the block
proc elr::blk::record_count {name count} {
    if {![string is entier -strict $count] || $count < 0} { error "block: $name count '$count' is not a count" }
    set block [ord::get_db_block]
    set property [odb::dbIntProperty_find $block $name]
    if {$property eq "NULL" || $property eq ""} {
        odb::dbIntProperty_create $block $name $count
    } else {
        $property setValue $count
    }
}

proc elr::blk::recorded_count {name} {
    set property [odb::dbIntProperty_find [ord::get_db_block] $name]
    if {$property eq "NULL" || $property eq ""} { error "block: the database holds no $name count" }
    return [$property getValue]
}

# check_placement raises DPL-0033 on any failure and leaves one marker per failure.
proc elr::blk::placement_violations {} {
    if {![catch {check_placement -verbose} message options]} { return 0 }
    if {$message ne "DPL-0033"} { return -options $options $message }
    set category [[ord::get_db_block] findMarkerCategory DPL]
    if {$category eq "NULL" || $category eq "" || [$category getMarkerCount] == 0} {
        error "block: check_placement failed and left no DPL markers to count"
    }
    return [$category getMarkerCount]
}

source block/rails.tcl
source block/phase_buses.tcl
