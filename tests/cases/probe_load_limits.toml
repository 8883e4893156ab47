# Case for tests/test_probe_load.tcl: a residual limit unlike the locked file's, between a
# corner, other rows of the same cell and a decoy residual row of another cell.
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "buf_1_wrong"
figure = "correct_buf_1.wrong"
max = 0

[[spec]]
name = "and2_1_residual"
figure = "correct_and2_1.residual_pct"
max = 9

[[spec]]
name = "buf_1_residual"
figure = "correct_buf_1.residual_pct"
max = 2.5   # a comment after a value
unit = "% of VCLK"

[[spec]]
name = "buf_1_pairs"
figure = "correct_buf_1.pairs"
min = 4
