# Tracking reference start-up

A scratch power-up deck with the `track_start` bench's sources brought iref within 1 % of its final value only
after 126, 146 and 131 us at tt, slow and fast. The cell then had its blind source and copy at 1/40 um, 5.8 pF of
compensation and long devices of 0.3/100 um in the self-cascodes of its gate lines.

Cause: two steps in series. The cascode gate line rises with vdd and must then fall by about 0.6 V, pulled only
by its 13 nA sink. The long devices put 1.3 pF on it, so it settled some 60 us after power-up, and the NMOS
cascode line, fed from it, held the amplifier nearly off until then. The amplifier then slews the gate line from vdd
down by the sources' Vgs with its 40 nA tail, on the compensation capacitor and the sources' gates.

Fix: the long devices are now 0.15/50 um, with the same W/L and a quarter of the area, so the gate lines
settle within about 25 us. The smaller sources (see the note on phase margin) allow 4.4 pF of compensation. The
`track_start` bench gives 93.6, 106.2 and 102.0 us at tt, slow and fast (signoff sim).

## Degenerated cell

On the 70.4 nA cell the `track_start` bench gave 97, 142 and 105 us at tt, slow and fast
(`signoff sim signoff/column.toml track_start --corner tt,slow,fast --samples 0`). The first draft with
degenerated units (doc/notes/track-noise.md) took 132, 160 and 126 us in a scratch copy of the bench's deck.

Cause: the gate line rose with vdd through its compensation capacitor, and at slow the degenerated units need
it 0.73 V below vdd, so the amplifier slewed for about 25 us before any current flowed. The DAC's reference
loop only starts to move once current arrives at iref, and while it catches up, iref rises to 0.85 V at slow.
A degenerated copy has less headroom and falls into triode there, so its current waited for the DAC.

Fix: the compensation capacitor is split between vdd (2.6 pF) and vss (1.7 pF), so the line starts near
0.6 vdd. The copies conduct about 15 us after power-up, once the cascode line has come down, and the bench now
gives 69, 109 and 50 us. A split of 0.5 vdd made fast worse (103 us), because the copies then start well above
their final current.

The split lets part of any ripple on vdd onto the gate line, for the loop to correct. Scratch ac runs of the track
bench's circuit with 1 V of ac on vdd give, from vdd to iref:

| Corner | old cell, 1 kHz | old cell, 10 kHz | this cell, 1 kHz | this cell, 10 kHz |
|---|---|---|---|---|
| tt | 1.14 nA/V | 11.7 nA/V | 0.89 nA/V | 7.6 nA/V |
| slow | 1.18 nA/V | 11.8 nA/V | 0.80 nA/V | 2.8 nA/V |
| fast | 1.08 nA/V | 11.6 nA/V | 1.31 nA/V | 20.9 nA/V |

The degenerated units make up for the split except at fast, where 1 mV of supply ripple at 10 kHz moves iref
by 0.02 nA, near the null of the integration's weight.
