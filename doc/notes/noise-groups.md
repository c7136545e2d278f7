# Integrator noise by device group

The noise benches run .noise with one point per summary, so ngspice keeps each device's own spectrum, and
`olari/noise.py` refers each spectrum to `in`, weights it over one integration and adds the devices of a group
in power. The tables are code 63, the worse end code in every run here, in mV rms at `out`, without the sampled
reset term (0.039 mV at tt, 0.042 to 0.043 mV at fast), which the totals include.

"Before" is the noise and noise_track benches of this issue run on the cells of commit dfb74fc (a 32-unit
reference with iref at 35.2 nA, the tracking reference with undegenerated 0.5/40 um sources), with the bench's
iref at 35.2 nA (`signoff sim signoff/column.toml noise noise_track --corner tt,fast --samples 0` in a work tree
with those cells, on the present post-processing). "After" is `make noise-groups` on the present cells
(`doc/runs/noise-groups.txt`).

| Group, bench iref | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| bit units | 0.244 | 0.245 | 0.275 | 0.276 |
| fixed source | 0.185 | 0.186 | 0.214 | 0.215 |
| NMOS reference | 0.193 | 0.137 | 0.232 | 0.161 |
| leg | 0.177 | 0.120 | 0.202 | 0.135 |
| PMOS reference | 0.191 | 0.130 | 0.222 | 0.149 |
| diodes | 0.063 | 0.041 | 0.089 | 0.053 |
| sense pairs and tails | 0.102 | 0.058 | 0.140 | 0.073 |
| loop compensation | 0.064 | 0.025 | 0.074 | 0.029 |
| CTIA, OTA and reset switch | 0.129 | 0.128 | 0.152 | 0.150 |
| other | 0.018 | 0.017 | 0.022 | 0.021 |
| total with reset | 0.486 | 0.411 | 0.569 | 0.471 |

| Group, tracking reference | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| bit units | 0.245 | 0.246 | 0.287 | 0.287 |
| fixed source | 0.186 | 0.187 | 0.221 | 0.221 |
| NMOS reference | 0.193 | 0.135 | 0.243 | 0.164 |
| leg | 0.178 | 0.121 | 0.204 | 0.139 |
| PMOS reference | 0.192 | 0.130 | 0.222 | 0.152 |
| diodes | 0.055 | 0.036 | 0.083 | 0.050 |
| sense pairs and tails | 0.085 | 0.049 | 0.128 | 0.067 |
| loop compensation | 0.062 | 0.023 | 0.071 | 0.026 |
| track source | 0.217 | 0.099 | 0.272 | 0.148 |
| track copy | 0.218 | 0.071 | 0.270 | 0.104 |
| track amplifier and bias | 0.181 | 0.100 | 0.241 | 0.134 |
| CTIA, OTA and reset switch | 0.129 | 0.128 | 0.153 | 0.150 |
| other | 0.017 | 0.017 | 0.021 | 0.021 |
| total with reset | 0.601 | 0.439 | 0.735 | 0.533 |

## What was done

Before, the three reference devices came to 0.324 mV at tt, more than the bit units (0.244 mV). Their noise is
common to every unit that copies them, and a 32-unit reference feeds 63 units at code 63, so it reaches `in`
with twice the weight of the units' own. The reference, the leg and the PMOS reference now have 64 units each,
with iref at 70.4 nA and the LSB at iref/64, which halved their noise power as expected (0.324 to 0.224 mV at
tt). The retune of the two loops for the doubled reference (doc/notes/dac-loop-peaking.md) flattened the
transfer of the reference path to `in` near the loops' crossover and cut the sense pairs' and tails' share
(doc/notes/dac-loop-noise.md). The start-up pair added for the tracking reference (doc/notes/dac-start-up-track.md)
is in the "sense pairs and tails" group.

The tracking reference brought 0.357 mV at tt before. Its source and copy units are now each a weak-inversion
device over 6.2 Mohm of rhigh, whose current noise is close to the resistor's 4kT/R with little flicker, and its
amplifier runs a wider pair at more current with quieter folding sinks and mirror (doc/notes/track-noise.md).
Its share is now 0.158 mV at tt and 0.225 mV at fast, and the noise_track row still reads 0.533 mV at fast, over
its 0.5 mV (`signoff/pending`).

The bit units, the fixed source, the CTIA and the reset term alone come to 0.336 mV at tt and 0.383 mV at fast,
which bounds what any change at the reference can reach.

## The blind string's own noise

The noise_track bench keeps the blind string noiseless, because detector noise is excluded from the row. With
its thermal noise in (`blind_noisy=1`, same record), the string alone adds 0.106 mV at tt and 0.141 mV at fast
at code 63, and the totals become 0.451 and 0.551 mV. The model of the string has no 1/f noise, which a real
bolometer string has, so its share in a camera is larger. Being common to the column, it shows as column
stripes rather than as pixel noise.
