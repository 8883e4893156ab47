# Case for tests/test_probe_load.tcl: a line of the residual row is no key = value.
[[spec]]
name = "buf_1_residual"
figure = "correct_buf_1.residual_pct"
max 2.5
