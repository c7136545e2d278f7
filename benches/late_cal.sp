Column channel: calibration started 50 ms after reset, pixel 0 at -3 nA
* CPU time of one run (signoff sim, 2026-12-20): 9.1 min at tt.
.include channel.spice

* The controller idles for 50 ms with some row addressed. A detector biased in that time would warm by
* about 2 K and read 4 nA high in frame 1. The detectors start at the substrate temperature, and the
* clock pauses for most of the idle time.
.param t_cal = 50m
.param t_pause = {10u*floor((t_cal - 200u)/10u)}
.param warm = 0
.param err0 = -3.00

.control
save v(out) v(vmid) v(strobe) v(row3) v(row2) v(row1) v(row0) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
* A 1 us step limit and a 1 Tohm shunt on every node, without which runs stalled on 'timestep too
* small' while out sat at a rail (doc/notes/column-timestep.md). trtol=1, without which the comparator's
* decisions within about 3 mV were wrong (doc/notes/column-decisions.md). reltol 1e-3 keeps the run short.
option reltol=1e-3 rshunt=1e12 trtol=1
tran 1u 66.99m 0 1u
write column.raw
.endc
.end
