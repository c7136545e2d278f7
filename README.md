# olari-column

olari-column is the self-calibrating column readout channel of a low-cost uncooled microbolometer imager,
drawn at transistor level on IHP SG13G2. At power-up it finds a 6-bit bias-correction code for each of the
16 pixels of its column by a binary search over seven frames, so that every calibrated pixel integrates to
within ±40 mV of mid-scale. The trim is a current at the summing node of the integrator, so the detector's
offset never uses up integrator swing.

```
  bench (array side)                 channel
  Rref(Tsub) ──┐            ┌──── Cint 4 pF ────┐
               ├── in ──●───┤                   ├──●── out ──► column S/H
  Rdet,k(T) ───┘        │   └── reset switch ───┘  │
                        │        ┌─────────┐       │     ┌───────────┐
                        ├───────►│-  OTA   ├───────┴────►│ StrongARM ├── dec ─┐
                        │  vmid ►│+        │      vmid ─►│  + SR     │        │
                        │        └─────────┘             └─────▲─────┘        │
                        │                                      │ strobe       │
                  ┌─────┴─────┐                          ┌─────┴─────────┐    │
      iref ──────►│  6-bit    │◄── code[5:0], round ─────┤  controller   │◄───┘
                  │  DAC      │                          │  SAR, 16 x 6b │◄── clk, rst_n, cal
                  └───────────┘   row[3:0], row_en, done ◄┴───────────────┘
```

A CTIA (single-stage folded-cascode OTA, 4 pF cap_cmim, CMOS reset switch) integrates the selected pixel's
detector-minus-reference current plus the DAC's trim current for 100 us. A StrongARM latch compares its output
with vmid at the end of each integration, and the controller (`rtl/column_ctrl.sv`) keeps or clears the bit
under trial. The DAC sources (31.5 − code + ½·round) LSB into `in`, with an LSB of iref/32 = 1.1 nA.

## Results

Schematic figures of 2026-12-20, each from `signoff sim signoff/column.toml BENCH` (all corners unless
named) with the sources of this commit. The layout is not drawn yet, so rows that the specification sets on the
extracted core are judged on the schematic. `make test` runs the same benches through `signoff run`, whose
report (`build/signoff/column/report.json`) is the record.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| function_tt, function (`column.pixels_ok`) | 16 pixels | 16 | no value (run stops, pending) | 16 | bench `column` |
| residual (`column.residual_mv`) | ≤ 40 mV (stretch 20) | 14.13 | no value (pending) | 16.59 | bench `column` |
| convergence (`column.frames`) | ≤ 7 frames | 6 | no value (pending) | 6 | bench `column` |
| late_cal_residual (own row, S1) | ≤ 40 mV, tt | 15.82; pixel 0 (−3.00 nA) ends at code 28, −5.76 mV | – | – | bench `late_cal` |
| supply (`supply.current_ua`) | ≤ 6 uA (stretch 3), tt | not measured: analog blocks alone 1.80 uA, controller not in the bench (pending, R7) | – | – | bench `supply` |
| ota_gain (`ota.gain_db`) | ≥ 60 dB | 70.30 | 70.59 | 69.37 | bench `ota` |
| ota_phase_margin (`ota.pm_deg`) | ≥ 55 deg | 79.1 | 81.9 | 77.1 | bench `ota` |
| comparator_offset (`comparator.offset_mv`) | ±15 mV, 3σ of 50 samples | 5.68 (σ 1.81) | – | – | bench `comparator`, 50 mismatch samples |
| dac_monotonic (`dac.min_step_lsb`) | ≥ 0 LSB | 0.996 | 0.941 | 0.999 | bench `dac` |
| dac_span (`dac.span_na`) | ≥ 30 nA | 34.68 | 34.19 | 33.46 | bench `dac` |
| dac_lsb (own row, R1) | 0.97 to 1.22 nA | 1.131 | 1.092 | 1.175 | bench `dac` |
| dac_dnl (`dac.dnl_lsb`) | ≤ 0.5 LSB, 30 samples | worst 0.444 (sample 21) | – | – | bench `dac`, 30 mismatch samples |
| noise (`noise.output_mv`) | ≤ 0.5 mV, tt | 0.447 | – | – | bench `noise` |
| model_agreement, logic_bench, logic_reset, flow_* | see the specification | not built yet (pending) | | | |

CPU time of one run, measured with the runs above: `column` 6.5 CPU-minutes at tt and 6.3 at fast (slow stops
after 4.4); `late_cal` 9.1 CPU-minutes at tt; a `comparator` sample about 17 s; a `dac` sample about 8 s; `ota`, `noise`
and `supply` under 20 s each.

## Blocks

| Block | File | Contents |
|---|---|---|
| `ota` | `cells/ota.spice` | folded-cascode OTA, NMOS input pair in two halves a side |
| `ctia` | `cells/ctia.spice` | OTA, Cint (cap_cmim, 4 pF), CMOS reset switch and its driver |
| `comparator` | `cells/comparator.spice` | StrongARM latch with sampled inputs, buffered NAND SR latch, strobe buffer |
| `dac` | `cells/dac.spice` | NMOS binary sink array, PMOS fixed source of 31.5 units, switched half unit, steering switches, code drivers |
| `column` | `cells/column.spice` | the three blocks wired as the channel, with estimated wire loads |
| `column_ctrl` | `rtl/column_ctrl.sv` | settle interval, slot and frame timing, per-pixel SAR, 16 × 6-bit code store, limit flags |

## Pins

| Pin | Dir | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V | one supply |
| `vmid` | in | vdd/2 | mid-scale reference |
| `ibias` | in | 200 nA into the pin | OTA bias |
| `iref` | in | 35.2 nA into the pin | DAC reference, LSB = iref/32 |
| `in` | analog | at vmid | summing node, column line from the array |
| `out` | out | 0.2 V to vdd − 0.2 V | integrator output |
| `reset` | in | digital | closes the reset switch |
| `strobe` | in | digital | a rising edge starts a decision |
| `dec` | out | digital | 1 when out > vmid at the strobe |
| `code[5:0]`, `round` | in | digital | trim code, and the half LSB used during the search |
| `clk`, `rst_n`, `cal` | in | digital | 100 kHz clock, active-low reset, start of calibration |
| `row[3:0]`, `row_en` | out | digital | selected pixel, and its bias enable (low in reset, idle and settle) |
| `done`, `limit` | out | digital | calibration finished; the selected pixel's code is at an end and its last decision pointed outward |

## Operation

After `rst_n` is released and `cal` rises, the controller holds the CTIA in reset for 32 clocks (320 us) while
the DAC's gate line settles, with `row_en` low so that no detector is biased. A pixel slot is then 13 clocks:
reset for 2 clocks while `row` and `code` change, integration for exactly 10 clocks, and 1 clock with `strobe`
high. The controller reads `dec` at the next edge. In frames 1 to 6 it tries one bit a frame from the MSB down,
with `round` adding half an LSB so that the search rounds to the nearest code. Frame 7 applies the final codes
with `round` off, `done` rises at its end, and readout frames follow with the codes held. An end-code pixel whose
frame-7 decision still points outward is flagged in `limit`, which also marks a pixel in the last half LSB of
the range.

## Verification

Every figure is judged by `signoff`, the project's sign-off command, which this project needs on the machine
(with ngspice, Icarus Verilog and the SG13G2 kit under `$PDK_ROOT`). Only a run whose last line reads
`SIGNOFF PASS` is signed off. `signoff/column.toml` lists the cells, benches and the project's own rows, and it
includes the specification's locked rows from `signoff/column.limits.toml`. What is not met or not built yet is
listed in `signoff/pending`, which `signoff run` prints.

| Bench | Deck | Figures |
|---|---|---|
| `column` | `benches/column.sp` | `residual_mv`, `frames`, `pixels_ok`: whole channel from power-up, 16 pixels, 8 frames |
| `late_cal` | `benches/late_cal.sp` | `residual_mv` with `cal` 50 ms after reset and pixel 0 at −3 nA |
| `supply` | `benches/supply.sp` | `analog_ua` over two slots of frame 1: the analog blocks alone, so `current_ua` waits for the controller on transistors |
| `ota` | `benches/ota.sp` | `gain_db`, `pm_deg` with Cint in feedback and the comparator as load |
| `comparator` | `benches/comparator.sp` | `offset_mv` by a binary search, one value a mismatch sample |
| `dac` | `benches/dac.sp` | `min_step_lsb`, `span_na`, `lsb_na`, `dnl_lsb` from a 64-code sweep |
| `noise` | `benches/noise.sp` | `output_mv` at both end codes, an estimate from .noise |

The channel benches share `benches/channel.spice`: the supply, vmid and both references ramp from zero, the
controller runs in Icarus through ngspice's d_cosim, and its outputs reach the blocks through 5 kΩ with 2 ns
edges. The bolometer array (`benches/array.spice`) follows R(T) = R(T0)(1 + α(T − T0)) with its own thermal
node for each detector, and the static errors are `.param` lines in `benches/pixels.spice`.

The measurement code in `olari/` (raw files, sampling at the strobe, convergence, DNL, noise weighting) is
tested by `pytest` on synthetic ramps of known slope and on truncated and garbled files.

## Use

| Command | What it does |
|---|---|
| `make calibrate` | the whole channel at the typical corner, with its pixel table (`CORNER=slow` for another) |
| `make test` | `pytest`, then `signoff run` on each configuration in `signoff/` |
| `make column-mismatch` | a whole-channel mismatch sample, recorded in `doc/runs/` |

Python 3.11 with numpy, scipy, pytest and matplotlib is used (`requirements.txt`). `.ci/run` installs them and
calls `make test`.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with its fix and the test that covers it.
- `doc/notes/`: design failures met so far, each with its cause and fix.
