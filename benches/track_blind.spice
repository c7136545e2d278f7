* Blind bolometer string for the tracking reference, thermally shorted to the die

* R_blind(T) = 5.68 Mohm (1 + alpha (T - T0)) with alpha = -0.002/K and T0 = 27 C, at the die temperature.
* 0.2 V across it gives 35.2 nA at 27 C, 33.4 nA at 0 C and 38.5 nA at 70 C.
.model blind_bolometer r tnom=27 tc1=-0.002

* The string sits at the far end of its column, so its line runs beside the column line (1 pF in the
* array bench) for the whole column. We allow as much again for the string's own wiring and the
* channel's input, 2 pF in all. The noise bench sets noisy=0, because detector noise is excluded from the
* integrator's figure.
.subckt blind_string line noisy=1
rblind line 0 blind_bolometer 5.68meg noisy={noisy}
cline line 0 2p
.ends blind_string
