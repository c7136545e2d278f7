# Channel runs stall after a strobe

The first `column` runs stopped on 'timestep too small' 0.03 to 0.3 us after a strobe edge, at tt with a 5 us
step limit, and at slow and fast even with a 1 us limit (5.065 ms and 3.235 ms), with the supply node vdd named
in trouble. A scratch deck of the column without the controller (static code, slot-pattern reset and strobe, fast
corner) stalled the same way after 1.03 ms. Without the DAC, or without the comparator, it ran the whole 4 ms. So
did the full deck when the bench's supply kept its 1 ohm but lost the 100 pF decoupling capacitor behind it, or
when the resistor was 0.1 ohm. The 100 ps pole of that supply node against microsecond steps is what stalls, so
the channel and noise benches now feed vdd through 1 ohm alone. The DAC bench had met a similar stall at a code
edge with 1 us steps (`dac-sweep.md`), so the channel benches also keep a 1 us step limit.

Without the capacitor the slow corner still stalled, 3.25 ms into the `column` run and 0.90 ms into the scratch
deck, in both cases while out sat at the upper rail during a search frame and `in` had drifted up to about
0.73 V. The scratch deck at slow then ran its whole 8 ms with `option rshunt=1e12` (a 1 Tohm shunt from every
node to ground), and stalled in the same place with gmin, abstol or chgtol changed or with the trapezoidal
method. The channel benches therefore set rshunt as well. At 1 Tohm the shunt takes under 1 pA from `in`, about
a thousandth of an LSB.

With the shunt, the `column` run at slow still stopped on 'timestep too small', now 12.725 ms in, at the strobe of
pixel 14 in frame 6 with out 3.6 mV below vmid. A scratch deck of the column at slow (one slot after power-up,
static code, an ideal current at `in`) stalled in 4 of 21 runs with the current stepped by 0.02 nA, each time
with vdd named in trouble, and in none once the supply source drove vdd without the 1 ohm. A 1 ohm with no
capacitance behind it gives vdd a sub-picosecond time constant, which is no more physical than none, so the
channel benches now drive vdd from the source directly; `i(vsupply)` still gives the supply current.
