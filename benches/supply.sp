Column channel: supply current over two slots of the first frame
* CPU time of one run (signoff sim, 2026-12-20): about 17 s at tt.
.include channel.spice

* The controller runs in Icarus here, so its own current (about 0.55 uA at 100 kHz, design review R7)
* is not in the figure. The bench therefore prints the analog blocks' share as analog_ua and no
* current_ua, so that the supply rows stay unmeasured and pending until the controller is on the kit's
* standard cells in this deck.
.control
save i(vsupply) v(strobe)
* A 1 us step limit and a 1 Tohm shunt on every node, without which runs stalled on 'timestep too
* small' while out sat at a rail (doc/notes/column-timestep.md). trtol=1, without which the comparator's
* decisions within about 3 mV were wrong (doc/notes/column-decisions.md). reltol 1e-3 keeps the run short.
option reltol=1e-3 rshunt=1e12 trtol=1
tran 1u 0.655m 0 1u
meas tran current_avg avg i(vsupply) from=385u to=645u
let analog_ua = -current_avg*1e6
print analog_ua
.endc
.end
