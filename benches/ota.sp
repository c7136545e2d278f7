CTIA loop gain and OTA gain in integration
* CPU time of one run (signoff sim, 2026-12-20): about 3 s a corner.

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vmid_source vmid_in 0 dc {vmid} ac 1
rmid vmid_in vmid 1k
cmid vmid 0 10p
ibias 0 ibias dc 200n
rbias ibias 0 1g
cbias ibias 0 1p
iref 0 iref dc 70.4n
rref iref 0 1g
cref iref 0 1p

* digital inputs held: integrating, strobe low, code 32, round 0
vlow low 0 0
vhigh high 0 {vdd}
rreset low reset 5k
rstrobe low strobe 5k
rcode5 high code5 5k
rcode4 low code4 5k
rcode3 low code3 5k
rcode2 low code2 5k
rcode1 low code1 5k
rcode0 low code0 5k
rround low round 5k

* column line
cline in 0 1p
rline in vmid 100meg noisy=0

* comparator and DAC schematics as loads
* signoff drops the subcircuit of a listed cell from these files, so the deck serves both the column
* configuration, where they are cells, and the ctia configuration, where they are not. In the column
* configuration ngspice warns that dac_sink, dac_source and dac_inv are defined twice, and keeps the
* first of two equal copies.
.include ../cells/comparator.spice
.include ../cells/dac.spice

* channel blocks
xctia in out vmid ibias reset vdd 0 ctia
xcomparator out vmid strobe dec vdd 0 comparator
xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd 0 dac
cwire out 0 20f
cdec dec 0 5f

* DC feedback for the operating point
* With reset open only the off switch spans Cint, so this inductor holds out at the
* summing node's level at DC. It is open at every frequency analysed (6e12 ohm at 1 Hz).
lfeedback out in 1e12

.control
op
ac dec 20 0.1 1g

* The stimulus sits on vmid, so vmid - in is the OTA's differential input.
* Loop gain T = v(in)/(vmid - in), OTA gain A = v(out)/(vmid - in)
let difference = v(vmid) - v(in)
let ota_gain = db(v(out)/difference)
let loop_gain = db(v(in)/difference)
let loop_phase = 180/pi*cph(v(in)/difference)
meas ac gain_db find ota_gain at=1
meas ac crossover when loop_gain=0 cross=last
meas ac phase_at_crossover find loop_phase at=crossover

* whole turns off the unwrapped phase
* cph unwraps from the principal value at 0.1 Hz, where the loop's phase lies near 180 degrees, so the curve
* can start a whole turn off and the margin read 360 degrees high. We shift the curve by whole turns so that
* the phase at the crossover lies in (-360, 0].
let turns = floor((phase_at_crossover + 360)/360)
let loop_phase = loop_phase - 360*turns
let margin = 180 + phase_at_crossover - 360*turns
echo pm_deg = $&margin

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ota_loop.txt loop_gain loop_phase ota_gain
.endc
.end
