* DAC reference loops: supply, code 63, the test currents and both AC runs; the deck drives iref

* supply and mid-scale
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmidsrc midsrc 0 {vmid}
rmid midsrc vmid 1k
cmid vmid 0 10p

* summing node held at vmid through the ammeter
vammeter in vmid 0
cline in 0 1p

* bias line, as the CTIA's bias diode sets it
ibias_source 0 ibias 200n
xbias_diode ibias ibias 0 0 sg13_lv_nmos w=1u l=4u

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

* test current into the PMOS reference's drain
iprobe 0 xdac.pref dc 0 ac {pmos_ac}
.param nmos_ac = 1
.param pmos_ac = 0

xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd 0 dac

.control
op
ac dec 50 1 100meg
let gate = db(v(xdac.gn))
meas ac gate_dc find gate at=1
meas ac gate_peak max gate
let nmos_peaking_db = gate_peak - gate_dc
* kept as a variable, since the second analysis makes a new plot
set nmos_peaking = $&nmos_peaking_db
echo nmos_peaking_db = $&nmos_peaking_db

alterparam nmos_ac = 0
alterparam pmos_ac = 1
reset
op
ac dec 50 1 100meg
let gatep = db(v(xdac.gp))
meas ac gatep_dc find gatep at=1
meas ac gatep_peak max gatep
let pmos_peaking_db = gatep_peak - gatep_dc
echo pmos_peaking_db = $&pmos_peaking_db

* the worse of the two loops
let peaking_db = $nmos_peaking
if pmos_peaking_db > $nmos_peaking
  let peaking_db = pmos_peaking_db
end
echo peaking_db = $&peaking_db
.endc
