Shutterless hold: the codes loaded back after power-up, then one readout frame
* Run by olari/hold.py at the corner's other temperature, which appends the sdi source with the code file's
* 96 bits, one each 10 us from 30 us. load is high from 30 us for 96 clocks, and the readout frame starts on
* the rising clock edge after it falls.
.param t_load = 30u
.param t_scan = {t_load + 965u}
.param t_stop = {t_scan + 16*130u + 5u}

.include hold.spice
vcal cal 0 0
vload load_source 0 pwl(0 0 {t_load} 0 {t_load + 2n} {vddd} {t_load + 960u} {vddd} {t_load + 960.002u} 0)

.include hold_run.spice
.end
