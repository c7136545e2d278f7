* Whole-channel testbench: power-up, controller in Icarus, bolometer array on the line
.include channel_core.spice
.include controller_cosim.spice
.model column_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_ctrl.vvp"]
