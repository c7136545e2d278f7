DAC code sweep into vmid with the tracking reference and its blind bolometer
* Run by olari/drift.py at 27 C and at the corner's temperature and supply ends.
.include track_blind.spice

* V_B, the blind bolometer and the tracking reference
vbias_source bias_source 0 0.2
rvbias bias_source vbias 10k
cvbias vbias 0 10p
xblind blind blind_string
xtrack blind vbias iref ibias vdd 0 track

* bias line, as the CTIA's bias diode sets it
ibias_source 0 ibias 200n
xbias_diode ibias ibias 0 0 sg13_lv_nmos w=1u l=4u

.include dac_sweep.spice
.end
