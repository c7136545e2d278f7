# DAC trims drifting with temperature and supply

With the codes held, the shutterless mode needs each trim I(code) to move with the die temperature only as
the detector errors do. The first DAC did not. At ff and 1.32 V the dac bench gave a mid-point
(I(0) + I(63))/2 of −1.57 nA at 27 C and −3.56 nA at 70 C, and an LSB of 1.158 and 1.175 nA, so a code
found at 27 C was off by about 2.5 nA at an end code at 70 C. A change of supply alone moved the trim of
code 56 by 0.96 nA at ff and 70 C.

## Causes

We traced the drift with operating points of the old cell (scratch runs at ff, 27 C and 70 C) and found two.

The larger one was the reference drains. The follower put the NMOS reference's drain two Vgs above ground,
0.27 V at 27 C and 0.18 V at 70 C, and the PMOS diode's drain sat at its own gate, 0.38 V and 0.36 V below
vdd, while the sinks and the fixed source work into vmid at 0.66 V. The long units' current follows Vds by
13 to 15 %/V, so the copies ran 3 to 7 % above the references, and the gap grew as the gate lines fell with
temperature. This alone accounts for the LSB's +1.5 % from 27 to 70 C and for most of the mid-point's move.

The second was gate current on the PMOS line. Each 50 um² PMOS unit draws 33 pA at 27 C and 39 pA at 70 C
at the old gp (single-device runs at ff), so the 70 units on the line took 2.3 to 2.7 nA out of the diode's
35 nA. The three spare units of the fixed source made up for it at one temperature only. The NMOS line's
gate current, 6 pA a unit, came from the follower and did not load iref.

## Fix

Both references now have their drains held at vmid by a differential pair that steers its tail current into
a 16-unit diode on the gate line (cells/dac.spice). The reference therefore sees the same Vds as its copies,
and the gate lines' gate current comes from the pair's tail, never from the reference current. The NMOS leg
that feeds the PMOS reference also has its drain at vmid. The spare units of the fixed source were removed,
so it is 31.5 units again.

| dac bench, bench iref | mid-point | LSB |
|---|---|---|
| ff 1.32 V 27 C | −0.078 nA | 1.0795 nA |
| ff 1.32 V 70 C | −0.091 nA | 1.0803 nA |
| ff 1.08 V 70 C | −0.106 nA | 1.0837 nA |
| tt 1.2 V 27 C | −0.073 nA | 1.0810 nA |
| tt 1.2 V 70 C | −0.074 nA | 1.0815 nA |
| ss 1.08 V 0 C | −0.001 nA | 1.0798 nA |

The figures are from scratch runs of the dac deck on the new cell at those points. The 0.013 nA left between
27 and 70 C at ff was not traced further, since it is well under the 0.2 nA that the hold budget allows.
With the bench's iref the LSB sits 1.8 % under iref/32, because the bench's 1 Gohm source resistance now
takes vmid/1 Gohm, 0.6 nA, from a node at vmid; the same resistance moves the LSB by 0.3 % between 1.32 and
1.08 V. The tracking reference has no such leak.

The loops cost about 100 nA of supply and two compensation networks (doc/notes/dac-loop-noise.md).
