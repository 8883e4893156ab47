# Case for tests/test_probe_load.tcl: the residual row's max is no number.
[[spec]]
name = "buf_1_residual"
figure = "correct_buf_1.residual_pct"
max = 2.5%
