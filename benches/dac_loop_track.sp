DAC reference loops driven by the tracking reference
* As benches/dac_loop.sp, with the DAC's reference from the tracking reference and its blind bolometer, whose
* cascoded copy leaves iref at a far higher impedance than the bench's source. The AC test current is
* added at iref.
.include track_blind.spice

* V_B, the blind bolometer and the tracking reference
vbias_source bias_source 0 0.2
rvbias bias_source vbias 10k
cvbias vbias 0 10p
xblind blind blind_string
xtrack blind vbias iref ibias vdd 0 track

* AC test current at iref
itest 0 iref dc 0 ac {nmos_ac}

.include dac_loop.spice
.end
