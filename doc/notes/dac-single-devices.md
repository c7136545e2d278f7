# DAC units as single long devices

The first DAC drew each NMOS unit as 13 series segments of 0.4 um by 10 um and each PMOS unit as 20 segments of
0.15 um by 10 um, with one instance for every unit, about 1,000 devices in all. The whole-channel run at tt then
cost about 31 ms of CPU a time point. A 0.655 ms supply run took 190 CPU seconds, so the 17 ms `column` run
would have taken over an hour. Each bit is now one instance with m = 2^k, whose mismatch the kit scales by
1/sqrt(m) as for independent units. Even so, a scratch `column` run at tt with the segmented stacks took 18 CPU
minutes. The units are now single devices with the same W/L and gate area (NMOS 0.4 um by 130 um, PMOS 0.15 um
by 200 um), which cut the `dac` bench from 150 to 9 CPU seconds and the `column` run at tt to 6.5 CPU minutes.

Single devices do not carry the halo implants of 13 or 20 segments, so their currents differ from the stacks'.
The LSB at tt moved from 1.094 to 1.130 nA, and the array's mid-point fell 1.7 to 4.6 nA below zero over the
corners, because the PMOS bias line's gate current now takes a larger share. Three extra units in the fixed
source restore it (`dac` bench at slow, tt and fast: spans of 34.1, 35.0 and 34.4 nA). The worst DNL of the 30
mismatch samples at tt rose from 0.249 to 0.444 LSB, still inside the 0.5 LSB row. Note that the kit's models
are fitted on shorter devices, so lengths of 130 and 200 um are an extrapolation.
