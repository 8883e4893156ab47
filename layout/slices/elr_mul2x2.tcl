# elr_mul2x2: the 2x2 multiplier of block/mul2x2.v as one array of abutted row cells

set slice elr_mul2x2

# Rows from the bottom, cells left to right: {instance cell orientation ?phase?}.
# Row 0 holds the PHI1 partial products, row 1 the PHI2 product bits, flipped. Every gate
# has LVT latch pfets, without which the slice computes wrongly at ss (docs/slices.md).
set rows {
    {
        {row0_tap    elr_tap_2            N}
        {row0_fill1  elr_fill_1           N}
        {pp00_and    elr_pfal_lvt_and2_1  N  PHI1}
        {pp01_and    elr_pfal_lvt_and2_1  FN PHI1}
        {row0_fill2  elr_fill_2           N}
        {pp11_and    elr_pfal_lvt_and2_1  N  PHI1}
        {pp10_and    elr_pfal_lvt_and2_1  FN PHI1}
    }
    {
        {row1_tap    elr_tap_2            FS}
        {m0_buf      elr_pfal_lvt_buf_1   FS PHI2}
        {row1_fill1  elr_fill_1           FS}
        {m3_and      elr_pfal_lvt_and2_1  FS PHI2}
        {row1_fill2  elr_fill_1           FS}
        {m2_and      elr_pfal_lvt_and2_1  FS PHI2}
        {m1_xor      elr_pfal_lvt_xor2_1  FS PHI2}
    }
}

elr::array::read_cells $elr::builddir [elr::array::row_cells $rows]
elr::array::begin $slice
elr::array::place_rows $rows
elr::array::phase_buses

# Supplies, strapped in the tap column
elr::array::supply_strap VGND 0
elr::array::supply_strap VPWR 1
elr::array::supply_labels

# Routes, written by `python3 layout/slices/plan/plan_routes.py elr_mul2x2 --seed 9` (make slice-routes).
# Each rail is kept off the tracks beside its complement, the rails of the stage before
# and its own phase's bars and buses where the grid leaves room; signoff judges the result.

# Inputs, from the bottom edge
elr::array::route a0 {
    {pp01_and A} m1 {8 4}
    {8 4 m1} m1 {6 4} {pp00_and A}
    {8 4 m1} m2 {8 0} bottom
}
elr::array::route a0_n {
    {pp01_and A_N} m1 {5 14 -} {pp00_and A_N}
    {5 14 m1 -} m2 {4 14} m2 {4 14.5} m3 {2 14.5} m2 {2 6} m2 {1 6} m2 {1 0} bottom
}
elr::array::route a1 {
    {pp10_and A} m1 {18 4} {pp11_and A}
    {18 4 m1} m2 {18 0} bottom
}
elr::array::route a1_n {
    {pp10_and A_N} m1 {21 14}
    {21 14 m1} m1 {21 12 |} m2 {21 0} bottom
    {21 14 m1} m1 {17 14} {pp11_and A_N}
}
elr::array::route b0 {
    {pp00_and B} m1 {9 1} m2 {9 0.5} m3 {19 0.5} m2 {19 1} m1 {22 1} {pp10_and B}
    {5 1 m1} m1 {4 1} m2 {4 0} bottom
}
elr::array::route b0_n {
    {pp00_and B_N} m1 {3 14 -}
    {3 14 m1 -} m1 {2 14} m1 {2 11} m1 {4 11} m2 {4 9} m2 {5 9} m2 {5 1} m2 {6 1} m2 {6 0} bottom
    {3 14 m1 -} m2 {3 16} m2 {4 16} m2 {4 16.5} m3 {24 16.5} m2 {24 14 -} m1 {23 14} {pp10_and B_N}
}
elr::array::route b1 {
    {pp01_and B} m1 {17 1} {pp11_and B}
    {10 1 m1} m2 {10 0} bottom
}
elr::array::route b1_n {
    {pp11_and B_N} m1 {13 14}
    {13 14 m1} m1 {13 13 |} m2 {13 0} bottom
    {13 14 m1} m1 {11 14} {pp01_and B_N}
}

# Outputs of the PHI1 gates
elr::array::route pp00 {
    {m2_and B_N} m2 {12 17}
    {12 17 m2} m2 {12 15} m2 {11 15} m2 {11 13} m2 {10 13} m2 {10 6} m1 {5 6} m1 {5 4 |} {pp00_and OUT |}
    {12 17 m2} m2 {12 27 |} m1 {12 30} m1 {9 30} {m3_and B}
    {9 30 m1} m1 {4 30} {m0_buf A}
}
elr::array::route pp00_n {
    {m2_and B} m1 {13 30 -} m2 {12 30} m2 {12 30.5} m3 {7 30.5} m2 {7 30} m2 {5 30} m2 {5 17} m1 {5 17}
    {5 17 m1} m1 {6 17}
    {5 17 m1} m1 {3 17} {m0_buf A_N}
    {6 17 m1} m2 {6 11} m2 {5 11 -} m1 {5 11 -} {pp00_and OUT_N}
    {6 17 m1} m1 {8 17} {m3_and B_N}
}
elr::array::route pp01 {
    {m1_xor B |} m1 {22 25} m1 {21 25} m2 {21 22.5} m3 {8 22.5} m2 {8 6} m2 {9 6} m2 {9 4} m2 {10 4 -} m1 {10 4 -} {pp01_and OUT}
}
elr::array::route pp01_n {
    {pp01_and OUT_N} m1 {14 11} m1 {14 12 |} m2 {14 15} m2 {15 15} m2 {15 19} m2 {14 19} m2 {14 30.5} m3 {16 30.5} m2 {16 30} m1 {20 30} {m1_xor B_N}
}
elr::array::route pp10 {
    {m1_xor A} m1 {20 17 -} m2 {20 15} m2 {19 15} m2 {19 6} m1 {22 6} m1 {22 4 |} {pp10_and OUT |}
}
elr::array::route pp10_n {
    {pp10_and OUT_N} m2 {22 30} m1 {23 30} {m1_xor A_N}
}
elr::array::route pp11 {
    {pp11_and OUT} m2 {17 9} m2 {18 9} m2 {18 19} m2 {17 19} m2 {17 22} m2 {16 22} m2 {16 24.5}
    {16 24.5 m2} m3 {11 24.5} m2 {11 25} m1 {10 25} m1 {10 27 |} {m3_and A |}
    {16 24.5 m2} m2 {16 27} m1 {16 27} {m2_and A}
}
elr::array::route pp11_n {
    {pp11_and OUT_N} m2 {16 11} m2 {16 14.5}
    {16 14.5 m2} m2 {16 17} m1 {15 17} {m2_and A_N}
    {16 14.5 m2} m3 {10 14.5} m2 {10 17} m1 {9 17} {m3_and A_N}
}

# Outputs, to the top edge
elr::array::route m0 {
    {m0_buf OUT} m1 {3 27} m1 {3 29 |} m2 {3 31} top
}
elr::array::route m0_n {
    {m0_buf OUT_N} m2 {2 20} m2 {2 25} m2 {1 25} m2 {1 31} top
}
elr::array::route m1 {
    {m1_xor OUT} m1 {17 27} m2 {17 31} top
}
elr::array::route m1_n {
    {m1_xor OUT_N} m1 {23 19 -} m2 {24 19} m2 {24 31} top
}
elr::array::route m2 {
    {m2_and OUT} m2 {15 31} top
}
elr::array::route m2_n {
    {m2_and OUT_N} m1 {18 20} m1 {18 21 |} m2 {18 31} top
}
elr::array::route m3 {
    {m3_and OUT} m2 {9 31} top
}
elr::array::route m3_n {
    {m3_and OUT_N} m2 {10 20} m2 {10 27} m2 {11 27} m2 {11 31} top
}

elr::array::label_ports [file join $::root cells $slice.spice]
elr::array::finish $elr::builddir
