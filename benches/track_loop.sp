Tracking reference: loop gain and phase margin
* The loop is broken at blind by a series voltage source. On one side lie the cascode's drain and the
* amplifier's gate, both of high impedance, and on the other the blind string, so v(line)/v(blind) is
* the loop gain itself.
.include ../cells/track.spice
.include ../cells/dac.spice
.include track_blind.spice

* supply, mid-scale and V_B
vsupply vdd 0 {vdd}
vmid_source mid_source 0 {vmid}
rmid mid_source vmid 1k
cmid vmid 0 10p
vbias_source bias_source 0 0.2
rvbias bias_source vbias 10k
cvbias vbias 0 10p

* the CTIA's bias diode, carrying the channel's 200 nA
ibias_source 0 ibias 200n
xctia_bias ibias ibias 0 0 sg13_lv_nmos w=1u l=4u

* loop break
vbreak blind line dc 0 ac 1
xblind line blind_string
xtrack blind vbias track_out ibias vdd 0 track
viref track_out iref 0

* DAC at code 0, in held at vmid
vin in vmid 0
rcode5 code5 0 5k
rcode4 code4 0 5k
rcode3 code3 0 5k
rcode2 code2 0 5k
rcode1 code1 0 5k
rcode0 code0 0 5k
rround round 0 5k
xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd 0 dac

.control
op
ac dec 50 1 100meg
let loop = -v(line)/v(blind)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_db find loop_db at=1
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase at=ugf
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf/1e3
print pm_deg ugf_khz
.endc
.end
