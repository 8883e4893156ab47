# Template and kit figures that the route planner reads, one "key value ..." a line
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source $root/tech/elramp.tcl
source $root/layout/slices/array.tcl

# A layer's least spacing: the first width's entry of its SPACINGTABLE
proc least_spacing {tlef layer} {
    set inside 0
    foreach line [elr::kit_lines $tlef] {
        set line [string trim [lindex [split $line #] 0]]
        if {[regexp "^LAYER\\s+$layer\$" $line]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp "^END\\s+$layer\$" $line]} break
        if {[regexp {^WIDTH\s+0\s+([0-9.]+)} $line - spacing]} { return $spacing }
    }
    error "route values: [file tail $tlef] gives no SPACINGTABLE for $layer"
}

if {[catch {
    set tlef [elr::kit_path techlef]
    foreach key {site_width cell_height pin_grid_x0 pin_grid_dx pin_grid_y0 pin_grid_dy phase_bus_tracks} {
        puts "$key [elr::tech $key]"
    }
    puts "bus_width [elr::block_value bus_width]"
    puts "met3_tracks [lrange [elr::array::tracks met3] 2 3]"
    foreach key {m1 m2 m3 via1_m1_pad via1_m2_pad via2_m2_pad via2_m3_pad} {
        puts "$key [elr::array::size $key]"
    }
    foreach layer {met1 met2 met3} {
        puts "${layer}_spacing [least_spacing $tlef $layer]"
    }
} err]} {
    puts stderr "layout/slices/plan/values.tcl: $err"
    exit 1
}
