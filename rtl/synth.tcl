# Controller to sg13g2 standard cells, for the transistor-level supply bench
# yosys -c rtl/synth.tcl, from the project's root; writes build/rtl/column_ctrl.synth.{v,json}

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/rtl/column_ctrl.synth

# cell views for check, then the controller with default parameters
read_liberty -lib $liberty
read_slang rtl/column_ctrl.sv
hierarchy -check -top column_ctrl

# generic synthesis and mapping
synth -top column_ctrl -flatten

dfflibmap -liberty $liberty

# One buffer drives every flop's clock pin. It stands for the clock tree, so that the clock's load
# is charged from the controller's own supply and not from the bench's clock source. clkbufmap
# sees the flops' clock pins only once they carry clkbuf_sink.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK
clkbufmap -buf sg13g2_buf_8 X:A
abc -liberty $liberty
opt_clean -purge

# constants from tie cells, ports without shared nets
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

tee -o $output.stat stat -liberty $liberty
write_verilog -noattr $output.v
write_json $output.json
