# late_cal stopped at 17 ms

When the channel benches' run control moved into `benches/calibration_run.spice`, `late_cal.sp` set
`.param t_stop = 66.99m` before including it. The include's own `.param t_stop = 17.03m` came later and won,
so the run ended before `cal` rose at 50 ms and its script reported 'the strobe never rose' (signoff sim of
the late_cal bench at tt). ngspice takes the last definition of a parameter, so the deck now sets `t_stop`
after the include. The run then gave 15.72 mV.
