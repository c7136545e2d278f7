DAC settling after power-up, reference from the tracking reference, as in the shutterless hold mode
.include supply_ramp.spice
.include track_blind.spice

* V_B, the blind string and the tracking reference
vbias_source bias_source 0 pwl(0 0 10u 0.2)
rvbias bias_source vbias 10k
cvbias vbias 0 10p
xblind blind blind_string
xtrack blind vbias iref ibias vdd 0 track

.include dac_settle.spice
.end
