* Whole-channel testbench: power-up, controller in Icarus, bolometer array on the line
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

* controller
acontrol_in [clk rst_n cal dec] [clk_d rst_n_d cal_d dec_d] controller_in
.model controller_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
acontrol [clk_d rst_n_d cal_d dec_d]
+ [row3_d row2_d row1_d row0_d code5_d code4_d code3_d code2_d code1_d code0_d round_d reset_d strobe_d row_en_d done_d limit_d]
+ column_ctrl
.model column_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"]

* controller output buffers: 2 ns edges through 5 kohm, about a sg13g2_buf_1
adrive [row3_d row2_d row1_d row0_d code5_d code4_d code3_d code2_d code1_d code0_d round_d reset_d strobe_d row_en_d done_d limit_d]
+ [row3 row2 row1 row0 code5_b code4_b code3_b code2_b code1_b code0_b round_b reset_b strobe_b row_en done limit]
+ controller_out
.model controller_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
rcode5 code5_b code5 5k
rcode4 code4_b code4 5k
rcode3 code3_b code3 5k
rcode2 code2_b code2 5k
rcode1 code1_b code1 5k
rcode0 code0_b code0 5k
rround round_b round 5k
rreset reset_b reset 5k
rstrobe strobe_b strobe 5k

* short steps around each strobe edge
.include strobe_steps.spice
xsteps strobe_d strobe_steps

* the channel, its decision load and the array
xcolumn in out vmid ibias iref reset strobe dec code5 code4 code3 code2 code1 code0 round vdd 0 column
cdec dec 0 5f
* detectors start at their periodic steady state for the frame timing
.param warm = 1
xarray in vmid row3 row2 row1 row0 row_en bolometer_array t_scan={t_scan} warm={warm} vlogic={vddd}
