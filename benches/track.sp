Tracking reference: iref against V_B/R_blind, into the DAC and into vmid
* Run by olari/track.py at 0, 27 and 70 C, with the kit's header and the cells in front of these lines.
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

* reference into the DAC, with its own supply ammeter
vblind blind blind_line 0
xblind blind_line blind_string
vtrack_supply vdd vdd_track 0
xtrack blind vbias track_out ibias vdd_track 0 track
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

* second reference, its output held at vmid by the ammeter
vblind_vmid blind_vmid blind_vmid_line 0
xblind_vmid blind_vmid_line blind_string
xtrack_vmid blind_vmid vbias iref_vmid ibias vdd 0 track
vhold iref_vmid vmid dc 0 ac 1

.control
op
let iref_dac_na = i(viref)*1e9
let iref_vmid_na = i(vhold)*1e9
let blind_na = i(vblind)*1e9
let blind_v = v(blind)
let blind_vmid_na = i(vblind_vmid)*1e9
let blind_vmid_v = v(blind_vmid)
let supply_na = i(vtrack_supply)*1e9
let iref_v = v(iref)
print iref_dac_na iref_vmid_na blind_na blind_v blind_vmid_na blind_vmid_v supply_na iref_v

* output admittance of the copy at iref, from 1 V of AC at its drain
ac dec 1 10 100k
let output_current = -i(vhold)
let conductance_ns = real(output_current[0])*1e9
let capacitance_ff = imag(output_current[4])/(2*pi*100e3)*1e15
print conductance_ns capacitance_ff
.endc
.end
