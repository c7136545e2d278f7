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
