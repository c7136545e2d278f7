# DAC reference loop peaking at the fast corner

The `dac_loop` bench drives an AC current into iref and reads the gate line's closed-loop response. With
the first compensation (1.9 Mohm of rhigh in series with 3.2 pF) it peaked by 1.89, 1.15 and 2.71 dB at tt,
slow and fast. The row holds the loop to 2.3 dB, the peaking of a two-pole loop with 45 degrees of phase
margin, so fast missed it. Scratch ac runs of the cell with other values gave, at tt, slow and fast:

| rhigh length | cap_cmim side | peaking (dB) | settled within 0.05 LSB (us) |
|---|---|---|---|
| 600 um | 46 um | 1.89, 1.15, 2.71 | 389, 400, 395 |
| 900 um | 46 um | 1.38, 0.90, 2.18 | 389, 400, 394 |
| 1200 um | 46 um | 1.14, 1.46, 1.79 | 389, 401, 394 |
| 600 um | 60 um | 0.47, 0.03, 1.05 | 414, 441, 406 |

The settling column is a scratch power-up transient at code 63, the time after which the output stays
within 0.05 LSB of its value at 800 us. A larger capacitor damps the loop but slows the power-up, because
iref must charge it, so we lengthened the resistor to 1200 um (3.8 Mohm). The noise bench still gives
0.446 mV at tt.

## Doubled reference: peaking at slow

With 64 units in the NMOS reference, the leg and the PMOS reference, the same networks (2400 um of rhigh
with a 60 um cap_cmim on the NMOS loop, 3300 um with 65 um on the PMOS loop) peaked by 4.73 dB at slow on
the PMOS loop with the bench's iref and 5.33 dB with the tracking reference, against the 2.3 dB row. The
NMOS loop read 3.32 dB at slow with the bench's iref. Loop-gain runs (Middlebrook injection at the
reference's gate, scratch decks) gave the PMOS loop 30 degrees of phase margin at slow and 19 kHz of
crossover.

The cause is the rhigh. It spreads from −32 % (fast, 70 C) to +33 % (slow, 0 C) around its 10.7 Mohm at
tt, and its model puts 0.16 pF at each end of 3300 um. The end at the reference drain makes a pole at
1/(Rz C), and at slow the loop crosses over close to it. With an ideal 14.2 Mohm in place of the rhigh
the PMOS loop peaks by 0.62 dB at slow, and with 0.157 pF added at each end of it again by 4.73 dB. The
capacitance grows with the length, so a longer resistor loses twice. A shorter one moves the zero up at
fast instead:

| PMOS loop, 65 um cap_cmim | dac_loop tt, slow, fast (dB) |
|---|---|
| 1500 um rhigh | 1.82, 1.25, 2.61 |
| 2200 um | 1.33, 0.90, 2.05 |
| 3300 um | 1.22, 4.73, 1.50 |
| 4500 um | 5.13, 12.73, 1.23 |

A 75 um capacitor (5,625 um², the kit's recommended maximum) with 2200 um gave 0.97 to 1.51 dB, and the
NMOS loop needed 65 um with 1400 um for 1.11 to 1.75 dB. Both cost MIM and raised the noise at fast
to 0.432 to 0.436 mV, because the slower loops pass more of their sense and tail noise.

Instead we lowered the transconductance of each sense pair against its diode, which is the gain of the
loop's first stage, and kept both networks:

- PMOS loop: the NMOS pair went from 2/4 to 0.3/24 um, in moderate inversion, and its tail from 33 to
  38 nA (five stacked bias devices instead of six). The pair's transconductance fell from 0.23 to
  0.15 uS at tt while the diode stayed at 0.23 uS. The larger tail keeps start-up at slow inside the
  dac_start row, since with 33 nA the narrow pair left 0.127 nA of start error.
- NMOS loop: the diode went from 16 to 10 units and the tail from 33 to 16 nA, so that the diode takes
  about 70 % of the tail. The pair's transconductance fell from 0.23 to 0.11 uS against a diode of
  0.24 uS. The pair's mid side is 8 um wide against 4 um, so that both sides run at the same current
  density and iref stays within 8 mV of vmid.

Things that did not work: a larger PMOS-loop tail (50 or 67 nA) with 1200 to 2000 um of rhigh peaked by
2.6 dB or more, a 20-unit PMOS diode damped the loop but left 0.46 nA of start error at slow, and a narrower PMOS pair in
the NMOS loop ran out of headroom at slow (tail at 0.05 V of Vds and iref 38 mV above vmid).

| Row (signoff sim signoff/column.toml BENCH --corner tt,slow,fast --samples 0) | tt | slow | fast |
|---|---|---|---|
| dac_loop_peaking before (dB) | 1.92 | 4.73 | 1.71 |
| dac_loop_peaking after (NMOS, PMOS loop) | 0.86, 0.65 | 1.12, 0.78 | 1.11, 1.07 |
| dac_loop_track_peaking before | 1.20 | 5.33 | 1.22 |
| dac_loop_track_peaking after (NMOS, PMOS loop) | 0.48, 0.64 | 0.29, 0.84 | 0.64, 0.93 |
| phase margin after, bench iref (NMOS, PMOS loop, scratch) | 58, 54 | 53, 47 | 63, 58 |

At the seven crossed corners of corners/crossed.toml both benches stay at or under 1.07 dB (ff_1v32_0c),
where the old networks had peaked by 2.45 and 2.67 dB at tt_1v2_0c.
