# Tracking reference loop short of phase margin

The first `track` cell had its blind source and copy at W/L = 1/40 um and a compensation of 1.9 Mohm of rhigh
(600 um) in series with 3.0 pF of cap_cmim (45 um) from the gate line to vdd. A scratch loop deck, the
`track_loop` bench's circuit, gave 48.4, 49.5 and 42.2 degrees of phase margin at tt, slow and fast, so fast
missed the 45 degree row. A longer resistor made slow worse (30 degrees with 1200 um).

Cause: the loop has its dominant pole on the gate line and a second one at the blind node (5.68 Mohm and the
2 pF line, near 14 kHz). The compensation zero sits near that second pole, but the resistor also isolates the
gate line's own capacitance, which makes a third pole. The two sources at 1/40 um put 0.62 pF on the gate
line, so that pole came down to the crossover.

Fix: the sources are now 0.5/40 um. At the same current they run deeper in inversion, with a lower gm (0.28
against 0.36 uS) and half the gate capacitance (0.32 pF for the pair), and the gate line's pole moved well above
the crossover. With
2.3 Mohm (700 um) and 4.4 pF (54 um) the `track_loop` bench gives 73.5, 72.8 and 65.6 degrees at tt, slow and
fast (signoff sim). Scratch runs of the same deck with other line capacitances:

| blind line | tt | slow | fast |
|---|---|---|---|
| 1 pF | 81.6 | 69.9 | 82.7 |
| 2 pF (the bench) | 73.5 | 72.8 | 65.6 |
| 4 pF | 60.6 | 68.1 | 49.9 |
| 5 pF | 56.0 | 64.9 | 45.4 |
| 8 pF | 46.7 | 56.7 | 36.9 |

The margin holds 45 degrees up to 5 pF of line, so a longer blind line needs a larger capacitor.

The degenerated source and copy (doc/notes/track-noise.md) lower the source's transconductance to about
0.14 uS, and the wider pair raises the amplifier's to 1.15 uS. The compensation is now 3.2 Mohm (1000 um) in
series with 4.4 pF split between vdd and vss (doc/notes/track-start-up.md), and `track_loop` gives 74.0, 78.6
and 62.9 degrees with crossovers of 25, 27 and 22 kHz at tt, slow and fast
(`signoff sim signoff/column.toml track_loop --corner tt,slow,fast --samples 0`). Of the networks swept,
700 um gave 57 degrees at fast and 400 um 46 degrees.
