* Calibration run of the channel benches, from power-up to t_stop

.param t_stop = 17.67m
.csparam t_stop = {t_stop}

.control
save v(out) v(vmid) v(strobe) v(row3) v(row2) v(row1) v(row0) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
* A 1 us step limit and a 1 Tohm shunt on every node, without which runs stalled on 'timestep too
* small' while out sat at a rail (doc/notes/column-timestep.md). trtol=1, without which the comparator's
* decisions within about 3 mV were wrong (doc/notes/column-decisions.md). reltol 1e-3 keeps the run short.
option reltol=1e-3 rshunt=1e12 trtol=1
tran 1u $&t_stop 0 1u
write column.raw
.endc
