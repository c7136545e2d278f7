* Bench supply, mid-scale and bias, ramping from zero together (design review R2)

* The supply source drives vdd directly. With 1 ohm in series, runs stalled on 'timestep too small' with
* vdd named in trouble, and with 100 pF behind the 1 ohm as well, a few ns after a strobe
* (doc/notes/column-timestep.md). The ramp is written in 0.5 us segments, whose breakpoints keep the
* steps short while the comparator's latches first regenerate near 0.35 V (doc/notes/column-slow-stall.md).
vsupply vdd 0 pwl(0 0 0.5u {0.05*vdd} 1u {0.1*vdd} 1.5u {0.15*vdd} 2u {0.2*vdd} 2.5u {0.25*vdd}
+ 3u {0.3*vdd} 3.5u {0.35*vdd} 4u {0.4*vdd} 4.5u {0.45*vdd} 5u {0.5*vdd} 5.5u {0.55*vdd} 6u {0.6*vdd}
+ 6.5u {0.65*vdd} 7u {0.7*vdd} 7.5u {0.75*vdd} 8u {0.8*vdd} 8.5u {0.85*vdd} 9u {0.9*vdd} 9.5u {0.95*vdd}
+ 10u {vdd})
vmid_source vmid_source 0 pwl(0 0 10u {vmid})
rmid vmid_source vmid 1k
cmid vmid 0 10p
ibias_source 0 ibias pwl(0 0 10u 200n)
rbias ibias 0 1g
cbias ibias 0 1p

* power-up step guard
* The CTIA's output mirror carries no current while the OTA slews out to vmid, and it comes back on as late as
* 13.3 us in the hold bench. Steps of a few hundred ns across that turn-on sent the kit's PSP model to NaN
* (doc/notes/hold-mismatch-stop.md), so a breakpoint every 20 ns from 10 to 16 us keeps them short.
vsteps power_up_steps 0 pulse(0 1 10u 20n 20n 20n 80n 75)
rsteps power_up_steps 0 1meg
