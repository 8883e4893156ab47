# A file that stops before tcltest prints its summary (input of tests/test_runner.tcl).
error "stopped before any summary"
