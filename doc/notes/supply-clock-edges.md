# Controller clock edges in the supply bench

The bench clock in `benches/channel_core.spice` ramps for 1 us at each edge, because in the cosim benches it
reaches only Icarus and a sharp edge would cost analog steps. On the controller's standard cells the same
ramp sits on the input of the clock buffer (`sg13g2_buf_8`, put in by `rtl/synth.tcl`), whose input pair then
conducts together for a few hundred nanoseconds at every edge. A scratch deck of the controller alone on its
cells (tt, supply held at 1.2 V, flops held by rst_n) drew 2.58 uA averaged over one clock period with the 1 us
edges and 0.60 uA with 2 ns edges. The difference is crowbar current that a real clock wouldn't cause, and it is
several times the controller's budget, so the supply bench gives the controller its own clock with 2 ns edges
through 5 kohm.

We first made that clock from the bench clock with an adc_bridge and a dac_bridge. The whole supply bench then
stopped on 'timestep too small' 30.201 us into the run, with `reset` named in trouble and `vmid` reported as
NaN under `set ngdebug`. The step before had run from 29.8 to 30.2 us, across the bench clock's midpoint, so
the adc_bridge saw the crossing only at 30.2 us and the controller's edge started 1 ns later from an
operating point that ngspice had not stepped into. The kit's MOS models have no voltage limiting through
OSDI (`column-slow-stall.md`), and the Newton iterates ran away. The controller's clock is now a pulse source
of its own, whose corners are breakpoints, so every edge starts on a short step. A scratch copy of that
whole-channel deck with such a clock ran its first 60 us, through eleven edges.
