* Column readout channel: CTIA, comparator and trim DAC with estimated wire loads

.subckt column in out vmid ibias iref reset strobe dec code5 code4 code3 code2 code1 code0 round vdd vss
xctia in out vmid ibias reset vdd vss ctia
xcmp out vmid strobe dec vdd vss comparator
xdac in vmid iref ibias code5 code4 code3 code2 code1 code0 round vdd vss dac

* wire loads, estimated before layout
* summing node: DAC output bus and the CTIA input, about 60 um of metal2
xwin in vss cparasitic c=8f
* CTIA output to the comparator, about 40 um
xwout out vss cparasitic c=6f
* vmid to the OTA, comparator and DAC, about 150 um
xwmid vmid vss cparasitic c=20f
* decision and strobe between the comparator and the controller
xwdec dec vss cparasitic c=4f
xwstrobe strobe vss cparasitic c=4f
.ends
