# Supply bench with the controller on standard cells

The synthesised controller is 744 standard cells, about 8,800 MOS devices, against some 300 in the analog
blocks. With the kit's PSP model through OSDI, one Newton iteration of that matrix costs about 0.1 s, and a
clock edge costs 40 to 110 time points. A run from power-up through the 36 clocks of reset and settle interval
and two slots of frame 1 (655 us, 65 clocks) had given no result after 97 CPU-minutes, when it was stopped
(signoff sim of the first supply deck, which included the whole channel bench), too long for a bench that
continuous integration runs on every landing.

The bench therefore starts each slot in the state that the controller has 1 us after the slot's first edge, and
runs the two slots of frame 1 as two runs side by side. Four ways to start a slot were tried, each on slot 0 at
tt with scratch copies of the deck:

| Start | Result |
|---|---|
| operating point of the whole deck, `.ic` on every flop's master and slave | Newton's method had not converged after 5 min, with or without `.nodeset` on every controller net and on the cells' inner nodes from an operating point of each kind of cell. The kit's MOS model has no voltage limiting through OSDI, and its inner nodes (`#gp`, `#si`, `#noi`) can't be given a `.nodeset`. |
| `uic` from the channel's operating point and every controller net at its logic level | 'Timestep too small' at the initial time point after 10 min, the devices' inner nodes starting at 0 V. |
| power-up of the whole deck (segmented ramp of `benches/power_up.spice`) with preset currents in the flops | the ramp and 300 us of settling cost more than 10 CPU-minutes before the slot began |
| channel at its operating point, controller supply ramped in 5 us in one segment, preset currents | 'timestep too small' at 1.22 us, with the controller's supply near 0.3 V, where its latches first regenerate |

The bench now takes the channel's operating point with the controller unpowered (its nodes all at 0 V, which
Newton's method reaches at once), ramps the controller's own supply in 0.5 us segments to 10 us, as the channel
benches ramp theirs, and starts each flop in its state with a bench-only current of 300 nA into one master node
until 12 us. The states come from Icarus on the gate netlist with the kit's Verilog cell models, on the schedule
of the channel benches. The channel then settles with the CTIA held in reset until the slot starts at 70 us. A
scratch run of this start to 70 us took 4 min and held every output at its preset level, with out within 2.5 mV
of vmid (tt).

The controller's supply is a second source at the same voltage as the channel's, only so that the controller can
start later than the channel. The bench adds the two currents, which is the current of the channel's one supply.
