# Whole-channel run at slow stops at a strobe (open)

After the supply and OTA fixes (`column-timestep.md`, `ota-start-up.md`) the `column` run completes at tt and
fast (signoff sim of the column bench, 2026-12-20: 14.13 and 16.59 mV, 6 frames, 16 pixels), but at slow it
stops on 'timestep too small' at a strobe's rising edge: 12.725 ms in (vdd named in trouble, with the 1 ohm
supply resistor), then 10.645 ms in (vmid named, supply driven directly). Both stops fall exactly on the
breakpoint where strobe starts to rise, with out 26 mV from vmid in the second, so not a near-metastable
decision.

Scratch decks at slow reproduce it. The column with an ideal current at `in`, static code 55, and 23 strobe
edges of 2 ns through 5 kohm in one integration stopped in 39 of 200 runs, each time at a strobe breakpoint
and with vmid named. The rate did not fall to zero with any of these: gear order 1 (20 of 121), no 1 Tohm shunt
(32 of 200), ideal capacitors for the comparator's MIM hold capacitors (12 of 50), no PMOS halves in the
comparator's input switches (8 of 28), steps of at most 0.5 us (8 of 55). With a smooth strobe (no breakpoints)
every run stopped. The same scratch deck without the comparator ran 200 power-up runs without a stop, so the
comparator's response to the strobe is where the simulator fails, but the cause inside it is not found yet.

Power-up itself also stopped 14 times in 200 scratch runs of 20 us, at vdd of about 0.35 V where the
comparator's latches start to regenerate. A supply ramp written as 0.5 us segments (breakpoints) ran 200 of 200.
The channel benches have not taken that change yet, since their stops are at strobes.

Open: the rows function, residual and convergence have no value at slow, and stand in `signoff/pending`.
