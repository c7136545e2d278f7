# DAC bias loop ringing and power-up settling

The reference loop (reference sinks, follower, gate line) was first compensated with 5 pF straight from the reference drain to the gate line. A scratch ac deck at tt showed 1.32 times peaking near 10 kHz from iref to the gate line, and a scratch power-up deck (supply, vmid, iref and codes ramped from zero in 10 us) left the code-0 current 0.29 LSB short at 200 us. With 10 pF the peaking fell to 1.07, but the start got slower, because iref alone has to charge that capacitor to the follower's Vgs, and the output was still 29.7 LSB short at 100 us. The loop now has 1.9 Mohm of rhigh in series with 3.2 pF. The zero from the resistor gives 1.22 times peaking near 13 kHz with the smaller capacitor (scratch ac deck at tt). In the same power-up deck the code-0 and code-63 currents come within 0.05 LSB of their final values after 237 to 254 us at tt, slow and fast, and within 0.007 LSB at 320 us, when the controller starts. That is inside the settle interval but well beyond the 0.1 ms that one gate-line time constant suggests, mostly because the PMOS bias line must slew about 0.5 V on its gate capacitance.
