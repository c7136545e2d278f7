# Column controller: 100 kHz column clock
current_design column_ctrl

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set data_inputs [list [get_ports rst_n] [get_ports cal] [get_ports dec]]
set serial_inputs [list [get_ports load] [get_ports sdi]]
set channel_outputs [get_ports {row* code* round reset strobe done limit}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $serial_inputs
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Inputs come from logic on the same clock, and dec from the comparator a few ns after strobe. Each input
# may arrive a fifth of the period late, and each output must settle within a fifth of the period, well
# inside the 2-clock reset phase in which row and code change.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay -max $io_delay -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_output_delay -max $io_delay -clock clk $channel_outputs
set_output_delay -min 0 -clock clk $channel_outputs

# The reader of the code port changes load and sdi and samples sdo on the falling edge, so these delays
# count from the falling edge and leave half a period for the paths through the port.
set_input_delay -max $io_delay -clock clk -clock_fall $serial_inputs
set_input_delay -min 0 -clock clk -clock_fall $serial_inputs
set_output_delay -max $io_delay -clock clk -clock_fall [get_ports sdo]
set_output_delay -min 0 -clock clk -clock_fall [get_ports sdo]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
