# A detector error on a decision threshold in the controller testbench

The first error set of the controller's testbench (`benches/logic/column_ctrl_tb.sv`) held −17.6 nA, which is
exactly −16 LSB at the ideal LSB of 1.1 nA, so the search of that pixel tries code 16 with a net current of zero.
The channel model sums the charge over ten steps in floating point and its comparator decided that the net
current was negative, while the testbench's ideal search took it as exactly zero. In the first run against the
model the controller ended pixel 6 at code 15, as the model's decisions asked, and the ideal search gave 16, so
the bench counted a failure that was neither the controller's nor the model's. The value is now −17.3 nA. The
sets that probe the thresholds place each error 0.01 nA to either side of one (0.25 mV of output at 25 mV/nA),
which is far beyond any rounding.
