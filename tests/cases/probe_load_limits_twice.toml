# Case for tests/test_probe_load.tcl: two rows for correct_buf_1.residual_pct.
[[spec]]
name = "buf_1_residual"
figure = "correct_buf_1.residual_pct"
max = 2.5

[[spec]]
name = "buf_1_residual_again"
figure = "correct_buf_1.residual_pct"
max = 9
