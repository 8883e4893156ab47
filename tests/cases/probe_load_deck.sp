* Case for tests/test_probe_load.tcl: the sweep of a load probe deck, unequal steps.
.control
foreach cl_ff 0 1.5 4 10 33
  tran 10p 85n
end
.endc
.end
