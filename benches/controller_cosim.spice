* Controller in Icarus through d_cosim, with its output buffers and the strobe's time-step guard
* The including deck gives the d_cosim model column_ctrl, so that it can choose the compiled controller.

* bridges and controller
* d_cosim takes the module's inputs in their declared order, then its outputs, bus bits MSB first.
acontrol_in [clk rst_n cal dec load sdi] [clk_d rst_n_d cal_d dec_d load_d sdi_d] controller_in
.model controller_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
acontrol [clk_d rst_n_d cal_d dec_d load_d sdi_d]
+ [row3_d row2_d row1_d row0_d code5_d code4_d code3_d code2_d code1_d code0_d round_d reset_d strobe_d row_en_d done_d limit_d
+ sdo_d]
+ column_ctrl

* controller output buffers: 2 ns edges through 5 kohm, about a sg13g2_buf_1
adrive [row3_d row2_d row1_d row0_d code5_d code4_d code3_d code2_d code1_d code0_d round_d reset_d strobe_d row_en_d done_d limit_d
+ sdo_d]
+ [row3 row2 row1 row0 code5_b code4_b code3_b code2_b code1_b code0_b round_b reset_b strobe_b row_en done limit sdo_b]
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
rsdo sdo_b sdo 5k

* short steps around each strobe edge
.include strobe_steps.spice
xsteps strobe_d strobe_steps

