Column channel: calibration of 16 pixels that sit within 0.1 nA of decision thresholds
.include channel.spice
.include pixels_near.spice
.include calibration_run.spice
.end
