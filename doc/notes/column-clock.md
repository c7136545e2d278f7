# Clock edges and the run time of the channel

In the first channel bench the 100 kHz clock had 2 ns edges. Every edge is a breakpoint, after which ngspice
starts again from a small step, so the idle clock alone cost about 38 time points every 10 us, and a 0.655 ms
supply run with the blocks of the time took 190 CPU seconds. We tried keeping the clock inside Icarus (a wrapper
module with its own `always` clock) and an XSPICE `d_osc` clock. Both made the d_cosim shim report 'time
reversal' whenever ngspice rejected a step after a controller output changed, which signoff rightly treats as an
error. The clock now stays an analog source with 1 us edges, which reaches only the controller's input bridge,
and ngspice's relative tolerance is 1e-3 in the long channel runs (1e-4 in the block benches). Together these
cut the supply run to about 11 CPU seconds with the same blocks.
