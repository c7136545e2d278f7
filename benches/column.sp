Column channel: calibration of 16 pixels from power-up
.include channel.spice

.control
save v(out) v(vmid) v(strobe) v(row3) v(row2) v(row1) v(row0) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
option reltol=1e-3
tran 1u 17.03m 0 1u
write column.raw
.endc
.end
