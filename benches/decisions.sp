Comparator decisions in the channel, CTIA output stepped across the threshold
* One 15 us slot a decision: reset 3 us, integration 10 us until the strobe, strobe 2 us. The current at
* in steps by 0.04 nA a slot, so out - vmid at the strobe steps by about 0.1 mV from -5 to +5 mV around
* the point where the net current is zero. A first, one-slot run finds that point, since the DAC's
* mid-point error moves it by up to 9 mV over the corners.
.include ../cells/column.spice

* supply and references at their final values, so that the run starts from an operating point with the
* DAC settled (its start-up from power-up takes about 1 ms, doc/notes/dac-settle-interval.md)
vsupply vdd 0 {vdd}
vmid_source vmid_source 0 {vmid}
rmid vmid_source vmid 1k
cmid vmid 0 10p
ibias_source 0 ibias 200n
rbias ibias 0 1g
cbias ibias 0 1p
iref_source 0 iref 70.4n
rref iref 0 1g
cref iref 0 1p

* slot timing, through bridges as from the controller
.param slot = 15u
.param first = 20u
.param slots = 101
.csparam stop = {first + slots*slot}
vreset_clock reset_clock 0 pulse({vddd} 0 {first} 1u 1u 11u {slot})
vstrobe_clock strobe_clock 0 pulse(0 {vddd} {first + 10u} 1u 1u 1u {slot})
aclock_in [reset_clock strobe_clock] [reset_d strobe_d] clock_in
.model clock_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
aclock_out [reset_d strobe_d] [reset_b strobe_b] clock_out
.model clock_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
rreset reset_b reset 5k
rstrobe strobe_b strobe 5k

* short steps around each strobe edge
.include strobe_steps.spice
xsteps strobe_d strobe_steps

* code 32 with round, so the DAC's net current is zero but for its mid-point error
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rcode5 code_high code5 5k
rcode4 code_low code4 5k
rcode3 code_low code3 5k
rcode2 code_low code2 5k
rcode1 code_low code1 5k
rcode0 code_low code0 5k
rround code_high round 5k

* line and the stepped input current, changed in the middle of each reset
* out - vmid at the strobe of slot k is balance - gain*i, and i is set so that it is sweep_start + k*0.1 mV.
.param gain = {10u/4p}
.param sweep_start = -5m
.csparam sweep_start = {sweep_start}
.param balance = 0
.param first_step = {first + 13.5u}
rline in vmid 100meg noisy=0
cline in 0 1p
binput 0 in i = {(balance - (sweep_start + 0.1m*max(0, floor((time - first_step)/slot) + 1)))/gain}

xcolumn in out vmid ibias iref reset strobe dec code5 code4 code3 code2 code1 code0 round vdd 0 column
cdec dec 0 5f

.csparam first_strobe = {first + 10.5u}
.csparam first_stop = {first + slot}

.control
save v(out) v(vmid) v(strobe) v(dec)
* the step control of the channel benches (benches/calibration_run.spice)
option reltol=1e-3 rshunt=1e12 trtol=1

* balance point: the first slot's out - vmid is balance + sweep_start
tran 1u $&first_stop 0 1u
let difference = v(out) - v(vmid)
meas tran first_input find difference at=$&first_strobe
let start = $&sweep_start
let found = first_input - start
let found_mv = found*1e3
echo balance_mv = $&found_mv
alterparam balance = $&found
reset

tran 1u $&stop 0 1u
write decisions.raw
.endc
.end
