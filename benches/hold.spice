* Shutterless channel testbench: fixed-bias array, tracking reference, controller with its code port
* The including deck sets t_scan, the start of the first frame that the array's periodic steady state
* refers to, and drives cal, load_source and sdi_source. olari/hold.py adds the DAC's reference, the tracking
* reference (hold_track.spice) or the bench's source (hold_bench_iref.spice).
.include ../cells/column.spice
.include pixels_near.spice
.include array.spice
.include track_blind.spice

* supply, mid-scale and bias from zero, V_B with them
.include supply_ramp.spice
vbias_source bias_source 0 pwl(0 0 10u 0.2)
rvbias bias_source vbias 10k
cvbias vbias 0 10p
.include clock.spice

* the channel, its decision load and the array under the fixed bias
xcolumn in out vmid ibias iref reset strobe dec code5 code4 code3 code2 code1 code0 round vdd 0 column
cdec dec 0 5f
xarray in vmid row3 row2 row1 row0 row_en bolometer_array t_scan={t_scan} warm=1 vlogic={vddd} fixed=1

* controller, with load and sdi through 5 kohm
.include controller_cosim.spice
rload load_source load 5k
rsdi sdi_source sdi 5k
