Tracking reference: start-up from power-up into the DAC
.include ../cells/track.spice
.include ../cells/dac.spice
.include track_blind.spice

* supply, mid-scale, V_B and the bias current ramp from zero together
vsupply vdd 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd}
+ 3u {0.3*vdd} 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd}
+ 6.5u {0.65*vdd} 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd}
+ 10u {vdd})
vmid_source mid_source 0 pwl(0 0 10u {vmid})
rmid mid_source vmid 1k
cmid vmid 0 10p
vbias_source bias_source 0 pwl(0 0 10u 0.2)
rvbias bias_source vbias 10k
cvbias vbias 0 10p

* the CTIA's bias diode, carrying the channel's 200 nA
ibias_source 0 ibias pwl(0 0 10u 200n)
rbias ibias 0 1g
cbias ibias 0 1p
xctia_bias ibias ibias 0 0 sg13_lv_nmos w=1u l=4u

* reference into the DAC
vblind blind blind_line 0
xblind blind_line blind_string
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
save i(viref) i(vblind) v(blind)
tran 0.1u 500u 0 1u

* settled value, and the last time iref left the band of 1 % around it
meas tran final avg i(viref) from=450u to=500u
meas tran blind_current avg i(vblind) from=450u to=500u
meas tran blind_voltage avg v(blind) from=450u to=500u
let deviation = abs(i(viref)/final - 1)
meas tran settle when deviation=0.01 cross=last
let settle_us = settle*1e6
* iref is two copies of the blind current
let final_error_pct = (final/(2*blind_current*0.2/blind_voltage) - 1)*100
print settle_us final_error_pct
.endc
.end
