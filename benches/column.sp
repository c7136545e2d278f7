Column channel: calibration of 16 pixels from power-up
* CPU time of one run (signoff sim, 2026-12-20): 6.5 min at tt, 6.3 min at fast; at slow the run stops
* after 4.4 min (doc/notes/column-slow-stall.md).
.include channel.spice
.include calibration_run.spice
.end
