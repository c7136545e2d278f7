DAC settling after power-up, reference from the bench
.include power_up.spice
.include dac_settle.spice
.end
