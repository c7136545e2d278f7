Model bench: CTIA output at the end of integration for five input currents
* CPU time of one run (signoff sim of the model bench): 14 to 19 s a corner.
* Slots of the controller's timing (reset 20 us, integration 100 us, strobe 10 us) after the settle
* interval, with the DAC at code 32 and round on and the comparator firing at each strobe. The first slot
* only sets the reset memory. The input current changes in the middle of each reset, and out - vmid at each
* strobe gives the integrator gain and, with the DAC's current at code 32 from the model's DAC sweep, the
* output at zero net input.
.include power_up.spice

* slot timing, through bridges as from the controller
.param first = 980u
.param slot = 130u
.param slots = 6
.csparam stop = {first + slots*slot}
vreset_clock reset_clock 0 pulse({vddd} 0 {first + 20u} 1u 1u 109u {slot})
vstrobe_clock strobe_clock 0 pulse(0 {vddd} {first + 120u} 1u 1u 9u {slot})
aclock_in [reset_clock strobe_clock] [reset_d strobe_d] clock_in
.model clock_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
aclock_out [reset_d strobe_d] [reset_b strobe_b] clock_out
.model clock_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
rreset reset_b reset 5k
rstrobe strobe_b strobe 5k

* short steps around each strobe edge
.include strobe_steps.spice
xsteps strobe_d strobe_steps

* code 32 with round
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
rcode5 code_high code5 5k
rcode4 code_low code4 5k
rcode3 code_low code3 5k
rcode2 code_low code2 5k
rcode1 code_low code1 5k
rcode0 code_low code0 5k
rround code_high round 5k

* input current of each slot into in, in nA
.param current0 = 0
.param current1 = 1.6
.param current2 = -1.6
.param current3 = 0
.param current4 = 0.8
.param current5 = -0.8
.param change = {first + 10u}
iinput 0 in pwl(0 0
+ {change + 1*slot} 0 {change + 1*slot + 1u} {current1*1n}
+ {change + 2*slot} {current1*1n} {change + 2*slot + 1u} {current2*1n}
+ {change + 3*slot} {current2*1n} {change + 3*slot + 1u} {current3*1n}
+ {change + 4*slot} {current3*1n} {change + 4*slot + 1u} {current4*1n}
+ {change + 5*slot} {current4*1n} {change + 5*slot + 1u} {current5*1n})

* line of the array bench
rline in vmid 100meg noisy=0
cline in 0 1p

* the channel's blocks and wire loads, as in the column cell
xctia in out vmid ibias reset vdd 0 ctia
xcomparator out vmid strobe dec vdd 0 comparator
xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd 0 dac
xwin in 0 cparasitic c=8f
xwout out 0 cparasitic c=6f
xwmid vmid 0 cparasitic c=20f
xwdec dec 0 cparasitic c=4f
xwstrobe strobe 0 cparasitic c=4f
cdec dec 0 5f

.control
save v(out) v(vmid) v(strobe)
* the step control of the channel benches (benches/calibration_run.spice)
option reltol=1e-3 rshunt=1e12 trtol=1
tran 1u $&stop 0 1u
write model_ctia.raw
.endc
.end
