# Case for tests/test_probe_load.tcl: no row for correct_buf_1.residual_pct.
[[spec]]
name = "buf_1_wrong"
figure = "correct_buf_1.wrong"
max = 0

[[spec]]
name = "and2_1_residual"
figure = "correct_and2_1.residual_pct"
max = 9
