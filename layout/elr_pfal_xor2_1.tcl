# elr_pfal_xor2_1: OUT = A ^ B; F = B_N.A || B.A_N, F-bar = A.B || A_N.B_N.
# 12 transistors, 6 sites. Series orders are chosen so that A, B and B_N sit at the same x
# in both halves: one poly line each carries them across the middle, jogging round the
# latch pfets. A_N cannot line up (its upper gate is under the lower latch gate's column),
# so a met2 jumper joins its two contacts below the PHI bar's ends.
elr::pfal_gate elr_pfal_xor2_1 6 {
    nodes   {VGND OUT - PHI - OUT}
    gates   {OUT_N B_N A B A_N}
    self    OUT
    inputs  {{B_N below 0.95 2} {A through} {B below 1.81 3} {A_N below 2.35 5}}
    out_pin {1 3}
} {
    nodes   {VGND OUT_N - PHI - OUT_N}
    gates   {OUT B A B_N A_N}
    self    OUT_N
    inputs  {{B through} {A below 1.38 2} {B_N through} {A_N below 2.35 5}}
    out_pin {1 3}
} 1.15 $elr::builddir {
    set h [tech cell_height]
    set y_lo [expr {[tech nfet_y_bottom] + [tech nfet_width] + 0.13}]
    set y_hi [expr {$h - $y_lo}]
    # A: straight up the column at x 1.38.
    rect poly 1.305 $y_lo 1.455 $y_hi
    # B_N: x 0.95 in both strips, 0.07 um to the right past P1.
    rect poly 0.875 $y_lo 1.025 1.475
    rect poly 0.875 1.325 1.095 1.475
    rect poly 0.945 1.325 1.095 4.115
    rect poly 0.875 3.965 1.095 4.115
    rect poly 0.875 3.965 1.025 $y_hi
    # B: x 1.81 in both strips, 0.07 um to the left past P2.
    rect poly 1.735 $y_lo 1.885 3.075
    rect poly 1.665 2.925 1.885 3.075
    rect poly 1.665 2.925 1.815 4.115
    rect poly 1.665 3.965 1.885 4.115
    rect poly 1.735 3.965 1.885 $y_hi
    # A_N: via stacks on both pins, met2 along the bottom (under the PHI bar's end) and up
    # the left edge column.
    set yl [tech input_row_below]
    set xl [grid_x 5]
    set xu [expr {$cell_w - $xl}]
    set yu [expr {$h - $yl}]
    foreach {x y} [list $xl $yl $xu $yu] {
        mcon $x $y
        rect_c metal1 $x $y 0.32 0.26
        rect_c metal2 $x $y 0.32 0.26
        via1 $x $y
    }
    rect metal2 [expr {$xu - 0.13}] [expr {$yl - 0.13}] [expr {$xl + 0.13}] [expr {$yl + 0.13}]
    rect metal2 [expr {$xu - 0.07}] $yl [expr {$xu + 0.07}] $yu
}
