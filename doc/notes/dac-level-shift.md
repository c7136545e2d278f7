# DAC reference drain below the gate line at the fast corner

The follower that lifts the reference drain above the gate line was first a wide, short device (W = 10 um, L = 1 um), chosen to keep the drain swing small at power-up. At ff and 70 C its threshold is so low that it carried the 35 nA leg current with a negative Vgs. A scratch operating point at the fast corner put the reference drain at 0.102 V, below the 0.125 V gate line, so the reference sat deeper in triode than a plain diode would. The dac bench at the fast corner gave an LSB of 1.176 nA against 1.10 nA at tt. We changed the follower to W = 1 um, L = 2 um. Scratch operating points then put the reference drain at 0.218, 0.398 and 0.551 V at fast, tt and slow, and the dac bench gave an LSB of 1.108 nA at the fast corner.
