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
