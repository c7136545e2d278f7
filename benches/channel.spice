* Whole-channel testbench: power-up, controller in Icarus, bolometer array on the line
.include channel_core.spice
.include controller_cosim.spice

* serial port held low
rload load 0 5k
rsdi sdi 0 5k

.model column_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"]
