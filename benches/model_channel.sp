Model bench: whole channel on transistors, two pixels a frame
* CPU time of one run (signoff sim of the model bench): about 1 min a corner.
* The model bench runs this deck with its own err0 and err1 and a controller compiled for two pixels, which
* it adds at the end as the d_cosim model column_ctrl. Seven frames of two slots end at 2.84 ms.
.include channel_core.spice
.include controller_cosim.spice

* serial port held low
rload load 0 5k
rsdi sdi 0 5k

* two slots a frame for the detectors' periodic steady state
.param t_frame = {2*t_slot}

.param t_stop = 2.84m
.csparam t_stop = {t_stop}

.control
save v(out) v(vmid) v(strobe) v(row3) v(row2) v(row1) v(row0) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
* the step control of the channel benches (benches/calibration_run.spice)
option reltol=1e-3 rshunt=1e12 trtol=1
tran 1u $&t_stop 0 1u
write model_channel.raw
.endc
.end
