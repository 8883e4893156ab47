* Case for tests/test_probe_load.tcl: a deck with no foreach cl_ff line.
.control
tran 10p 85n
.endc
.end
