* Transient of the hold benches, from power-up to t_stop

.csparam t_stop = {t_stop}

.control
save v(out) v(vmid) v(strobe) v(row3) v(row2) v(row1) v(row0) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(done) v(clk) v(load) v(sdo)
* the step control of the channel benches (benches/calibration_run.spice)
option reltol=1e-3 rshunt=1e12 trtol=1
tran 1u $&t_stop 0 1u
write hold.raw
.endc
