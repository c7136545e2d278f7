# Comparator kickback and the sampled inputs

The first cut of the StrongARM had the input-pair gates tied straight to `inp` and `inn`. When the tail turns on, the pair's channels and overlaps draw the same charge from both pins, but the pins do not look alike at nanosecond scale. `inp` sees Cint in series with the column line (about 0.8 pF, since the OTA cannot respond within a decision) and `inn` sees the 10 pF on vmid, so `inp` moved about ten times further and the comparator bench read a systematic offset of 2.7 mV at tt, 2.6 mV at slow and 2.5 mV at fast (`--samples 0`, final sizes otherwise). We now sample the inputs with transmission gates that open two inverter delays before the tail turns on, so the kickback stays on the floating gates and is the same on both sides, and the same runs read 0.01 to 0.03 mV. Floating gates follow the tail node down, which cut the gain ahead of the latch. In the comparator bench at tt, a 10 mV source at the gate of `xmlatch1n` moved the threshold by 2.33 mV without hold capacitors and by 1.03 mV with a 2 um by 4 um MOS capacitor on each gate. The gates reconnect when strobe falls, which is also where the next reset starts, and the returning charge steps `inp` by 5.4 mV at tt and 11.5 mV at fast in a scratch deck with the bench's source impedances.
