# OTA bias loop with a zero-current state

The first `column` runs that reached the end at slow (signoff sim, slow corner) left pixels 0 to 4 at code 32 with
out at the upper rail, 527 mV from vmid. In frame 1 the CTIA's output had sat at the lower rail through each
reset of the first five slots, so their first decisions were wrong. A scratch deck of the column at slow, with
reset held from power-up, showed out at 0.11 V after 50 us and 0.28 V after 200 us, reaching vmid (0.54 V) only
after about 1 ms: the OTA did not drive its output, and the node rose through the 100 Mohm line alone.

Cause: the PMOS mirror that feeds the NMOS cascode line (xmb4) took its gate from pbias, and pbias's own leg is
cascoded by that line (xmb1c). With no current in either, each holds the other off, and only leakage, least at
0 C, moves the loop out of that state. The 320 us settle interval of the controller, sized for the DAC's gate
line (design review R2), is too short for it.

Fix: xmb4 now mirrors a PMOS diode (xmb6) fed from ibias by an uncascoded NMOS (xmb5, 0.45/4, about 90 nA), so
the cascode line depends on ibias alone and the loop is open. In the same scratch deck out is within 2 mV of vmid
50 us after power-up. The `ota` bench after the change: gain 70.3, 70.6, 69.4 dB and phase margin 79.1, 81.9,
77.1 degrees at tt, slow and fast (signoff sim of the ota bench).
