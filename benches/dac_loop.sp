DAC reference loop: closed-loop response from iref to the gate line
* The reference loop (reference sinks, follower, gate line, rhigh and cap_cmim compensation) lies inside
* the cell, so we drive it from its own input. The gate line's response to an AC current at iref peaks
* where the loop's phase margin is small. The output current is no measure of it, since it is the
* difference of the NMOS array and the PMOS fixed source, whose gate lines settle at different rates.

* supply and mid-scale
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmidsrc midsrc 0 {vmid}
rmid midsrc vmid 1k
cmid vmid 0 10p

* summing node held at vmid through the ammeter
vammeter in vmid 0
cline in 0 1p

* reference current with the AC stimulus
iref 0 iref dc 35.2n ac 1
rref iref 0 1g
cref iref 0 1p

* code 63, round off
vhigh high 0 {vdd}
vlow low 0 0
rcode5 high code5 5k
rcode4 high code4 5k
rcode3 high code3 5k
rcode2 high code2 5k
rcode1 high code1 5k
rcode0 high code0 5k
rround low round 5k

xdac in vmid iref code5 code4 code3 code2 code1 code0 round vdd 0 dac

.control
op
ac dec 50 1 100meg
let gate = db(v(xdac.gn))
meas ac gate_dc find gate at=1
meas ac gate_peak max gate
let peaking_db = gate_peak - gate_dc
echo peaking_db = $&peaking_db
.endc
.end
