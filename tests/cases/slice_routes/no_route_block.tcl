# Test input written for tests/test_slice_routes.tcl: no route block.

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

elr::array::supply_strap VGND 0
elr::array::supply_strap VPWR 1

elr::array::label_ports [file join $::root cells $slice.spice]
