* Case for tests/test_probe_load.tcl: a load in the sweep that is no number.
.control
foreach cl_ff 0 2 3x
end
.endc
.end
