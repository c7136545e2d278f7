# Comparator layout: unequal coupling into the two halves

The drawn comparator passed DRC and LVS at the first complete placement, but its extracted netlist read a systematic offset of -7.3 mV at tt, where the schematic reads 0.01 mV (`signoff sim signoff/comparator.toml comparator --corner tt --samples 0`, with and without `--schematic`). Every device pair is mirrored, so the offset came from wiring. To find it, the coupling capacitors of a copy of the extracted netlist were removed one group at a time and the bench was rerun on the copy.

The latch outputs are the most sensitive nodes. `fire` coupled 0.73 fF into `outp` and 0.24 fF into `outn`, because its Metal4 line over the precharge devices ran parallel to the `outp` crossing line, which screened the `outn` line below it. Removing those two capacitors alone moved the offset by 8.6 mV, so an imbalance of 0.1 fF on the outputs is worth about 1.7 mV. The held gates come next, at roughly 8 mV per fF, and a coupling only cancels if both halves see it from the same net at the same time.

The couplings that mattered, and what removed them:

| Step | Layout | Offset at tt |
|---|---|---|
| 1 | first complete layout | -7.28 mV |
| 2 | `fire` on Metal2 over the vdd rail, precharge gate bar above the precharge devices | -1.34 mV |
| 3 | strobe buffer in the right flank, SR latch in the left, mirrored dummy trunks for `track`, `track_b` and `fire` | +1.38 mV |
| 4 | `dec`, `set_b` and `clear_b` outside the output inverters' contacts, `dec` over the vdd rail | +0.26 mV |
| 5 | vss screen on Metal4 between the gate crossings and the latch crossings | +1.90 mV |
| 6 | step 4 with both crossings twisted about the centre line instead of the screen | +0.26 mV |

At step 2 the strobe line crossed the upper row of the input quad on Metal4 and coupled 0.64 fF into `gate_n` and 0.10 fF into `gate_p`. Over `xminp2` it ran just above that device's drain stub, while the stub of `xminn2` lay 0.6 um lower and left its gate fingers open to the line. The left-hand trunk of `track_b` ran 4.6 um beside the `gate_p` trunk (1.51 fF against 0.96 fF). The two errors were each worth about 4 mV with opposite signs. The strobe edge is slow (2 ns through 5 kohm) and still rising after the switches open, so its coupling is not absorbed through them.

At step 3, `dec` crossed the cell on Metal4 above the gate crossings and coupled 1.0 fF into `gate_p` and 0.08 fF into `gate_n`, and removing those capacitors moved the offset by 2.6 mV. Note that `set`, `clear`, the SR latch and `dec` are therefore not quiet while the comparator decides. Near the threshold both outputs fall through the output inverters' threshold before the latch splits them, so the logic behind them moves during regeneration. Those nets now run on the far side of the output inverters' contacts and over the vdd rail.

At step 4 the gate crossings and the latch crossings were four parallel Metal4 lines at four heights, and no order of four heights gives matched distances in both pairs (`gate_p` with `outn` against `gate_n` with `outp`, and the reverse). A grounded screen between them matched the couplings but gave `outn` 1.46 fF to vss against 0.93 fF for `outp`, which was worse. Each crossing now runs at one height on its own half and at the other beyond the centre line, so each line sees the mirror image of its partner's surroundings, and the right-hand line passes the left-hand one on a 1 um Metal5 bridge.

With step 6 the extracted offset is +0.26 mV at tt, +0.24 mV at slow and +0.26 mV at fast (`--samples 0`). The remaining imbalances on the symmetric nets are under 0.03 fF, except `fire` into the gates (0.055 fF into `gate_p`, 0.075 fF into `gate_n`) and the static couplings to `inp` and `inn`. The 50 mismatch samples of `signoff run signoff/comparator.toml -j 2` then read a mean of 0.41 mV and a sigma of 1.68 mV, and the row's figure (3 sigma about the mean) is 5.44 mV.
