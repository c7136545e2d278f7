# Comparator decisions in the channel runs depend on the time-step control

The `column` and `late_cal` runs take steps of up to 1 us with reltol 1e-3, to stay within their CPU budget.
A scratch deck of the comparator alone, driven as in the comparator bench (inp through 20 kohm and Cint, inn
from vmid through 1 kohm and 10 pF, one strobe edge of 2 ns through 5 kohm), compared the decisions with these
settings against the comparator bench's 0.2 ns steps, for input differences from -40 to +40 mV:

| settings | tt | slow | fast |
|---|---|---|---|
| 0.2 ns steps (comparator bench) | threshold between 0 and +0.05 mV | between 0 and +0.05 mV | between 0 and +0.05 mV |
| 1 us steps, reltol 1e-3 | dec = 1 for every input from -2 to +2 mV | wrong sign at +2 and +3 mV | dec = 1 from -2 to +2 mV |
| 1 us steps, reltol 1e-3, trtol 1 | flips between -0.1 and +0.2 mV | threshold between -0.05 and 0 mV | flips between -0.05 and +0.2 mV |

Cause: with the default trtol of 7 the local truncation error may reach several times reltol during the
latch's regeneration, and an input of a few mV is lost in it. Fix: the channel benches and the comparator
bench set `trtol=1`. In the comparator bench the same change also ended the 'timestep too small' stalls at vdd
that 2 of 50 mismatch runs at tt had met (samples 3 and 15).

Decisions of the channel runs within about 0.2 mV of the threshold are therefore still decided by the
simulator's error, which is under 0.01 LSB.
