# DAC start-up with the tracking reference after the loop retune

Once the doubled reference and the retuned loops (doc/notes/dac-loop-peaking.md) met the tracking reference
with degenerated sources (doc/notes/track-noise.md), the `track_start` bench gave 49.6, 178.6 and 72.5 us at fast,
slow and tt, over the 150 us row at slow (`signoff sim signoff/column.toml track_start --corner tt,slow,fast`).
Each cell had met the row on its own branch.

At slow the NMOS gate line rose to 0.056 V by 40 us and to 0.19 V only by 100 us, while iref climbed to 0.89 V
against a vmid of 0.54 V (scratch copy of the slow run with v(iref), v(xdac.gn) and the copy's nodes saved).
Until the NMOS reference takes the current, the copy's current runs through the 10 Mohm compensation resistor
into the capacitor on gn, and the drop lifts iref. Above about 0.7 V the copy's cascode and then the copy itself
leave saturation, so iref stayed at 46 to 48 nA from 40 to 80 us and reached 1 % of its final 66.8 nA only at
179 us. The retune halved the pair's tail to 16 nA for noise, and the doubled reference put 64 more units on gn,
so the line slewed about 2.6 times slower than before.

A larger tail alone gave the row back but broke the peaking row: with the tail's mirror at 6 um (24 nA) the start
took 108.6 us at slow, and the NMOS loop peaked by 2.67 dB at slow; at 8 um, 106.7 us and 3.41 dB.

The fix is a second pair with a built-in offset that steers 28 nA into gn only while iref sits well above vmid.
Its iref side is 2/1 um and its gn side 0.15/24 um, about 0.2 V of offset, so in operation the gn side carries a
small fraction of the pair's tail and adds little loop gain or noise. The rows with it, tt / slow / fast
(`signoff sim signoff/column.toml track_start noise noise_track dac_loop dac_loop_track dac_start --corner
tt,slow,fast --samples 0`):

| Row | Without | With, gn side 0.15/8 um | With, gn side 0.15/24 um |
|---|---|---|---|
| track_start_up (us) | 72.5 / 178.6 / 49.6 | 54.8 / 109.9 / 49.6 | 71.4 / 120.6 / 49.6 |
| dac_loop_peaking (dB) | 0.86 / 1.12 / 1.11 | largest 1.40 | largest 1.23 |
| noise (mV) | 0.413 / 0.404 / 0.427 | largest 0.429 | largest 0.427 |
| noise_track (mV) | 0.418 to 0.480 | largest 0.486 | largest 0.483 |

The longer gn side keeps more of the noise margin with the tracking reference, so the cell has it.
