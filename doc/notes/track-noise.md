# Tracking reference noise

With `track` as the DAC's source, everything in the reference's loop reaches `iref` up to the loop's
crossover: the amplifier's input noise as 2 v_n/R_blind and the blind source's current noise twice over, since
the copy is two units. The copies' own noise adds on top. The noise_track bench judges the integrator with this
source against 0.5 mV at every corner, and we aim at 0.48 mV.

## Starting point

After the DAC's reference was doubled, the bench read 0.533, 0.532 and 0.574 mV at tt, slow and fast
(`signoff sim signoff/column.toml noise_track --corner tt,slow,fast --samples 0`), which missed the row at every
corner. The post log's groups at code 63 were:

| Group | tt | slow | fast |
|---|---|---|---|
| track source | 0.218 | 0.213 | 0.240 |
| track amplifier and bias | 0.197 | 0.221 | 0.219 |
| track copy | 0.156 | 0.153 | 0.169 |
| all `track` devices (rss) | 0.332 | 0.343 | 0.366 |

Figures are mV rms at `out`. The per-device spectra (olari/noise.py on the run's noise_code63.raw) showed
why. The source and the copies, 0.5/40 um at gm/I = 7.8, had a white level 2.3 times the blind string's own
4kT/R in power, and a flicker corner near 450 Hz, so flicker was half of their weighted power. The loop's
crossover (27 kHz at tt) lay above the blind node's pole (14 kHz), so the amplifier's noise at `iref` rose
with frequency above 14 kHz, and 40 to 48 % of it fell above 10 kHz. In the amplifier, the folding sinks
(56 nA, more gm than the pair) and the PMOS mirror (35 nA) added as much noise as the pair (21 nA a side).

## Changes

Each unit of the source and copy is now an 8/10 um PMOS in weak inversion over 1900 um of rhigh
(6.2 Mohm, 0.22 V at tt). With gm R near 6, a unit's noise is close to the resistor's 4kT/R, and rhigh
carrying 35 nA shows almost no flicker (its corner is below 1 Hz). This alone, with the old amplifier and
2/10 um devices, took the share of the `track` devices at tt from 0.332 to 0.201 mV in a scratch copy of the
bench's deck. Larger or longer devices (16/10, 8/20 and 16/20 um) change nothing, because the resistor's share
grows as the device's falls.

The resistor takes headroom from the copy. Its sheet is 25 % high at the slow corner and it rises by 6 % at
0 C, so at slow it drops 0.27 V and leaves 0.26 V between iref (0.54 V) and the copy's source. With the old
cascodes (20/1 and 10/1 um, wells at vdd) the copies were in triode at slow (0.04 V across them). The
cascodes now sit in wells tied to their sources and are twice as wide, which leaves 0.13 V to the copy and
0.14 V to its cascode at slow and 0 C. At slow and 70 C the copy's cascode is in triode (0.06 V), while the
copy keeps 0.2 V, and the track bench's error at slow is 0.037 %.

The amplifier's current moved into the pair. The tail is 70 nA (5 units, was 3), the sinks carry 42 nA, only
7 nA above half the tail, so the mirror carries 7 nA instead of 35, and the NMOS cascode line runs at 7 nA.
The pair is 32/4 um in four fingers. At 16/8 um it was noisier (0.081 against 0.078 mV at fast) and at 8/16 um
more so (0.090 mV), because a pair of lower W/L sits less deep in weak inversion. 64/4 um gave no gain overall,
since its capacitance at blind raised the other terms. The supply current less the blind string's is
0.176 uA at tt (was 0.211).

## Result

`signoff sim signoff/column.toml noise_track --corner tt,slow,fast --samples 0` now reads 0.449, 0.436 and
0.490 mV. Groups at code 63:

| Group | tt | slow | fast |
|---|---|---|---|
| track source | 0.100 | 0.082 | 0.137 |
| track amplifier and bias | 0.114 | 0.119 | 0.131 |
| track copy | 0.072 | 0.062 | 0.096 |
| all `track` devices (rss) | 0.168 | 0.158 | 0.212 |

At fast the largest terms are the source's resistor (0.119 mV), the pair (0.077 mV each), the source device
(0.068 mV) and each copy's resistor (0.059 mV).

## Fast corner against the 0.48 mV aim

Fast stays above the aim. There the rest of the channel already gives 0.440 mV (integrating, code 63), more
than with the bench's fixed iref, because `iref` follows V_B/R_blind up to 77 nA at 70 C. That leaves about
0.19 mV for `track`. The resistors alone take 0.14 mV of it, because rhigh is 32 % lower at fast (bcs sheet and
70 C) while its length is set by the headroom at slow. Three further steps were tried on scratch copies of the
bench's deck at fast, each from 0.490 mV:

| Attempt | Fast | Cost |
|---|---|---|
| tail of 6 units (84 nA), sinks 49 nA | 0.488 | supply 0.190 uA at tt |
| compensation capacitors 1.5 times larger (4,365 um² of MIM) | 0.487 | 1,445 um² more MIM a channel, track_start 131 us at slow |
| resistors 10 % longer (2090 um) | 0.487 | the copy keeps 0.10 V at slow and 0 C, at its saturation edge |

The first and third together gave 0.486 mV, and all three would reach about 0.483 mV, so none was kept.
Closing the aim at fast needs a resistor whose value holds better over the corners, or more headroom for the
copy at slow.

Note that the degeneration needs 5,700 um of 0.5 um wide rhigh for the three units, and the compensation
resistor is 1000 um, where the old cell had 700 um of rhigh in all.
