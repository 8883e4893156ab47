# elr_fill_2: fill for a 2-site gap between row cells (layout/template.tcl, elr::fill_cell).
elr::fill_cell elr_fill_2 2 $elr::builddir
