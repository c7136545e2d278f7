# DAC reference loops: stability and noise

Holding both reference drains at vmid (doc/notes/dac-drift.md) made two feedback loops. Each senses its
reference drain with a differential pair and steers the pair's tail into a diode on the gate line. With
the old compensation (3.8 Mohm and a 46 um cap_cmim from iref to gn) the dac_loop bench gave 2.9 and
3.8 dB of peaking on the NMOS gate line at tt and fast, and 8 to 11 dB on the PMOS line. The diode on the
gate line carries 17 nA, where the old follower and leg together carried 70 nA, so the gate-line pole sits
four times lower and the loop needs more compensation.

We swept the series resistor (rhigh, 0.6 to 7.2 mm long) and the capacitor (46 to 75 um square) of each
loop with loop-break runs (phase margin at tt, slow and fast) and with the dac_loop bench. The PMOS loop's
peaking is now measured on its own, with a test current into the PMOS reference's drain, rather than on gp
for a current at iref, which had added both loops' peaking. 7.6 Mohm with 60 um (NMOS) and 10.5 Mohm with
65 um (PMOS) give 1.1 to 1.9 dB over the three corners with the bench's iref, and 0.3 to 1.5 dB with the
tracking reference as the source (dac_loop and dac_loop_track benches). 11.4 Mohm on the PMOS loop had given
2.17 dB at slow with the tracking reference. A 32-unit diode with a 67 nA tail did not help:
with the same networks the PMOS loop peaked 4 to 11 dB.

The integrator noise at tt rose from 0.446 to 0.489 mV (noise bench, both end codes). Most of the rise is
the reference devices (NMOS reference, leg, PMOS reference), whose transfer to `in` at code 0 climbs to
1.28 at 5 kHz, where the old cell's fell to 0.83 (ac runs with a current at iref). The loops cross over at
3 to 10 kHz, right in the band that the 100 us integration weights, and the PMOS loop follows the NMOS loop
there. Larger networks (up to 75 um) and a slower PMOS loop left the noise at 0.49 to 0.51 mV. Larger
devices in the NMOS pair and its tail (flicker noise) took 0.005 mV off. The row's 0.5 mV is met at tt with
2 % to spare, and the fast corner, which no row judges, reads 0.513 mV.

## Doubled reference

Doubling the reference (64 units each, iref 70.4 nA) brought the noise bench to 0.418, 0.412 and
0.431 mV at tt, slow and fast. The loops then had to be retuned for peaking at slow
(doc/notes/dac-loop-peaking.md), and the obvious retunes made the noise worse: a shorter rhigh or a
larger capacitor slows the loops and gave 0.432 to 0.436 mV at fast. The reference devices' transfer to
`in` is the closed-loop response of the loops, and near its peak it also passes the noise of the sense
pairs, their tails and the diodes, which the loop gain suppresses only below crossover.

The retune that fixed the peaking (narrow NMOS pair on the PMOS loop, 10-unit diode and 16 nA tail on
the NMOS loop) flattens that transfer. With a current at the NMOS reference's drain, the transfer to
`in` at code 0 now rises by 1.17 times at most at tt (5 kHz) and 1.26 times at fast (3.2 kHz), where it
rose by 1.51 (10 kHz) and 1.44 (5 kHz). The PMOS reference's rise at tt fell from 1.46 to 1.06. The
figures are from the device spectra of the noise bench's runs.

A lower tail would have lowered the NMOS loop's tail noise, but with the diode taking 70 % of the tail
more of that noise reaches the gate line. The tail's PMOS mirror therefore divides 69 nA from three
stacked bias devices by about 4.5 (20 um against 4 um of width), so its diode and the stack add a fifth
of the noise power of a one-to-one mirror. The mirror and the larger PMOS-loop tail cost 26 nA of
supply (dac bench, 228 nA at tt against 202 nA).

| Group at fast, code 63 (mV) | Before | After |
|---|---|---|
| bit units | 0.250 | 0.250 |
| fixed source | 0.195 | 0.195 |
| NMOS reference | 0.145 | 0.143 |
| PMOS reference | 0.142 | 0.136 |
| CTIA, OTA and reset switch | 0.136 | 0.135 |
| leg | 0.129 | 0.122 |
| sense pairs and tails | 0.066 | 0.068 |
| diodes | 0.043 | 0.049 |
| loop compensation | 0.033 | 0.025 |

| noise (signoff sim signoff/column.toml noise --samples 0) | tt | slow | fast |
|---|---|---|---|
| before (mV) | 0.418 | 0.412 | 0.431 |
| after | 0.413 | 0.404 | 0.427 |

At the seven crossed corners of corners/crossed.toml the noise is 0.403 to 0.426 mV (worst at
ff_1v08_70c), where the old loops gave 0.408 to 0.431 mV. With the tracking reference as the source the
noise_track bench reads 0.520, 0.499 and 0.560 mV (0.533, 0.532 and 0.574 before), still over 0.5 mV
at tt and fast until the tracking reference's output filter is in.

The weaker pairs cost some trim drift. With the tracking reference, iref rises with temperature while
the tails come from ibias, so each pair must change its split, and a pair with less transconductance
moves its reference drain further to do it. From 0 to 70 C at tt, iref moves from 0 to 13.7 mV above
vmid (−0.4 to 7.6 mV before) and pref from 4.4 to 24.8 mV below it (14.7 to 31.9 mV before). The dac_drift
bench gives 0.112, 0.103 and 0.128 nA at tt, slow and fast against 0.084, 0.090 and 0.101 nA, inside the
0.3 nA row.
