# Case for tests/test_probe_load.tcl: the residual row gives a min and no max.
[[spec]]
name = "buf_1_residual"
figure = "correct_buf_1.residual_pct"
min = 2.5
