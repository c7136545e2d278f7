# Supply bench: slot 1 stopped at a falling clock edge

With the code port the controller grew to 885 cells, and the supply bench's slot 1 then stopped on 'timestep too
small' at 184.0 us, at the falling edge of the controller's clock 114 us into the slot, after repeated
'singular matrix' warnings at the inner gate node (`#GP`) of the NMOS `XN12` in one flop (`x873`,
`sg13g2_dfrbpq_1`, gate on the slave node `net5`). Slot 0 ran through. The run used the header's integration
method (gear), `reltol=1e-3`, `rshunt=1e12` and KLU.

| Run | Setting | Slot 0 | Slot 1 |
|---|---|---|---|
| CI run of 2026-12-21 (`.ci/run`, 30.4 min) | gear, trtol 7 | 2.366 uA | stopped at 184.0 us |
| scratch copy, run to 195 us instead of 200 us | gear, trtol 7 | – | ran through |
| CI run of the next commit (`.ci/run`, 26.5 min) | gear, trtol 1 | – | – (the column configuration failed; the printed tail of its log did not name the row) |
| `signoff sim signoff/column.toml supply --corner tt`, 2026-12-21 | gear, trtol 1 | 2.3649 uA, 18.4 min | stopped at 184.003 us, step 1.25e-18 s |
| scratch copies of that run's slot decks | trap, trtol 7 | 2.3645 uA, 15.9 min | 2.4123 uA, 16.4 min |
| scratch copies of that run's slot decks | trap, trtol 1 | 2.3645 uA, 16.1 min | 2.4123 uA, 16.3 min |

Cause: not traced to a device. The stop looks like the solver's rather than the circuit's: the same deck ran
through when it ended 5 us earlier, which moves the time points, and the warnings come from one inner node whose
only path at that instant is small capacitances. KLU as built into ngspice is reported to give more 'singular
matrix' warnings than Sparse because it lacks Sparse's absolute pivot tolerance (issue 301 of
DrTimothyAldenDavis/SuiteSparse on GitHub, on adding an absolute pivot tolerance to KLU); this was read, not
tested here (the runs under Sparse were stopped before they ended).

Fix: the slot decks integrate with the trapezoidal rule (`option method=trap` in `benches/supply_slot.sp`). Both
slots ran through, slot 0 in 15.9 min against 18.4 min under gear in the same batch of runs, and slot 0's current
matches gear's within 0.02 %. The other channel benches keep gear, under which they have run at every corner.
