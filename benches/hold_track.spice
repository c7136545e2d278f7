* DAC reference of the hold benches: the tracking reference and its blind bolometer string
xblind blind blind_string
xtrack blind vbias iref ibias vdd 0 track
