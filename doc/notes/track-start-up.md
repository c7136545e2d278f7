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
