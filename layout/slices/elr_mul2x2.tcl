# elr_mul2x2: the 2x2 multiplier of block/mul2x2.v as one array of abutted row cells

set slice elr_mul2x2

# Rows from the bottom, cells left to right: {instance cell orientation ?phase?}.
# Row 0 holds the PHI1 partial products, row 1 the PHI2 product bits, flipped.
set rows {
    {
        {row0_tap    elr_tap_2        N}
        {row0_fill1  elr_fill_1       N}
        {pp00_and    elr_pfal_and2_1  N  PHI1}
        {pp01_and    elr_pfal_and2_1  FN PHI1}
        {row0_fill2  elr_fill_2       N}
        {pp11_and    elr_pfal_and2_1  N  PHI1}
        {pp10_and    elr_pfal_and2_1  FN PHI1}
        {row0_fill3  elr_fill_2       N}
        {row0_fill4  elr_fill_2       N}
    }
    {
        {row1_tap    elr_tap_2        FS}
        {m0_buf      elr_pfal_buf_1   FS PHI2}
        {row1_fill1  elr_fill_1       FS}
        {m3_and      elr_pfal_and2_1  FS PHI2}
        {row1_fill2  elr_fill_1       FS}
        {m2_and      elr_pfal_and2_1  FS PHI2}
        {row1_fill3  elr_fill_2       FS}
        {m1_xor      elr_pfal_xor2_1  FS PHI2}
        {row1_fill4  elr_fill_2       FS}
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

# Routes, written by `python3 layout/slices/plan/plan_routes.py elr_mul2x2` (make slice-routes).
# Each rail is kept off the tracks beside its complement, the rails of the stage before
# and its own phase's bars and buses where the grid leaves room; signoff judges the result.

# Inputs, from the bottom edge
elr::array::route a0 {
    {pp01_and A} m1 {5 4} {pp00_and A}
    {5 4 m1} m2 {5 3} m2 {4 3} m2 {4 0} bottom
}
elr::array::route a0_n {
    {pp00_and A_N} m1 {7 14}
    {7 14 m1} m1 {8 14} {pp01_and A_N}
    {7 14 m1} m1 {7 12 |} m2 {7 0} bottom
}
elr::array::route a1 {
    {pp11_and A} m1 {18 4} {pp10_and A}
    {18 4 m1} m2 {18 0} bottom
}
elr::array::route a1_n {
    {pp11_and A_N} m1 {18 14} {pp10_and A_N}
    {18 14 m1} m1 {19 14} m2 {21 14} m2 {21 0} bottom
}
elr::array::route b0 {
    {pp00_and B} m2 {5 0.5}
    {5 0.5 m2} m2 {5 0} bottom
    {5 0.5 m2} m3 {16 0.5} m2 {16 1} m1 {18 1} {pp10_and B}
}
elr::array::route b0_n {
    {pp00_and B_N} m1 {2 14} m2 {2 14}
    {2 14 m2} m2 {2 6} m2 {1 6} m2 {1 0} bottom
    {2 14 m2} m2 {2 16.5} m3 {23 16.5} m2 {23 14} m1 {20 14} {pp10_and B_N}
}
elr::array::route b1 {
    {pp01_and B} m2 {8 0} bottom
    {8 1 m1} m1 {15 1} {pp11_and B}
}
elr::array::route b1_n {
    {pp01_and B_N} m1 {12 14}
    {12 14 m1} m1 {13 14} {pp11_and B_N}
    {12 14 m1} m1 {12 13 |} m2 {12 0} bottom
}

# Outputs of the PHI1 gates
elr::array::route pp00 {
    {pp00_and OUT |} m1 {4 6} m1 {5 6} m2 {5 10} m2 {6 10} m2 {6 16} m2 {8 16} m2 {8 17} m2 {10 17 -}
    {10 17 m2} m2 {10 26} m1 {10 30} m1 {8 30} {m3_and B}
    {10 17 m2} m1 {11 17} {m2_and B_N}
    {8 30 m1} m1 {4 30} {m0_buf A}
}
elr::array::route pp00_n {
    {pp00_and OUT_N} m2 {4 12} m2 {4 17 -} m1 {4 17}
    {4 17 m1} m1 {2 17} {m0_buf A_N}
    {4 17 m1} m1 {5 17}
    {5 17 m1} m1 {6 17} {m3_and B_N}
    {5 17 m1} m2 {5 30} m2 {6 30} m2 {6 30.5} m3 {11 30.5} m2 {11 30 -} m1 {13 30} {m2_and B}
}
elr::array::route pp01 {
    {pp01_and OUT |} m1 {9 5 |} m2 {9 6.5} m3 {23 6.5} m2 {23 9} m1 {22 9} m1 {22 12 |} m2 {22 25} m1 {21 25} m1 {21 30} m1 {20 30} {m1_xor B}
}
elr::array::route pp01_n {
    {pp01_and OUT_N} m2 {8 14} m2 {9 14} m2 {9 15} m2 {11 15} m2 {11 17} m2 {14 17} m2 {14 19} m2 {15 19} m2 {15 20} m2 {16 20} m2 {16 27} m1 {15 27} m1 {15 30} m1 {19 30} {m1_xor B_N}
}
elr::array::route pp10 {
    {m1_xor A} m1 {24 17} m2 {24 4} m1 {19 4 |} {pp10_and OUT |}
}
elr::array::route pp10_n {
    {m1_xor A_N} m2 {21 30} m2 {21 22.5} m3 {17 22.5} m2 {17 12} m1 {18 12} {pp10_and OUT_N}
}
elr::array::route pp11 {
    {pp11_and OUT |} m2 {16 4} m2 {16 10} m2 {18 10} m2 {18 18} m1 {18 20} m1 {16 20} m1 {16 22} m1 {15 22} m2 {15 22.5}
    {15 22.5 m2} m3 {9 22.5} m2 {9 25} m1 {8 25} m1 {8 27 |} {m3_and A |}
    {15 22.5 m2} m2 {15 25} m2 {14 25 -} m1 {13 25} m1 {13 27 |} {m2_and A |}
}
elr::array::route pp11_n {
    {pp11_and OUT_N} m2 {15 17} m2 {16 17} m2 {16 18} m1 {15 18}
    {15 18 m1} m1 {14 18} m1 {14 17} m1 {13 17} {m2_and A_N}
    {15 18 m1} m1 {15 20} m1 {10 20} m1 {10 19} m1 {9 19} m1 {9 17} m1 {8 17} {m3_and A_N}
}

# Outputs, to the top edge
elr::array::route m0 {
    {m0_buf OUT |} m1 {3 29 |} m2 {3 31} top
}
elr::array::route m0_n {
    {m0_buf OUT_N |} m2 {2 20} m2 {2 25} m2 {1 25} m2 {1 31} top
}
elr::array::route m1 {
    {m1_xor OUT} m1 {17 28} m1 {17 29} m1 {16 29} m2 {16 31} top
}
elr::array::route m1_n {
    {m1_xor OUT_N} m1 {24 19} m2 {24 31} top
}
elr::array::route m2 {
    {m2_and OUT |} m2 {12 31} top
}
elr::array::route m2_n {
    {m2_and OUT_N} m2 {13 27} m2 {15 27} m2 {15 31} top
}
elr::array::route m3 {
    {m3_and OUT |} m2 {7 31} top
}
elr::array::route m3_n {
    {m3_and OUT_N} m2 {8 27} m2 {9 27} m2 {9 31} top
}

elr::array::label_ports [file join $::root cells $slice.spice]
elr::array::finish $elr::builddir
