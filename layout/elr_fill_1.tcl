# elr_fill_1: fill for a 1-site gap between row cells (layout/template.tcl, elr::fill_cell).
elr::fill_cell elr_fill_1 1 $elr::builddir
