# Comparator SR latch loading

The NAND SR latch first took `outn` and `outp` directly. A NAND input is not a fixed load, because whether the series NMOS below it conducts depends on the stored state. The StrongARM output on one side was therefore loaded differently from the other according to the last decision. The comparator bench read -0.56 mV at tt, +0.34 mV at slow and +0.73 mV at fast (`--samples 0`), against 0.01 to 0.03 mV with equal loads. Each output now drives one inverter of the same size, and a second inverter restores the polarity for the latch, so the StrongARM sees the same load on both sides whatever the latch holds.
