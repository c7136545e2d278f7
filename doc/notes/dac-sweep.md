# DAC code sweep by transient

The dac bench was first a control loop of `alter` and `op`, one operating point per code. Each operating point of the full cell needed source or gmin stepping from scratch and cost 5 to 20 CPU seconds in scratch runs at tt, so a sweep took 5 to 20 minutes. Worse, repeated operating points of the same code landed up to 0.2 nA apart, because the PSP models converge slowly on the nA bias lines, and a transient started from the first of them drifted by that much over about 150 us. The bench now holds each code for 5 us in one transient after a 250 us settle and averages the ammeter over the last 2 us of each hold. With a 1 us step limit this transient stopped on 'timestep too small' (NaN at vdd) at a code edge at the slow and fast corners. With a 0.5 us limit it ran clean at all three corners and in all 30 mismatch samples at tt, at about 130 to 165 CPU seconds a run.
