Column channel: supply current over two slots of the first frame
.include channel.spice

* The controller runs in Icarus here, so its own current is not in the figure.
.control
save i(vsupply) v(strobe)
option reltol=1e-3
tran 1u 0.655m 0 1u
meas tran current_avg avg i(vsupply) from=385u to=645u
let current_ua = -current_avg*1e6
print current_ua
.endc
.end
