# Continuous integration over 30 minutes

The first run of `.ci/run` with the shutterless mode took 42.9 minutes of wall time and 263 CPU-minutes on
8 cores, against 24.8 minutes and 184 CPU-minutes before. Three things had grown: the new benches (hold,
about 11 CPU-minutes a corner; the tracking reference and the DAC's drift, loops and start-up, a few minutes in
all), the supply bench's two slots, whose controller grew from 744 to 885 cells with the code port (26.5
CPU-minutes a slot on an idle machine, the longest single runs of the configuration), and every run that holds
the DAC. The settle interval of 96 clocks added 0.64 ms to each whole-channel run, and the DAC's bits drawn as
groups of four units had made a two-pixel channel run 20 % slower (doc/notes/dac-width-mismatch.md).

The run also showed that signoff starts the benches in the order in which rows first name them, the locked
rows first, so the hold bench began 21 minutes into the run.

What we changed, each giving the same figure for less:

| Change | Saving |
|---|---|
| DAC bits as multi-finger devices, one a bit | 15 of 89 CPU-seconds in a two-pixel channel run |
| comparator search of 10 trials of 100 ns instead of 12 of 200 ns, in both configurations | 18 to 11 s a sample, offsets within 0.04 mV |
| decisions bench from an operating point and over 101 strobes instead of 121 after the settle interval | 22 to 17 CPU-minutes for the three corners |
| the near-threshold set calibrated in the hold bench's run at 27 C instead of a column run of its own | about 10 CPU-minutes |
| the project's rows on the long benches first in `signoff/column.toml`, the supply slots at a higher priority, the column configuration on every core | scheduling |
| supply slots under the trapezoidal rule instead of gear (doc/notes/supply-slot-stall.md, made for a stall, not for time) | slot 0 from 18.4 to 15.9 min in a scratch batch |

The run after these changes (30.4 minutes) failed only on a stall of supply slot 1; the run of the next commit
took 26.5 minutes and failed in the column configuration. The run with the supply slots under the trapezoidal
rule took 22.7 minutes on a clean clone (2026-12-21), with every configuration SIGNOFF PASS.

With the doubled DAC reference, the degenerated tracking reference, its 30 mismatch samples, the noise bench
with the tracking reference and the power-up step guard (doc/notes/hold-mismatch-stop.md), the run of
`.ci/run` on a clean clone took 29.2 minutes of wall time and 189 CPU-minutes (2026-12-21), every configuration
SIGNOFF PASS. Every core was busy until 22 minutes in. The hold bench started 7.5 to 11 minutes into the run,
behind the benches of the locked rows, and took about 14 minutes a corner there against 12.3 minutes for its tt
corner alone on a machine with one other hold run (11.8 minutes on the cells before the change). The supply bench
took 22 minutes, and the faults 4.1 minutes after the rows. The margin to 30 minutes is small, so a bench that
grows must give time back elsewhere.
