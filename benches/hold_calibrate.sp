Shutterless hold: calibration at 27 C, then the 96 code bits shifted out through sdo
* Run by olari/hold.py with the kit's header at 27 C and the corner's process and supply. cal rises at
* 40 us, so frame 1 starts at 1.025 ms and done rises at the end of frame 7. load rises on the next falling
* clock edge and stays high for 96 clocks.
.param t_cal = 40u
.param t_scan = {5u + 10u*(floor((t_cal - 5u)/10u) + 1) + 980u}
.param t_load = {t_scan + 7*16*130u + 5u}
.param t_stop = {t_load + 965u}

.include hold.spice
vcal cal 0 pwl(0 0 {t_cal} 0 {t_cal + 2n} {vddd})
vload load_source 0 pwl(0 0 {t_load} 0 {t_load + 2n} {vddd} {t_load + 960u} {vddd} {t_load + 960.002u} 0)
vsdi sdi_source 0 0

.include hold_run.spice
.end
