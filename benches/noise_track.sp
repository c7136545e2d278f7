Integrator output noise over one integration, at both end codes, DAC reference from the tracking reference
.include ../cells/column.spice

.include track_blind.spice

* V_B, the blind string without its own noise, and the tracking reference
* blind_noisy = 1 puts the string's thermal noise in, for its share in the datasheet.
.param blind_noisy = 0
vbias_source bias_source 0 0.2
rvbias bias_source vbias 10k
cvbias vbias 0 10p
xblind blind blind_string noisy={blind_noisy}
xtrack blind vbias iref ibias vdd 0 track

.include noise_channel.spice
.end
