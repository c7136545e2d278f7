# Integrator noise by device group

The noise benches run .noise with one point per summary, so ngspice keeps each device's own spectrum, and
`olari/noise.py` refers each spectrum to `in`, weights it over one integration and adds the devices of a group
in power. The tables are code 63, the worse end code in every run here, in mV rms at `out`, without the sampled
reset term (0.039 mV at tt, 0.042 mV at fast), which the totals include.

"Before" is the noise and noise_track benches of this issue run on the cells of commit dfb74fc (a 32-unit
reference with iref at 35.2 nA, the tracking reference with undegenerated 0.5/40 um sources), with the bench's
iref at 35.2 nA. "After" is `make noise-groups` on the present cells (`doc/runs/noise-groups.txt`).

| Group, bench iref | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| bit units | 0.245 | 0.246 | 0.249 | 0.250 |
| fixed source | 0.186 | 0.187 | 0.194 | 0.195 |
| NMOS reference | 0.194 | 0.138 | 0.210 | 0.146 |
| leg | 0.178 | 0.121 | 0.183 | 0.122 |
| PMOS reference | 0.192 | 0.131 | 0.201 | 0.135 |
| diodes | 0.063 | 0.041 | 0.080 | 0.048 |
| sense pairs and tails | 0.103 | 0.059 | 0.127 | 0.066 |
| loop compensation | 0.064 | 0.026 | 0.067 | 0.026 |
| CTIA, OTA and reset switch | 0.130 | 0.129 | 0.138 | 0.136 |
| other | 0.018 | 0.017 | 0.020 | 0.019 |
| total with reset | 0.488 | 0.413 | 0.516 | 0.427 |

| Group, tracking reference | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| bit units | 0.246 | 0.247 | 0.260 | 0.260 |
| fixed source | 0.188 | 0.188 | 0.201 | 0.201 |
| NMOS reference | 0.194 | 0.136 | 0.220 | 0.148 |
| leg | 0.179 | 0.121 | 0.185 | 0.126 |
| PMOS reference | 0.193 | 0.131 | 0.201 | 0.137 |
| diodes | 0.055 | 0.036 | 0.075 | 0.045 |
| sense pairs and tails | 0.085 | 0.049 | 0.116 | 0.061 |
| loop compensation | 0.062 | 0.024 | 0.064 | 0.023 |
| track source | 0.218 | 0.099 | 0.246 | 0.134 |
| track copy | 0.219 | 0.071 | 0.245 | 0.094 |
| track amplifier and bias | 0.182 | 0.101 | 0.218 | 0.122 |
| CTIA, OTA and reset switch | 0.130 | 0.129 | 0.138 | 0.136 |
| other | 0.017 | 0.017 | 0.019 | 0.019 |
| total with reset | 0.604 | 0.441 | 0.666 | 0.483 |

## What was done

Before, the three reference devices came to 0.326 mV at tt, more than the bit units (0.245 mV). Their noise is
common to every unit that copies them, and a 32-unit reference feeds 63 units at code 63, so it reaches `in`
with twice the weight of the units' own. The reference, the leg and the PMOS reference now have 64 units each,
with iref at 70.4 nA and the LSB at iref/64, which halved their noise power as expected (0.326 to 0.225 mV at
tt). The retune of the two loops for the doubled reference (doc/notes/dac-loop-peaking.md) flattened the
transfer of the reference path to `in` near the loops' crossover and cut the sense pairs' and tails' share
(doc/notes/dac-loop-noise.md). The start-up pair added for the tracking reference (doc/notes/dac-start-up-track.md)
is in the "sense pairs and tails" group.

The tracking reference brought 0.358 mV at tt before. Its source and copy units are now each a weak-inversion
device over 6.2 Mohm of rhigh, whose current noise is close to the resistor's 4kT/R with little flicker, and its
amplifier runs a wider pair at more current with quieter folding sinks and mirror (doc/notes/track-noise.md).
Its share is now 0.158 mV at tt and 0.204 mV at fast.

The bit units, the fixed source, the CTIA and the reset term alone come to 0.337 mV at tt and 0.348 mV at fast,
which bounds what any change at the reference can reach.

## The blind string's own noise

The noise_track bench keeps the blind string noiseless, because detector noise is excluded from the row. With
its thermal noise in (`blind_noisy=1`, same record), the string alone adds 0.106 mV at tt and 0.127 mV at fast
at code 63, and the totals become 0.454 and 0.499 mV. The model of the string has no 1/f noise, which a real
bolometer string has, so its share in a camera is larger. Being common to the column, it shows as column
stripes rather than as pixel noise.
