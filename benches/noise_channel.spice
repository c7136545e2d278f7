* Integrator noise bench: the channel at both end codes, integrating and in reset, with the DAC's reference
* supplied by the deck that includes this file

.param allbits = 0
.param resetting = 0

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vmid_source vmid_source 0 {vmid}
rmid vmid_source vmid 1k
cmid vmid 0 10p
ibias_source 0 ibias 200n
rbias ibias 0 1g
cbias ibias 0 1p

* end codes, round off, strobe low
vcode code_source 0 {allbits*vdd}
rcode5 code_source code5 5k
rcode4 code_source code4 5k
rcode3 code_source code3 5k
rcode2 code_source code2 5k
rcode1 code_source code1 5k
rcode0 code_source code0 5k
vlow low 0 0
rround low round 5k
rstrobe low strobe 5k
vreset reset_source 0 {resetting*vdd}
rreset reset_source reset 5k

xcolumn in out vmid ibias iref reset strobe dec code5 code4 code3 code2 code1 code0 round vdd 0 column
cdec dec 0 5f

* line, with a noiseless detector current that cancels the DAC's
rline in vmid 100meg noisy=0
cline in 0 1p
iin 0 in dc {-(31.5 - 63*allbits)*70.4n/64} ac 1

* Bench-only loop closure at DC (design review R6). It is open above a few uHz,
* so the spectra see the integrator alone.
* With reset closed we take the noise across Cint, which is the charge left when the switch opens. The
* OTA's own noise moves in and out together there, and the integrating runs count it.
lclose out in 1e12

.options sparse
.control
* The trailing 1 keeps every device's spectrum in the integrating runs, for the breakdown by device group.
noise v(out) iin dec 20 0.1 1g 1
setplot noise1
write noise_code0.raw all
alterparam resetting = 1
reset
noise v(out,in) iin dec 20 0.1 1g
setplot noise3
write reset_code0.raw frequency inoise_spectrum onoise_spectrum
alterparam allbits = 1
alterparam resetting = 0
reset
noise v(out) iin dec 20 0.1 1g 1
setplot noise5
write noise_code63.raw all
alterparam resetting = 1
reset
noise v(out,in) iin dec 20 0.1 1g
setplot noise7
write reset_code63.raw frequency inoise_spectrum onoise_spectrum
.endc
