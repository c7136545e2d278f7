DAC start-up: the trim of the first trial after power-up against its settled value
* The supply and both references ramp from zero as in the channel benches, with the DAC at code 32 and round
* on, the trial of frame 1. With cal at 40 us the first integration runs from 1.045 to 1.145 ms (settle
* interval of 96 clocks, then 2 clocks of reset). We compare the current averaged over it with the same
* average 2 ms later.
.include power_up.spice

* the CTIA's bias diode on the bias line
xbias_diode ibias ibias 0 0 sg13_lv_nmos w=1u l=4u

* summing node held at vmid through the ammeter
vammeter in vmid 0
cline in 0 1p

* code 32, round on
rcode5 vdd code5 5k
rcode4 code4 0 5k
rcode3 code3 0 5k
rcode2 code2 0 5k
rcode1 code1 0 5k
rcode0 code0 0 5k
rround vdd round 5k

xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd 0 dac

.control
save i(vammeter)
tran 1u 3.2m 0 1u
meas tran first avg i(vammeter) from=1.045m to=1.145m
meas tran settled avg i(vammeter) from=3.045m to=3.145m
let start_error_na = abs(first - settled)*1e9
echo start_error_na = $&start_error_na
.endc
.end
