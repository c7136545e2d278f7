Column channel: one slot of frame 1 with the controller on standard cells, for the supply bench
* The supply bench (olari.supply) runs this deck once for each slot, with the controller's netlist and the
* flops' states at the slot's start written into its run folder.
.include ../cells/column.spice
.include pixels.spice
.include array.spice

* The channel starts from its operating point with the controller unpowered. The controller's supply then
* ramps in 10 us, and bench-only preset currents in its flops start it in the state it has 1 us after the edge
* that opens the slot (clock high). It holds that state with the clock stopped while the channel settles,
* and the slot runs for 13 clocks from t_window. The channel benches reach the same state through 36 clocks of
* reset and settle interval, which the standard cells would make too slow to simulate, and an operating point
* of the standard cells themselves did not converge (doc/notes/supply-transistor-controller.md).
.param t_window = 70u
.param t_frame_start = {t_window - 1u}

* supply and references, settled
vsupply vdd 0 {vdd}
vmid_source vmid_source 0 {vmid}
rmid vmid_source vmid 1k
cmid vmid 0 10p
ibias_source 0 ibias 200n
rbias ibias 0 1g
cbias ibias 0 1p
iref_source 0 iref 70.4n
rref iref 0 1g
cref iref 0 1p

* controller supply and inputs, ramping together in 0.5 us segments, as the bench supply of the channel
* benches, whose breakpoints keep the steps short while the latches first regenerate
vcontroller vdd_controller 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.10*vdd} 1.5u {0.15*vdd} 2u {0.20*vdd} 2.5u {0.25*vdd} 3u {0.30*vdd} 3.5u {0.35*vdd} 4u {0.40*vdd} 4.5u {0.45*vdd} 5u {0.50*vdd} 5.5u {0.55*vdd} 6u {0.60*vdd} 6.5u {0.65*vdd} 7u {0.70*vdd} 7.5u {0.75*vdd} 8u {0.80*vdd} 8.5u {0.85*vdd} 9u {0.90*vdd} 9.5u {0.95*vdd} 10u {1.00*vdd})
vclock_hold clock_hold 0 pwl(0 0 0.5u {0.05*vddd} 1u {0.10*vddd} 1.5u {0.15*vddd} 2u {0.20*vddd} 2.5u {0.25*vddd} 3u {0.30*vddd} 3.5u {0.35*vddd} 4u {0.40*vddd} 4.5u {0.45*vddd} 5u {0.50*vddd} 5.5u {0.55*vddd} 6u {0.60*vddd} 6.5u {0.65*vddd} 7u {0.70*vddd} 7.5u {0.75*vddd} 8u {0.80*vddd} 8.5u {0.85*vddd} 9u {0.90*vddd} 9.5u {0.95*vddd} 10u {1.00*vddd} {t_window + 4u} {vddd} {t_window + 4.002u} 0)
vclock_run clock_source clock_hold pulse(0 {vddd} {t_window + 9u} 2n 2n 5u 10u)
rclock clock_source clk 5k
vrst rst_n 0 pwl(0 0 0.5u {0.05*vddd} 1u {0.10*vddd} 1.5u {0.15*vddd} 2u {0.20*vddd} 2.5u {0.25*vddd} 3u {0.30*vddd} 3.5u {0.35*vddd} 4u {0.40*vddd} 4.5u {0.45*vddd} 5u {0.50*vddd} 5.5u {0.55*vddd} 6u {0.60*vddd} 6.5u {0.65*vddd} 7u {0.70*vddd} 7.5u {0.75*vddd} 8u {0.80*vddd} 8.5u {0.85*vddd} 9u {0.90*vddd} 9.5u {0.95*vddd} 10u {1.00*vddd})
vcal cal 0 pwl(0 0 0.5u {0.05*vddd} 1u {0.10*vddd} 1.5u {0.15*vddd} 2u {0.20*vddd} 2.5u {0.25*vddd} 3u {0.30*vddd} 3.5u {0.35*vddd} 4u {0.40*vddd} 4.5u {0.45*vddd} 5u {0.50*vddd} 5.5u {0.55*vddd} 6u {0.60*vddd} 6.5u {0.65*vddd} 7u {0.70*vddd} 7.5u {0.75*vddd} 8u {0.80*vddd} 8.5u {0.85*vddd} 9u {0.90*vddd} 9.5u {0.95*vddd} 10u {1.00*vddd})

* serial port held low
rload load 0 5k
rsdi sdi 0 5k

xcontroller clk rst_n cal dec load sdi row3 row2 row1 row0 code5 code4 code3 code2 code1 code0 round
+ reset strobe row_en done limit sdo vdd_controller 0 column_ctrl

* channel, decision load, array
xcolumn in out vmid ibias iref reset strobe dec code5 code4 code3 code2 code1 code0 round vdd 0 column
cdec dec 0 5f
xarray in vmid row3 row2 row1 row0 row_en bolometer_array t_scan={t_frame_start} warm=1 vlogic={vddd}

* short steps around each strobe edge, from a digital copy of the cells' strobe
astrobe [strobe] [strobe_d] strobe_in
.model strobe_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.include strobe_steps.spice
xsteps strobe_d strobe_steps

.csparam logic_half = {vddd/2}
.csparam t_window = {t_window}
.csparam t_end = {t_window + 130u}
.csparam t_reset_open = {t_window + 19u}
.csparam t_strobe = {t_window + 119u}
.csparam t_sample = {t_window + 128u}

.control
save i(vsupply) i(vcontroller) v(strobe) v(dec) v(reset) v(row0) v(row1) v(code5) v(row_en) v(out) v(vmid)
* The channel benches' step control, with the trapezoidal rule in place of the header's gear: under gear, slot 1
* stopped on 'timestep too small' at a falling clock edge (singular matrix at a flop's inner gate node), with
* trtol at its default and at 1, in two CI runs and a scratch run of 2026-12-21; under trap both slots ran
* through in 16 min and gave slot 0's current within 0.02 % of gear's (doc/notes/supply-slot-stall.md). KLU,
* because the standard cells make the matrix some twenty times larger than the channel's.
option reltol=1e-3 rshunt=1e12 method=trap klu
tran 1u $&t_end 0 1u

* one slot: 13 clocks, the slot's own strobe and its decision sampled at the next edge
meas tran analog_avg avg i(vsupply) from=$&t_window to=$&t_end
meas tran controller_avg avg i(vcontroller) from=$&t_window to=$&t_end
let controller_ua = -controller_avg*1e6
let current_ua = -analog_avg*1e6 + controller_ua
meas tran reset_fall when v(reset)=$&logic_half fall=1 td=$&t_window
meas tran strobe_rise when v(strobe)=$&logic_half rise=1 td=$&t_window
meas tran row_en_low min v(row_en) from=$&t_window to=$&t_end
meas tran dec_at_sample find v(dec) at=$&t_sample
let reset_open = reset_fall - $&t_window
let strobe_at = strobe_rise - $&t_window
print current_ua controller_ua reset_open strobe_at row_en_low dec_at_sample logic_half
.endc
.end
