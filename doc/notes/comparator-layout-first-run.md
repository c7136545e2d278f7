# Comparator layout: first DRC and LVS run

The first run of `signoff run signoff/comparator.toml --only drc,lvs --out build/signoff/comparator-helper` on the drawn comparator failed both checks.

LVS found `fire` joined to the gates that `clear_b` drives, and the output of `xmclear2` connected to nothing. In the layout script the buffer chain's loop reused the name of the second output inverter, so the stub meant for `clear_b` was drawn from the output of the last strobe buffer and ran across the cell on Metal2 into the `clear_b` trunk. The same wire caused the run's five Metal2 spacing errors where it passed the via stacks of the latch and precharge devices. The loops now use their own names, and the rows are held in named variables where the script needs them later.

The DRC errors were of three kinds:

| Rule | Where | Cause | Fix |
|---|---|---|---|
| M1.d | outer columns of the sampling switches | a Via1 on a 0.3 um column leaves under 0.09 um2 of Metal1 | 0.3 um square of Metal1 over each column |
| M3.b | gate trunks above the plates | the Metal3 pads of the plate tab and of the lower gate stub, 0.11 um apart, formed a notch | filled with a Metal3 box the width of the pads |
| M3.b | beside the fire trunk | the Metal3 pad of the `xmpre1` drain via sat 0.165 um from the fire trunk | `xmpre1` and `xmpre2` have their drains on the outer column |

A later run failed M1.b on the flank rows after the square gate pads were made 0.32 um tall, because their tops came within 0.175 um of the output vias. The pads are now 0.31 um tall and reach 0.145 um above the contact, which meets M1.d and keeps 0.19 um.
