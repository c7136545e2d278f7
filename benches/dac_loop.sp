DAC reference loops: closed-loop response of each gate line to a current at its reference drain
* Both loops (NMOS reference with its sense pair and gate line, PMOS reference with its own) lie inside the
* cell, so we drive each from its reference drain: iref for the NMOS loop, a test current into the PMOS
* reference's drain for the PMOS loop. A gate line's response peaks where its loop's phase margin is
* small. The output current is no measure of it, since it is the difference of the NMOS array and the
* PMOS fixed source, whose gate lines settle at different rates.

* reference current with the AC stimulus
iref 0 iref dc 70.4n ac {nmos_ac}
rref iref 0 1g
cref iref 0 1p

.include dac_loop.spice
.end
