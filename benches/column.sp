Column channel: calibration of 16 pixels from power-up
* CPU time of one run (signoff sim, 2026-12-20, extracted core): about 6 min at each corner alone, up to
* 10 min of wall time on a loaded machine.
.include channel.spice
.include calibration_run.spice
.end
