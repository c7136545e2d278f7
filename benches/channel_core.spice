* Whole-channel testbench without its controller: power-up, channel, bolometer array on the line
.include ../cells/column.spice
.include pixels.spice
.include array.spice

* clock, reset and calibration start
* The clock reaches only the controller, so its edges are 1 us long. Each sharp edge would restart the
* analog timestep and double the run time. cal is seen two clock edges after it rises, and frame 1 starts
* 32 settle clocks later, at t_scan.
.param t_cal = 40u
.param t_scan = {5u + 10u*(floor((t_cal - 5u)/10u) + 1) + 340u}

* A long idle run may hold the clock low after n_early clocks for t_pause, a multiple of 10 us, because
* every clock edge costs analog time steps and the idle controller holds its outputs.
.param n_early = 10
.param t_pause = 0

* supply and references
.include power_up.spice

vclock clk clk_late pulse(0 {vddd} 4.5u 1u 1u 4u 10u {n_early})
vclock_late clk_late 0 pulse(0 {vddd} {4.5u + n_early*10u + t_pause} 1u 1u 4u 10u)
vrst rst_n 0 pwl(0 0 20u 0 20.002u {vddd})
vcal cal 0 pwl(0 0 {t_cal} 0 {t_cal + 2n} {vddd})

* the channel, its decision load and the array
xcolumn in out vmid ibias iref reset strobe dec code5 code4 code3 code2 code1 code0 round vdd 0 column
cdec dec 0 5f
* detectors start at their periodic steady state for the frame timing
.param warm = 1
xarray in vmid row3 row2 row1 row0 row_en bolometer_array t_scan={t_scan} warm={warm} vlogic={vddd}
