# PFAL gate from its F and F-bar trees

namespace eval elr {
    # Latch pfets of the gate being drawn, standard or lvt
    variable latch standard
}

# Magic type and gate length of the latch pfets
# pfet_01v8_lvt has no bin at the standard length, so an LVT gate is longer. The poly over
# the pfet widens away from the drain, which stays on the output's spine, and the PHI contact
# moves out by as much.
proc elr::latch_pfet {} {
    variable latch
    switch -- $latch {
        standard { return [list scpfet [tech gate_length]] }
        lvt { return [list pfetlvt [tech lvt_latch_length]] }
        default { error "elramp layout: a latch is standard or lvt, not '$latch'" }
    }
}

# x of contact column k and gate k of a half with n nodes
proc elr::column_x {n k} {
    variable cell_w
    set p [tech contacted_pitch]
    return [expr {($cell_w - ($n - 1) * $p) / 2.0 + $k * $p}]
}
proc elr::gate_x {n k} {
    return [expr {[column_x $n $k] + [tech contacted_pitch] / 2.0}]
}
proc elr::grid_x {kx} { return [expr {[tech pin_grid_x0] + $kx * [tech pin_grid_dx]}] }
proc elr::grid_y {ky} { return [expr {[tech pin_grid_y0] + $ky * [tech pin_grid_dy]}] }

# One half of a gate
# The lower half (OUT side) holds N1 and the F tree on one nfet strip by the VGND rail, and P1
# in the n-well band below the VPWR rail. The upper half (OUT_N side) is the same code turned
# 180 degrees about the cell centre. Each latch gate runs from its nfet through its pfet into
# the other half, where a poly contact meets the other output. The two latch gates never
# cross, so the latch needs no metal. A half is described by:
#   nodes   diffusion nodes of the nfet strip, left to right: VGND, the half's output, then
#           the tree, "-" for an uncontacted node between series devices
#   gates   the gate between each pair of nodes, the latch gate (other output) first
#   self    the half's output net (OUT or OUT_N)
#   inputs  {name side dx pin_kx} per tree input: a poly contact dx um from its gate (0, or
#           a step toward the pin that clears a neighbouring contact) on the contact row
#           below or above the strip, li1 along the row to the pin on grid column pin_kx, in
#           the half's own frame; or {name through}, the gate only, carried on by the cell
#   out_pin {pin_kx pin_ky ?stub?}, the output's label on its li1 spine, or with "stub" on
#           a grid point beside the spine, joined to it by li1 along row pin_ky
#   strip_width (optional) the template entry of the nfet strip's W where a cell widens it
#           (docs/sizing.md)
#   pfet_strap_y (optional) the template entry of the y at which P1's PHI strap runs, when
#           it must leave the pfet's contact row clear for an output pin
# phi_bar_x is the x of the met2 PHI bar in the lower half's frame, on a met2 track.
proc elr::draw_half {frame_name half phi_bar_x} {
    variable cell_w
    variable frame $frame_name
    variable cut
    variable poly_endcap
    set h [tech cell_height]
    set nodes [dict get $half nodes]
    set gates [dict get $half gates]
    set self [dict get $half self]
    set n [llength $nodes]
    if {[llength $gates] != $n - 1} { error "elramp layout: $n nodes need [expr {$n - 1}] gates, got [llength $gates]" }
    if {[lindex $nodes 0] ne "VGND" || [lindex $nodes 1] ne $self} {
        error "elramp layout: a half's strip starts with VGND and its output $self: $nodes"
    }
    set bar_x [expr {$frame eq "upper" ? $cell_w - $phi_bar_x : $phi_bar_x}]
    set enc_diff 0.125 ;# half cut plus 0.04 um diffusion enclosure
    set ny2 [expr {[tech nfet_y_bottom] + [tech nfet_width]}]
    set strip_w [tech [expr {[dict exists $half strip_width] ? [dict get $half strip_width] : "nfet_width"}]]
    if {$strip_w < [tech nfet_width]} {
        error "elramp layout: a strip W of $strip_w um is below the template's [tech nfet_width]"
    }
    # Strip bottom, lower for a widened strip
    # A widened strip grows downward, its top staying at the n-well spacing (diff/tap.9), and
    # the contacts of the row below drop as far, keeping their spacing to the strip (licon.14).
    # Their pins stay on the grid row, joined by li1. N1 widens too, because a step in the
    # strip's edge between N1 and the tree could not keep both the tree gate's diffusion
    # overhang (poly.7) and N1's poly spacing to diffusion (poly.4).
    set ny1 [expr {$ny2 - $strip_w}]
    set drop [expr {[tech nfet_y_bottom] - $ny1}]
    # Contacts stay on the template strip's centre line, where the straps and spines meet them.
    set nyc [expr {[tech nfet_y_bottom] + [tech nfet_width] / 2.0}]
    set py1 [tech pfet_y_bottom]
    set py2 [expr {$py1 + [tech pfet_width]}]
    set pyc [expr {($py1 + $py2) / 2.0}]
    set hl [expr {[tech gate_length] / 2.0}]
    set x_lo [tech cross_contact_y]
    set x_hi [expr {$h - $x_lo}]
    set c0 [column_x $n 0]
    set c1 [column_x $n 1]

    # nfet strip, N1 then the tree
    diff_strip n [expr {$c0 - $enc_diff}] $ny1 [expr {[column_x $n [expr {$n - 1}]] + $enc_diff}] $ny2
    set phi_taps {}
    for {set k 0} {$k < $n} {incr k} {
        set net [lindex $nodes $k]
        if {$net eq "-"} continue
        set x [column_x $n $k]
        diff_contact n $x $nyc
        if {$net eq "VGND"} {
            rect locali [expr {$x - $cut/2}] 0 [expr {$x + $cut/2}] $nyc
        } elseif {$net eq "PHI"} {
            lappend phi_taps [list $x $nyc]
        } elseif {$net eq $self} {
            if {$k != 1} {
                # A second output contact joins the spine on the output track at P1's height.
                rect locali [expr {$x - $cut/2}] $nyc [expr {$x + $cut/2}] [expr {$pyc + $cut/2}]
                rect locali $c1 [expr {$pyc - $cut/2}] $x [expr {$pyc + $cut/2}]
            }
        } else {
            error "elramp layout: node '$net' is not VGND, PHI, $self or -"
        }
    }

    # Latch pfet P1 by the VPWR rail (S = PHI, G = other output, D = own output)
    lassign [latch_pfet] pfet_type pfet_length
    set longer [expr {$pfet_length - [tech gate_length]}]
    set p_source [expr {$c0 - $longer}]
    diff_strip p [expr {$p_source - $enc_diff}] $py1 [expr {$c1 + $enc_diff}] $py2
    diff_contact p $p_source $pyc
    diff_contact p $c1 $pyc
    if {[dict exists $half pfet_strap_y]} {
        # The strap moves off the contact row, joined to the source contact by li1.
        set strap_y [tech [dict get $half pfet_strap_y]]
        rect locali [expr {$p_source - $cut/2}] [expr {min($pyc, $strap_y) - $cut/2}] \
            [expr {$p_source + $cut/2}] [expr {max($pyc, $strap_y) + $cut/2}]
        lappend phi_taps [list $p_source $strap_y]
    } else {
        lappend phi_taps [list $p_source $pyc]
    }

    # Latch gate over N1 and P1, on to its poly contact in the other half
    set g0 [gate_x $n 0]
    gate n $g0 $ny1 $ny2 [expr {$ny1 - $poly_endcap}] $x_hi
    if {$longer > 0} {
        poly_line [expr {$g0 - $hl - $longer}] [expr {$py1 - $poly_endcap}] [expr {$g0 + $hl}] [expr {$py2 + $poly_endcap}]
    }
    rect $pfet_type [expr {$g0 - $hl - $longer}] $py1 [expr {$g0 + $hl}] $py2
    poly_contact $g0 $x_hi

    # Output spine in li1, nfet drain to the other latch gate
    rect locali [expr {$c1 - $cut/2}] $nyc [expr {$c1 + $cut/2}] [expr {$x_lo + $cut/2}]
    rect locali [expr {$c1 - $cut/2}] [expr {$x_lo - $cut/2}] [expr {$cell_w - $g0 + $cut/2}] [expr {$x_lo + $cut/2}]

    # Tree inputs
    # A "through" input has only its gate here. The cell draws the poly that carries it on to
    # the same input's gate in the other half.
    set drawn_gates {0}
    set pins {}
    foreach in [dict get $half inputs] {
        lassign $in name side dx kx
        set gi [lsearch -exact $gates $name]
        if {$gi < 1} { error "elramp layout: input $name has no gate in $gates" }
        lappend drawn_gates $gi
        set gx [gate_x $n $gi]
        if {$side eq "through"} {
            gate n $gx $ny1 $ny2 [expr {$ny1 - $poly_endcap}] [expr {$ny2 + $poly_endcap}]
            continue
        }
        set cx [expr {$gx + $dx}]
        set pin_y [tech input_row_$side]
        set cy [expr {$side eq "below" ? $pin_y - $drop : $pin_y}]
        if {$side eq "below"} {
            gate n $gx $ny1 $ny2 [expr {$cy - $hl}] [expr {$ny2 + $poly_endcap}]
        } else {
            gate n $gx $ny1 $ny2 [expr {$ny1 - $poly_endcap}] [expr {$cy + $hl}]
        }
        # The jog is as tall as the contact's poly pad, leaving no notch beside it.
        poly_line [expr {min($gx, $cx) - $hl}] [expr {$cy - $cut/2 - 0.08}] [expr {max($gx, $cx) + $hl}] [expr {$cy + $cut/2 + 0.08}]
        poly_contact $cx $cy
        set px [grid_x $kx]
        rect locali [expr {min($cx - $cut/2 - 0.08, $px - $cut/2)}] [expr {min($cy, $pin_y) - $cut/2}] \
            [expr {max($cx + $cut/2 + 0.08, $px + $cut/2)}] [expr {max($cy, $pin_y) + $cut/2}]
        if {![on_pin_grid $px $pin_y]} { error "elramp layout: pin $name at ($px, $pin_y) is off the routing grid" }
        lappend pins [list $name $px $pin_y]
    }
    # Every gate drawn, series devices sharing a gate line per input
    for {set gi 0} {$gi < $n - 1} {incr gi} {
        if {$gi ni $drawn_gates} { error "elramp layout: gate $gi ([lindex $gates $gi]) has no input entry" }
    }

    # PHI taps, each stacked under the bar or strapped to it in metal1
    if {[llength $phi_taps] < 2} { error "elramp layout: the tree never reaches PHI: $nodes" }
    set strap_h 0.28
    foreach tap $phi_taps {
        lassign $tap x y
        mcon $x $y
        # 0.06 um of metal1 past the mcon, 0.085 um past the via1 cut along the strap
        rect metal1 [expr {min($x - 0.145, $bar_x - 0.16)}] [expr {$y - $strap_h/2}] \
            [expr {max($x + 0.145, $bar_x + 0.16)}] [expr {$y + $strap_h/2}]
        via1 $bar_x $y
    }

    lassign [dict get $half out_pin] kx ky stub
    set ox [grid_x $kx]
    set oy [grid_y $ky]
    if {$stub eq "stub"} {
        # The stub leaves the spine's upright part, between the nfet drain and the cross row.
        if {$oy < $nyc - 1e-6 || $oy > $x_lo + 1e-6} {
            error "elramp layout: the output stub on row y [format %.3f $oy] misses the spine, which runs from y [format %.3f $nyc] to [format %.3f $x_lo]"
        }
        rect locali [expr {min($ox, $c1) - $cut/2}] [expr {$oy - $cut/2}] [expr {max($ox, $c1) + $cut/2}] [expr {$oy + $cut/2}]
    } elseif {$stub ne ""} {
        error "elramp layout: an output pin is {kx ky} or {kx ky stub}, not [list $kx $ky $stub]"
    } elseif {abs($ox - $c1) > [tech out_pin_offset_max] + 1e-6} {
        error "elramp layout: the output pin at x $ox is [format %.3f [expr {abs($ox - $c1)}]] um off its spine at x $c1 (at most [tech out_pin_offset_max])"
    }
    return [list $pins [list $self $ox $oy]]
}

# Whole gate
# extra is a cell's own drawing (carried poly or a jumper), run in the lower frame after
# both halves.
proc elr::pfal_gate {name sites lower upper phi_bar_x builddir {extra ""}} {
    variable frame
    variable cell_w
    begin_cell $name $sites
    draw_nwell
    draw_rails
    gate_implants
    lassign [draw_half lower $lower $phi_bar_x] lower_pins lower_out
    lassign [draw_half upper $upper $phi_bar_x] upper_pins upper_out
    set frame lower

    set h [tech cell_height]
    if {$extra ne ""} { namespace eval ::elr $extra }
    set bw [tech phi_bar_width]
    set by [tech phi_bar_y_bottom]
    # The bar must enclose a via2 on every phase-bus track (architecture section 3).
    set missed [phi_bar_misses $by [expr {$h - $by}]]
    if {[llength $missed]} {
        error "elramp layout: PHI bar $by..[expr {$h - $by}] um misses the via2 of bus track(s) $missed um"
    }
    rect metal2 [expr {$phi_bar_x - $bw/2}] $by [expr {$phi_bar_x + $bw/2}] [expr {$h - $by}]

    # Ports: inputs in pairs, each complement after its input, then PHI, OUT, OUT_N, VPWR,
    # VGND (architecture section 2)
    set index 1
    set input_pins {}
    foreach fr {lower upper} pins [list $lower_pins $upper_pins] {
        foreach p $pins {
            lassign $p pname px py
            # An input with a contact in both halves is joined inside the cell, so its
            # port label goes on the lower one.
            if {![dict exists $input_pins $pname]} { dict set input_pins $pname [list $fr $px $py] }
        }
    }
    foreach pname [lsort [dict keys $input_pins]] {
        lassign [dict get $input_pins $pname] fr px py
        set frame $fr
        pin $pname locali $px $py 0.17 0.17 signal input $index
        incr index
    }
    set frame lower
    phi_pin $phi_bar_x [expr {$h / 2.0}] $bw 0.28 $index
    incr index
    foreach out [list $lower_out $upper_out] fr {lower upper} {
        lassign $out oname ox oy
        set frame $fr
        pin $oname locali $ox $oy 0.17 0.17 signal output $index
        incr index
    }
    set frame lower
    supply_pins $index [expr {$index + 1}]
    finish_cell $name $builddir
}

# Implants: nsdm over the nfet strips and contact rows, psdm over the n-well band
proc elr::gate_implants {} {
    set h [tech cell_height]
    set n1 [expr {[tech nfet_y_bottom] - 0.19}]
    set n2 [expr {[tech nfet_y_bottom] + [tech nfet_width] + 0.19}]
    set p1 [tech nwell_y_bottom]
    implant_bands [list $n1 $n2 [expr {$h - $n2}] [expr {$h - $n1}]] [list $p1 [expr {$h - $p1}]]
}

# Poly carrying a through input from y_from to y_to
# It steps dx aside between rows y1 and y2 (their outer edges, each row one gate length
# high) to pass a latch pfet.
proc elr::carry_poly {x y_from y_to dx y1 y2} {
    set gl [tech gate_length]
    set hl [expr {$gl / 2.0}]
    set xs [expr {$x + $dx}]
    set left [expr {min($x, $xs) - $hl}]
    set right [expr {max($x, $xs) + $hl}]
    poly_line [expr {$x - $hl}] $y_from [expr {$x + $hl}] [expr {$y1 + $gl}]
    poly_line $left $y1 $right [expr {$y1 + $gl}]
    poly_line [expr {$xs - $hl}] $y1 [expr {$xs + $hl}] $y2
    poly_line $left [expr {$y2 - $gl}] $right $y2
    poly_line [expr {$x - $hl}] [expr {$y2 - $gl}] [expr {$x + $hl}] $y_to
}
