DAC code sweep into vmid
* CPU time of one run (signoff sim, 2026-12-20): about 8 s a corner or mismatch sample.

* reference current
iref 0 iref 70.4n
rref iref 0 1g
cref iref 0 1p

* bias line, as the CTIA's bias diode sets it
ibias_source 0 ibias 200n
xbias_diode ibias ibias 0 0 sg13_lv_nmos w=1u l=4u

.include dac_sweep.spice
.end
