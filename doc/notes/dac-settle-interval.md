# DAC start-up and the settle interval

With the reference drains held at vmid (doc/notes/dac-drift.md), the DAC took far longer to settle after
power-up. Scratch power-up decks (supply, vmid, ibias and iref ramping from zero in 10 us, the DAC alone at a
fixed code) gave these average trim errors over a 100 us window:

| window start | 405 us | 725 us | 885 us | 1045 us |
|---|---|---|---|---|
| tt | 6.3 nA | 0.19 nA | 0.025 nA | 0.003 nA |
| slow | 6.9 nA | 0.94 nA | 0.23 nA | 0.04 nA |
| fast | 1.5 nA | 0.001 nA | 0 | 0 |

With the old settle interval of 32 clocks, frame 1's first integration runs from 405 to 505 us. An error of
6 nA there decides pixel 0's MSB wrong for any detector error within 6 nA of mid-scale, which the search cannot
undo (design review R2). The column bench did not show it, because its pixel 0 sits at −30 nA. The old cell
had come within 0.02 nA in the same window.

The error is almost all on the PMOS side, and code 0 and code 63 show the same. When the NMOS gate line rises,
the leg pulls the PMOS reference's drain down to about 0.2 V before the PMOS gate line, 15 pF and more, has
slewed 0.4 V from vdd on the pair's 33 nA. The PMOS loop's compensation capacitor is left charged 0.3 V
away from its final value, and the loop then recharges it with the few nA that the pair's limited range
gives, through the 66 us time constant of the compensation network.

We tried, with the same scratch decks: twice and three times the PMOS pair's tail with a larger diode (1.0 and
1.0 nA left at 405 us at tt, 3.1 and 2.4 nA at slow), a feed-forward from the NMOS gate line into the PMOS
diode, so that gp follows the leg (0.3 to 5.6 nA), the same with a small tail (0.2 to 0.7 nA, but with a tail
that decays over some 300 us), a mirror-loaded pair into the diode (up to 2.8 nA, and unstable at slow with a
smaller capacitor), and compensation without the series resistor or to ground, which left 10 to 30 degrees
of phase margin. None settled within 320 us at every corner without more supply and area than the channel
has to spare.

The settle interval is therefore 96 clocks (960 us) instead of 32. Calibration takes 0.64 ms longer, about 4 %,
and frame 1 starts 1.025 ms after power-up when cal rises at 40 us. The dac_start bench holds the trial's
trim over frame 1's first integration to within 0.1 nA of its settled value at every corner. With the
tracking reference as the source the same window reads 0.07, 0.004 and 0 nA at slow, tt and fast.
