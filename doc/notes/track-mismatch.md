# Tracking reference in mismatch

The track bench prints the signed ratio error at 27 C and the signed drifts from 27 C to 0 and 70 C, and
three rows judge them as 3 sigma about the mean of 30 mismatch samples at tt (±2 % and ±0.1 %). Run them with
`signoff sim signoff/column.toml track --corner tt --samples 30 -j 2`.

## Earlier cell

Scratch runs of the 35.2 nA cell, each sample one draw at 0, 27 and 70 C, showed the ratio moving by more than
the 0.1 % budget. With only the amplifier mismatched (input pair 4/4 um, sinks four units of 0.3/40 um), ten
samples put blind off vbias with a spread of 0.88 % at 27 C, and the ratio moved by up to 0.20 % to 70 C. The
pair runs in weak inversion and the folding sinks had more gm than the pair, so the sinks' current mismatch set
most of the offset, and referred to the input it is nVt times the relative mismatch, which grows with absolute
temperature. An 8/8 um pair and sinks of 216 um2 each brought this to 0.54 % and 0.11 %. With every device
mismatched, twenty samples gave a ratio spread of 1.4 % (worst 3.2 %) and drifts of up to 0.19 %, most of the
ratio's spread from the 0.5/40 um source and copy.

On the 70.4 nA cell of two copy units, as committed before the noise work, the 30 samples gave:

| Figure | sigma | 3 sigma bounds about the mean |
|---|---|---|
| ratio_pct | 1.14 | -3.38 to 3.46 |
| drift_cold_pct | 0.061 | -0.159 to 0.209 |
| drift_hot_pct | 0.091 | -0.339 to 0.209 |

All three rows were missed.

## Degenerated cell

The source and copy units are now 8/10 um over 6.2 Mohm of rhigh (doc/notes/track-noise.md). Degeneration
divides their threshold and width errors by about seven, and the width error of an 8 um device is small to
begin with. The first 30 samples of that cell gave sigmas of 0.40 % for the ratio and 0.017 and 0.027 % for
the cold and hot drifts, so the hot row held with only 0.011 % to spare (-0.089 %).

To find the rest we ran the bench's deck on scratch copies with the kit's mismatch switched off (mm_ok=0) on
every device but one group, ten samples each:

| Group mismatched | ratio sigma % | hot drift sigma % |
|---|---|---|
| folding sinks, 0.3/90 um with m=6 | 0.27 | 0.022 |
| degeneration resistors | 0.22 | 0.004 |
| input pair | 0.15 | 0.001 |
| source and copy devices | 0.11 | 0.003 |
| PMOS mirror | 0.05 | 0.003 |
| cascodes, tail and bias lines | 0.01 | 0.001 |
| DAC | 0.0003 | 0.0001 |

Cause: the kit draws one width error (4 nm) for an instance and applies it to all of its m copies, so each
sink moved by 1.3 % as a whole. The offset that this gives is nVt times the relative error, as above, so it
drifts with temperature. Four times the area in the same 0.3 um width (m=11, 180 um long) hardly helped (0.23
and 0.019 %). Sinks 1 um wide starved the PMOS mirror at fast, because they follow the CTIA's diode
differently from the 0.3 um bias-line sink that sets the tail. With that sink 1 um wide as well they gave 0.17
and 0.013 %, but the tail then moved between 61 and 107 nA over the corners.

Fix: each sink is one device of six 0.3 um fingers (w=1.8u, ng=6), so that the width error applies to the
whole 1.8 um. The currents are the same at every corner. With only the sinks mismatched, ten samples give 0.11
and 0.004 %, and the 30 samples of the whole cell now give:

| Figure | sigma | 3 sigma bounds about the mean | Row |
|---|---|---|---|
| ratio_pct | 0.29 | -0.83 to 0.92 | ±2 |
| drift_cold_pct | 0.0055 | -0.014 to 0.019 | ±0.1 |
| drift_hot_pct | 0.0082 | -0.030 to 0.019 | ±0.1 |

The ratio's spread is now mostly the resistors (about 0.17 % each, from rhigh's sheet mismatch over
870 um2), the sinks and the pair. The static ratio is calibrated out in the hold mode in any case.
