Column channel: calibration started 50 ms after reset, pixel 0 at -3 nA
* CPU time of one run (signoff sim, 2026-12-20): 9.1 min at tt.
.include channel.spice

* The controller idles for 50 ms with some row addressed. A detector biased in that time would warm by
* about 2 K and read 4 nA high in frame 1. The detectors start at the substrate temperature, and the
* clock pauses for most of the idle time.
.param t_cal = 50m
.param t_pause = {10u*floor((t_cal - 200u)/10u)}
.param warm = 0
.param err0 = -3.00

.include calibration_run.spice
.param t_stop = 67.63m
.end
