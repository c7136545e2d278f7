# Comparator bench stalls on 'timestep too small'

The first offset search let ngspice take steps of up to 1 ns in each trial. In mismatch runs of the comparator bench, 1 run in 20 at slow and at fast stopped with 'timestep too small' at the edge where the output buffers and the SR latch switch, and signoff voids a run on that message even when the search recovers. A 10 pF decoupling capacitor on vdd, and then also a 1 Tohm shunt on every node (`option rshunt`), still left 1 to 5 stalled runs in 50 at each corner, so both were taken out again. The stall is numerical, since a failing trial passed with almost any change of step or option and gave the same decision and offset. The trials now run with a 0.2 ns maximum step, and no run stalled in 120 scratch runs (40 samples at each corner) or in the 150 runs of the comparator bench (50 samples at each corner). One run costs about 13 to 17 CPU seconds.
