# OTA bench margin a whole turn high

After the DAC's reference was doubled and its loops retuned, the `ota` bench printed phase margins of 439.9 and
438.3 degrees at tt and fast, and 82.6 degrees at slow (`signoff sim signoff/column.toml ota --corner
tt,slow,fast`). The crossed corners gave 438.4 to 440.6 degrees at six of seven corners. The row
ota_phase_margin read them as met. The crossover (1.05 to 1.27 MHz) and the gain had not moved.

Cause: the bench takes the loop phase with `cph`, which unwraps from the principal value at the lowest
frequency, 0.1 Hz. There the loop's phase lies within a fraction of a degree of 180, so a small change in the
DAC's load on `in` flipped the starting value from -180 to +180 degrees, and the whole curve, the crossover's
phase with it, sat one turn higher (259.9 instead of -100.1 degrees).

Fix: the bench shifts the unwrapped curve by whole turns so that the phase at the crossover lies between -360
and 0 degrees, and takes the margin from the shifted phase. The same runs now give 79.9, 82.6 and 78.3 degrees.
The curve written for the datasheet's plot is shifted with it.
