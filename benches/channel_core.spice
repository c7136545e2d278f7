* Whole-channel testbench without its controller: power-up, channel, bolometer array on the line
.include ../cells/column.spice
.include pixels.spice
.include array.spice

* clock, reset and calibration start
* cal is seen two clock edges after it rises, and frame 1 starts 96 settle clocks later, at t_scan.
.param t_cal = 40u
.param t_scan = {5u + 10u*(floor((t_cal - 5u)/10u) + 1) + 980u}

* supply and references
.include power_up.spice
.include clock.spice
vcal cal 0 pwl(0 0 {t_cal} 0 {t_cal + 2n} {vddd})

* the channel, its decision load and the array
xcolumn in out vmid ibias iref reset strobe dec code5 code4 code3 code2 code1 code0 round vdd 0 column
cdec dec 0 5f
* detectors start at their periodic steady state for the frame timing
.param warm = 1
xarray in vmid row3 row2 row1 row0 row_en bolometer_array t_scan={t_scan} warm={warm} vlogic={vddd}
