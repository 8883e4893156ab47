# Crossings of the XOR2 trees

# Drawn in the lower frame after both halves, from the lower half's description
# The series orders put A, B and B_N at the same x in both halves, so one poly line each
# carries them across the middle, jogging round the latch pfets.
proc elr::xor2_crossings {lower} {
    variable cell_w
    variable poly_endcap
    variable poly_space
    variable via1_area
    variable via1_end
    set h [tech cell_height]
    # Gate columns, the same for B, A and B_N in both halves
    set lower_gates [dict get $lower gates]
    set n [llength [dict get $lower nodes]]
    foreach input {B_N A B} { set x_$input [gate_x $n [lsearch -exact $lower_gates $input]] }
    # Carried lines run between the strips' poly ends
    set y_lo [expr {[tech nfet_y_bottom] + [tech nfet_width] + $poly_endcap}]
    set y_hi [expr {$h - $y_lo}]
    # A straight up its column
    set hl [expr {[tech gate_length] / 2.0}]
    poly_line [expr {$x_A - $hl}] $y_lo [expr {$x_A + $hl}] $y_hi
    # B_N steps right past P1, B left past P2, each as far as poly.2 from A's column allows.
    # The rows where they step are this cell's choice, clear of the strips and pfets (poly.4).
    set step [expr {[tech contacted_pitch] - [tech gate_length] - $poly_space}]
    set step_row_low 1.325
    set step_row_mid 2.925
    carry_poly $x_B_N $y_lo $y_hi $step $step_row_low [expr {$h - $step_row_low}]
    carry_poly $x_B $y_lo $y_hi [expr {-$step}] $step_row_mid [expr {$h - $step_row_low}]
    # A_N jumper
    # A_N cannot line up, since its upper gate is under the lower latch gate's column, and no
    # li1 or met1 join fits (docs/datasheet.md, Pins). Via stacks on both pins are joined by
    # met2 along the bottom, under the PHI bar's end, and up the upper pin's column.
    set a_n [lsearch -exact -index 0 -inline [dict get $lower inputs] A_N]
    set yl [tech input_row_[lindex $a_n 1]]
    set xl [grid_x [lindex $a_n 3]]
    set xu [expr {$cell_w - $xl}]
    set yu [expr {$h - $yl}]
    set pad_w [expr {$via1_area + 2 * $via1_end}]
    foreach {x y} [list $xl $yl $xu $yu] {
        mcon $x $y
        rect_c metal1 $x $y $pad_w $via1_area
        rect_c metal2 $x $y $pad_w $via1_area
        via1 $x $y
    }
    set half_via [expr {$via1_area / 2.0}]
    rect metal2 [expr {$xu - $half_via}] [expr {$yl - $half_via}] [expr {$xl + $half_via}] [expr {$yl + $half_via}]
    set met2_width 0.14 ;# met2.1
    rect metal2 [expr {$xu - $met2_width/2}] $yl [expr {$xu + $met2_width/2}] $yu
}
