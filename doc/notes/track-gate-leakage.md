# Tracking reference drift from gate leakage

With the blind source, its copy and the amplifier's PMOS mirror at W/L = 0.5/80 um, scratch operating points
at 0, 27 and 70 C (the `track` bench's deck) moved the ratio of the held-at-vmid copy to V_B/R_blind by 0.13 %
from 27 to 70 C at fast, over the 0.1 % row. Most of it was in blind itself, 0.1 % below vbias at 70 C, and the
loop's DC gain was only 41 dB at fast.

Cause: at 0.68 V of Vgs each of these devices leaked 140 pA of gate current. The two on the gate line loaded
it with about 1.8 nS, which cut the amplifier's output resistance from 2.7 Gohm to 465 Mohm (scratch ac deck at
tt), and what the amplifier must sink to hold the line moves with temperature as its gm does.

Fix: the sources and the mirror are now 0.5/40 um. They need 0.57 V of Vgs and leak about 33 pA each. The
`track` bench now gives a drift of 0.019, 0.018 and 0.022 % into the DAC, and 0.033, 0.025 and 0.050 % into
vmid, at tt, slow and fast (signoff sim).

The source and copy units are now 8/10 um devices over 6.2 Mohm of rhigh (doc/notes/track-noise.md). At 0.36 V
of Vgs (tt) each leaks 7.5 pA, and 16 pA at fast and 70 C. The input pair (32/4 um) puts 7 pA on blind at tt
and 28 pA at fast and 70 C, which the source supplies and the copy doubles. From 27 to 70 C at fast it changes
by 5 pA, 0.01 % of the blind current. The track bench gives a drift of 0.006, 0.004 and 0.022 % into the DAC
at tt, slow and fast (`signoff sim signoff/column.toml track --corner tt,slow,fast --samples 0`).
