# Whole-channel runs stop at a strobe

## Symptom

The `column` run at slow stopped on 'timestep too small' at 10.645 ms, 32 ns after a strobe, with out 26 mV
from vmid. With another set of detector errors the run at tt stopped in the same way at 14.03 ms. Power-up
stopped in 14 of 200 scratch runs at vdd of about 0.35 V, and the dac bench had met a NaN at a code edge.

## Cause

A scratch deck of the column at slow (power-up, an ideal current at `in`, 20 strobes in one integration)
stopped in 6 of 48 runs with different currents. Every node was inside the supplies at the last accepted
point, and with `set ngdebug` ngspice reported the next solution as NaN ('non-convergence, node vmid is
nan'). The stop time stayed the same with the Sparse solver instead of KLU and with `itl4=100`.

We compiled the kit's PSP Verilog-A with openvaf into a scratch copy that prints every terminal voltage
above 3 V during the Newton iterations. In the failing step the iterates of the comparator's nodes ran to
tens of volts and then to 1e7 V and more, where the junction and gate-current terms overflow to NaN. The
kit's MOS models reach ngspice through OSDI, which has no per-iteration voltage limiting like the built-in
models' fetlim and pnjlim. ngspice's OSDI interface also evaluates every device at the last Newton iterate,
so after a failed step every shorter retry starts again from the NaN, and the step falls to its minimum.

The iterates run away when one step spans a regenerative event. The weak tail (0.15/10 um) let the latch
regenerate 20 to 35 ns after the strobe, when the steps had grown to 2 to 4 ns again. The other cases were
a 2 ns step across the latch's reset at the strobe's fall, the first step of 100 ns after a pulse source's
edge in the scratch deck, and the latches' first regeneration during power-up.

## What was tried

Runs of the scratch deck, 48 currents each, strobe through an adc_bridge, a buffer and a 2 ns dac_bridge
as from the controller, unless noted:

| Variant | tt | slow | fast |
|---|---|---|---|
| comparator as landed | 1 stopped | 1 stopped | not run |
| as landed, strobe from a pulse source | not run | 6 | not run |
| logic devices at L = 0.5 um (pulse-source strobe) | not run | 10 | not run |
| tail 0.5/1 um, no tail boost | 11 | 0 | 0 |
| tail 0.5/1 um, no tail boost, step guard | 0 | 0 | 0 |

Earlier changes that did not end the stops: gear order 1, no rshunt, ideal hold capacitors, no PMOS
halves in the sampling switches, steps of at most 0.5 us, trtol of 7, the trapezoidal method.

## Fix

- The comparator's tail is 0.5/1 um, so the latch has decided about 2 to 3 ns after fire rises, and the
  tail boost, a loop with no delay of its own, is gone. The offset's 3-sigma of 50 samples is now 6.60,
  6.21 and 7.13 mV at tt, slow and fast on the schematic (was 5.68 mV at tt).
- `benches/strobe_steps.spice` marks a breakpoint every 0.5 ns for 10 ns after each strobe edge, so no
  step spans the decision or the reset. The channel benches and the `decisions` bench include it.
- The bench supply ramps in 0.5 us segments, which ran 200 of 200 scratch power-up runs.

The `column` run at slow then completed (12.90 mV, 6 frames, 16 pixels), as did tt (14.13 mV) and fast
(16.60 mV). The `decisions` bench guards the fix at every corner: 121 strobes with out stepped by 0.1 mV
across the comparator's threshold, each decision more than 1 mV from it right.
