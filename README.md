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
under trial. The DAC sources (31.5 − code + ½·round) LSB into `in`, with an LSB of iref/64 = 1.1 nA. Its NMOS
reference and the PMOS reference of its fixed source each have their drain held at vmid by a small loop, as the
outputs' drains are, so that the trims hold over temperature and supply.

The channel also has a shutterless hold mode for cameras without a shutter, which cannot calibrate in the field.
The codes are found once at 27 C behind a uniform source, shifted out through a serial code port (`load`, `sdi`,
`sdo`) and stored outside the chip, then loaded back at every power-up. The detectors are then biased from a fixed
V_B of 0.2 V, so each error scales with R(T0)/R(T) as the die warms, and the DAC's reference comes from the
tracking reference `track`, which copies V_B/R_blind(T) of a blind bolometer, so that the trims scale the same
way. Each pixel then stays within ±40 mV of mid-scale from 0 to 70 C and from 1.08 to 1.32 V.

## Results

Figures of 2026-12-22 from `signoff run` in `make test` (the run of `.ci/run` on a fresh clone, whose reports
`build/signoff/NAME/report.json` are the record), on the sources of this commit. The drawn core (`ctia`,
`comparator`) is simulated from its extracted netlist in every bench that holds it, and the DAC and the tracking
reference stay schematics.

| Row | Limit | tt | slow | fast | From | Run |
|---|---|---|---|---|---|---|
| function_tt, function (`column.pixels_ok`) | 16 pixels | 16 | 16 | 16 | extracted core, DAC schematic | bench `column` |
| residual (`column.residual_mv`) | ≤ 40 mV (stretch 20) | 13.22 | 11.73 | 14.66 | extracted core, DAC schematic | bench `column` |
| convergence (`column.frames`) | ≤ 7 frames | 6 | 6 | 6 | extracted core, DAC schematic | bench `column` |
| late_cal_residual (own row, S1) | ≤ 40 mV, tt | 12.92 | – | – | extracted core, DAC schematic | bench `late_cal` |
| supply, supply_stretch (`supply.current_ua`) | ≤ 6 uA (stretch 3), tt | 2.482, of which the controller 0.488 | – | – | extracted core, DAC schematic, controller on standard cells | bench `supply` |
| ota_gain (`ota.gain_db`) | ≥ 60 dB | 69.91 | 70.17 | 69.04 | extracted core | bench `ota` |
| ota_phase_margin (`ota.pm_deg`) | ≥ 55 deg | 79.87 | 82.60 | 78.30 | extracted core | bench `ota` |
| comparator_offset (`comparator.offset_mv`) | ±15 mV, 3σ of 50 samples | −4.62 to 5.44 (mean ± 3σ) | – | – | extracted layout | bench `comparator`, 50 mismatch samples |
| decisions_count, _wrong, _near (own rows) | ≥ 100, 0, ≥ 1 | 101, 0, 2 | 101, 0, 2 | 101, 0, 2 | extracted core, DAC schematic | bench `decisions` |
| dac_monotonic (`dac.min_step_lsb`) | ≥ 0 LSB | 0.996 | 0.941 | 0.999 | schematic | bench `dac` |
| dac_span (`dac.span_na`) | ≥ 30 nA | 34.29 | 34.24 | 34.26 | schematic | bench `dac` |
| dac_lsb (own row, R1) | 0.97 to 1.22 nA | 1.090 | 1.088 | 1.090 | schematic | bench `dac` |
| dac_dnl (`dac.dnl_lsb`) | ≤ 0.5 LSB, 30 samples | worst 0.288 (sample 14) | – | – | schematic | bench `dac`, 30 mismatch samples |
| dac_midpoint (own row, H4) | ±1 LSB | −0.044 | 0.029 | −0.074 | schematic | bench `dac` |
| dac_loop_peaking (own row) | ≤ 2.3 dB | 0.94 | 1.22 | 1.23 | schematic | bench `dac_loop` |
| dac_loop_track_peaking (own row) | ≤ 2.3 dB | 0.64 | 0.84 | 0.93 | schematic | bench `dac_loop_track` |
| dac_start (own row, R2) | ≤ 0.1 nA | 0.006 | 0.048 | 0.000 | schematic | bench `dac_start` |
| noise (`noise.output_mv`), noise_corners (own row) | ≤ 0.5 mV (the specification's at tt) | 0.411 | 0.366 | 0.471 | extracted core, DAC schematic | bench `noise` |
| noise_track (own row, D3) | ≤ 0.5 mV | 0.439 | 0.379 | 0.533 (fails, pending) | extracted core, DAC and `track` schematics | bench `noise_track` |
| model_agreement (`model.agreement_mv`) | ≤ 10 mV | 0.05 | 0.21 | 0.05 | model against extracted core, DAC schematic | bench `model` |
| logic_bench (`logic.failures`) | 0 failures | 0 | – | – | RTL around the model | bench `logic` |
| logic_reset (`logic.unknown_outputs`) | 0 outputs | 0 | – | – | RTL | bench `logic` |
| flow_violations (`flow.violations`) | 0 | 0 | – | – | routed controller | bench `flow` |
| flow_setup_slack (`flow.setup_slack_ns`) | ≥ 0 ns | 2997.6 (slow) | – | – | routed controller, 5 % derate | bench `flow` |
| flow_hold_slack (`flow.hold_slack_ns`) | ≥ 0 ns | 0.106 (fast) | – | – | routed controller, 5 % derate | bench `flow` |

Rows of the shutterless hold mode, all the project's own. The same hold with the bench's fixed iref in place of
the tracking reference ends at 58.8, 43.5 and 65.6 mV at tt, slow and fast (`make hold-bench-iref`,
`doc/runs/hold-bench-iref.txt`), which is what the tracking reference buys.

| Row | Limit | tt | slow | fast | From | Run |
|---|---|---|---|---|---|---|
| hold_residual (`hold.residual_mv`) | ≤ 40 mV | 14.77 (0 and 70 C) | 12.16 (0 C) | 16.88 (70 C) | extracted core, DAC and `track` schematics | bench `hold` |
| near_function (`hold.calibrated_ok`) | 16 pixels, tt | 16 | – | – | extracted core, DAC and `track` schematics | bench `hold`, calibration at 27 C |
| trim_drift (`dac_drift.drift_na`) | ≤ 0.3 nA | 0.096 | 0.105 | 0.109 | schematic | bench `dac_drift` |
| track_error (`track.error_pct`) | ≤ 2 % | 0.049 | 0.037 | 0.140 | schematic | bench `track` |
| track_drift (`track.drift_pct`) | ≤ 0.1 % | 0.006 | 0.005 | 0.022 | schematic | bench `track` |
| track_ratio_mismatch (`track.ratio_pct`, D4) | ±2 %, 3σ of 30 samples | −0.83 to 0.92 (mean 0.04, σ 0.29) | – | – | schematic | bench `track`, 30 mismatch samples |
| track_drift_cold_mismatch, _hot_mismatch (`track.drift_cold_pct`, `drift_hot_pct`) | ±0.1 %, 3σ of 30 samples | −0.014 to 0.019, −0.030 to 0.019 | – | – | schematic | bench `track`, 30 mismatch samples |
| track_supply (`track.supply_ua`) | ≤ 0.2 uA, tt | 0.176 | – | – | schematic | bench `track` |
| track_stability (`track_loop.pm_deg`) | ≥ 45 deg | 73.9 | 78.5 | 62.8 | schematic | bench `track_loop` |
| track_start_up (`track_start.settle_us`) | ≤ 150 us | 71.4 | 120.6 | 49.6 | schematic | bench `track_start` |

With the blind string's own thermal noise, which the noise_track row leaves out as detector noise, the noise
in the hold mode reads 0.451 and 0.551 mV at tt and fast (`make noise-groups`, `doc/runs/noise-groups.txt`,
where the noise of each device group is listed; `doc/notes/noise-groups.md`). The hold bench with four mismatch
samples at fast (`make hold-mismatch`, `doc/runs/hold-mismatch.txt`) ends at 6.12 to 17.50 mV, every pixel
calibrated, against 16.88 mV on the nominal models. The crossed corners (`make crossed-corners`,
`doc/runs/crossed-corners.txt`) ran the OTA, comparator, DAC, DAC loop, DAC start-up, trim drift, decisions,
noise and tracking reference benches at seven more corners. Every row held there but noise_track, which reads
0.531 mV at ff, 1.08 V, 70 C. The closest of the others were noise_corners at 0.471 mV (same corner) and
track_start_up at 140.7 us (ss with bcs passives).

A whole-channel mismatch sample is recorded by `make column-mismatch` in `doc/runs/column-mismatch.txt`
(design review R3). On the extracted core with every device mismatched, sample 1 ended at 19.17 mV and sample 2
at 14.15 mV, both with 16 pixels within 40 mV after 6 frames. That record was made with the DAC as it was
before its reference drains were held at vmid and has not been repeated since.

Wall time in the run of `.ci/run` of 2026-12-21 on 8 cores, each bench at one corner unless said: `column` about
11 minutes (three corners side by side), `late_cal` 15.5, `hold` about 14 a corner (calibration, then the reads
side by side), `supply` 22 for its two slots side by side, `decisions` about 6.5 a corner, `model` about 3 a
corner, a `comparator` sample about 11 s, a `dac` sample about 12 s, a `track` sample about 10 s, the OpenROAD
flow about 8 on two threads, and `ota`, `dac_loop`, `dac_loop_track`, `dac_start`, `dac_drift`, `track_loop`,
`track_start`, `noise`, `noise_track` and `logic` a minute or less each (doc/notes/ci-time.md). That run took
29.2 minutes. The run of 2026-12-22 on a clean clone took 15.3 minutes of wall time on 8 cores. It gave SIGNOFF
PASS for `ctia` and `comparator`, and SIGNOFF OPEN for `column`, whose only failing row is noise_track at fast
(`signoff/pending`).

## Layout

| Cell | Size | Area | DRC, LVS | Extracted wiring | Script | Picture |
|---|---|---|---|---|---|---|
| `ctia` | 55.1 × 53.4 um | 2942 um² | no violation, 37 devices match | 202.6 fF | `layout/ctia.py` | `doc/ctia-layout.png` |
| `comparator` | 22.2 × 22.5 um | 500 um² | no violation, 45 devices match | 66.2 fF | `layout/comparator.py` | `doc/comparator-layout.png` |

The figures are from `signoff run` of `signoff/ctia.toml` and `signoff/comparator.toml`, and the pictures were made
from the GDS by `layout/png.py`.

Each script places the kit's PCells (SG13_dev) and draws its own wiring, and `make layout` writes the GDS into
`build/gds/`. Both cells carry vss as a Metal1 rail along the bottom edge and vdd along the top, with their signal
ports on the side edges, so that the comparator abuts the CTIA's right edge, where `out` leaves. The OTA's input
pair is a cross-coupled quad, and the comparator is mirrored about its centre line, with its input quad
cross-coupled and its gate and latch crossings twisted. Cint is one cap_cmim over the OTA.

## Blocks

| Block | File | Contents |
|---|---|---|
| `ota` | `cells/ota.spice` | folded-cascode OTA, NMOS input pair in two halves a side |
| `ctia` | `cells/ctia.spice` | OTA, Cint (cap_cmim, 4 pF), CMOS reset switch and its driver |
| `comparator` | `cells/comparator.spice` | StrongARM latch with sampled inputs, buffered NAND SR latch, strobe buffer |
| `dac` | `cells/dac.spice` | NMOS binary sink array, PMOS fixed source of 31.5 units, switched half unit, steering switches, code drivers, NMOS and PMOS references of 64 units with their drains held at vmid by sense pairs, start-up pair |
| `track` | `cells/track.spice` | tracking reference: folded-cascode amplifier with a PMOS input pair holding the blind bolometer at `vbias`, cascoded PMOS source and a matched copy of two units into the DAC's `iref`, each unit degenerated by rhigh |
| `column` | `cells/column.spice` | the three blocks wired as the channel, with estimated loads of the wires between them |
| `column_ctrl` | `rtl/column_ctrl.sv` | settle interval, slot and frame timing, per-pixel SAR, 16 × 6-bit code store, limit flags |
| `column_model` | `model/column_model.sv` | real-number model of the channel and the bolometer pair, run under `column_ctrl` in Icarus |

## Pins

| Pin | Dir | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V | one supply |
| `vmid` | in | vdd/2 | mid-scale reference |
| `ibias` | in | 200 nA into the pin | OTA bias |
| `iref` | in | 70.4 nA into the pin | DAC reference, LSB = iref/64 |
| `in` | analog | at vmid | summing node, column line from the array |
| `out` | out | 0.2 V to vdd − 0.2 V | integrator output |
| `reset` | in | digital | closes the reset switch |
| `strobe` | in | digital | a rising edge starts a decision |
| `dec` | out | digital | 1 when out > vmid at the strobe |
| `code[5:0]`, `round` | in | digital | trim code, and the half LSB used during the search |
| `clk`, `rst_n`, `cal` | in | digital | 100 kHz clock, active-low reset, start of calibration |
| `load`, `sdi` | in | digital | code port: while `load` is high outside a calibration, each rising `clk` edge shifts the 96-bit code store towards `sdo` and takes `sdi` in |
| `sdo` | out | digital | code port: the bit that leaves the store, pixel 0's bit 5 first |
| `row[3:0]`, `row_en` | out | digital | selected pixel, and its bias enable (low in reset, idle and settle) |
| `done`, `limit` | out | digital | calibration finished or codes loaded; the selected pixel's code is at an end and its last decision pointed outward (cleared by a load) |
| `vbias` | in | 0.2 V | V_B, the bias of the blind bolometer, `track` only |
| `blind` | analog | at vbias | to the blind bolometer string, 5.68 MΩ at 27 C, `track` only |

## Operation

After `rst_n` is released and `cal` rises, the controller holds the CTIA in reset for 96 clocks (960 us) while
the DAC's gate lines settle, with `row_en` low so that no detector is biased. A pixel slot is then 13 clocks:
reset for 2 clocks while `row` and `code` change, integration for exactly 10 clocks, and 1 clock with `strobe`
high. The controller reads `dec` at the next edge. In frames 1 to 6 it tries one bit a frame from the MSB down,
with `round` adding half an LSB so that the search rounds to the nearest code. Frame 7 applies the final codes
with `round` off, `done` rises at its end, and readout frames follow with the codes held. An end-code pixel whose
frame-7 decision still points outward is flagged in `limit`, which also marks a pixel in the last half LSB of
the range.

In idle and in the readout frames after `done`, `load` turns the code store into one 96-bit shift register,
pixel 0's bit 5 nearest `sdo` and pixel 15's bit 0 nearest `sdi`. A reader changes `load` and `sdi` and samples
`sdo` on the falling clock edge. One pass of 96 clocks reads the stored codes out while it writes new ones, and a
stream shifted back in the same order restores the same codes. While `load` is high the CTIA is held in reset
with `row_en`, `strobe` and `done` low. At the first clock edge after `load` falls, readout frames start at
pixel 0 with the loaded codes and `round` off, and `done` is high. A load clears every limit flag, because no
frame-7 decision has been taken on the codes that came in. A `cal` during a load starts a calibration, a `load`
during a calibration is ignored until `done`, and `rst_n` clears the store.

## Verification

Every figure is judged by `signoff`, the project's sign-off command, which this project needs on the machine
(with ngspice, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME` and the SG13G2
kit under `$PDK_ROOT`). Only a run whose last line reads
`SIGNOFF PASS` is signed off. `signoff/column.toml` lists the cells, benches and the project's own rows, and it
includes the specification's locked rows from `signoff/column.limits.toml`. What is not met or not built yet is
listed in `signoff/pending`, which `signoff run` prints.

| Bench | Deck | Figures |
|---|---|---|
| `column` | `benches/column.sp` | `residual_mv`, `frames`, `pixels_ok`: whole channel from power-up, 16 pixels, 8 frames |
| `late_cal` | `benches/late_cal.sp` | `residual_mv` with `cal` 50 ms after reset and pixel 0 at −3 nA |
| `decisions` | `benches/decisions.sp` | `count`, `wrong`, `near`: 101 comparator decisions in the channel, out stepped by 0.1 mV across the threshold |
| `hold` | `benches/hold_calibrate.sp`, `benches/hold_read.sp`, `olari/hold.py` | `residual_mv`, `calibrated_ok`: calibration at 27 C with the fixed-bias array and the tracking reference, codes shifted out, loaded back at the corner's other temperature (both ends at tt), one readout frame |
| `supply` | `benches/supply_slot.sp`, `olari/supply.py` | `current_ua`, `controller_ua`, `analog_ua` over two slots of frame 1, with the synthesised controller on the kit's standard cells |
| `model` | `olari/model.py`, `benches/model_*.sp`, `model/column_model.sv` | `agreement_mv`: DAC, CTIA and comparator simulated for the model's parameters, then two pixels on the model and on transistors |
| `logic` | `benches/logic/` | `failures` of the controller's testbench around the model, and `unknown_outputs` of its reset test, in Icarus |
| `flow` | `flow/` | `violations`, `setup_slack_ns`, `hold_slack_ns` of the controller after the stock OpenROAD flow, timed by OpenSTA at the slow and fast corners with a 5 % derate |
| `ota` | `benches/ota.sp` | `gain_db`, `pm_deg` with Cint in feedback and the comparator as load |
| `comparator` | `benches/comparator.sp` | `offset_mv` by a binary search, one value a mismatch sample |
| `dac` | `benches/dac.sp` | `min_step_lsb`, `span_na`, `lsb_na`, `dnl_lsb`, `midpoint_lsb` from a 64-code sweep |
| `dac_loop`, `dac_loop_track` | `benches/dac_loop.sp`, `benches/dac_loop_track.sp` | `peaking_db`, the worse of the two reference loops' closed-loop peaking, with the bench's iref and with the tracking reference |
| `dac_start` | `benches/dac_start.sp` | `start_error_na`: the trim of frame 1's first trial after power-up against its settled value |
| `dac_drift` | `benches/dac_drift.sp`, `olari/drift.py` | `drift_na`: code sweeps with the tracking reference at 27 C and at the corner's temperature and supply ends |
| `track`, `track_loop`, `track_start` | `benches/track.sp`, `olari/track.py`, `benches/track_loop.sp`, `benches/track_start.sp` | `error_pct`, `drift_pct`, `supply_ua` at 0, 27 and 70 C, and the signed `ratio_pct`, `drift_cold_pct`, `drift_hot_pct` for the mismatch rows; `pm_deg` of its loop; `settle_us` from power-up |
| `noise`, `noise_track` | `benches/noise.sp`, `benches/noise_track.sp`, `benches/noise_channel.spice` | `output_mv` at both end codes with the bench's iref and with the tracking reference (blind string noiseless), an estimate from .noise on the Cint read from each run (`cint_code0_pf`, `cint_code63_pf`), and the share of each device group |
| `dac_settle`, `dac_settle_track` | `benches/dac_settle.sp`, `benches/dac_settle_track.sp` | `settle_us`: when the trims at both end codes stay within 0.1 nA after power-up, with either reference (no row; `make dac-settle`) |

`signoff/ctia.toml` and `signoff/comparator.toml` are the configurations of the drawn cells (kind analog). They
judge DRC in the kit's KLayout deck, LVS and extraction, and run the `ota` and `comparator` benches on the
extracted cell, with the other blocks' schematics as loads. `signoff/column.toml` simulates the same extracted
netlists through the cells' `layout` keys. Five faults are planted, each a patch that signoff applies to a copy:
a wire of the CTIA's input quad drawn to the wrong net (caught by LVS in `signoff/ctia.toml`), a DAC bit drawn
with 14 units instead of 16 (caught by `dac_monotonic`), the code bus reversed between the controller's nets and
the DAC in `cells/column.spice` (caught by `model_agreement`), the limit flag at code 0 taken from the
wrong decision in `rtl/column_ctrl.sv` (caught by `logic_bench`), and the DAC's NMOS sense pair taking its
reference input from the bias net instead of vmid (caught by `trim_drift`).

The channel benches share `benches/channel.spice`: the supply, vmid and both references ramp from zero
(`benches/power_up.spice`, `benches/supply_ramp.spice`), the controller runs in Icarus through ngspice's d_cosim
(`benches/controller_cosim.spice`), and its outputs reach the blocks through 5 kΩ with 2 ns edges. The supply bench
instead runs the controller synthesised by `rtl/synth.tcl` on the kit's standard-cell SPICE, written by
`olari/netlist.py`. A run from power-up through the settle interval would take well over an hour on its 10,400
devices, so each of the two slots of frame 1 starts from the channel's operating point with the
controller in the state that Icarus finds on its gate netlist, and the two slots run side by side
(`doc/notes/supply-transistor-controller.md`). The bolometer array (`benches/array.spice`) follows R(T) = R(T0)(1 +
α(T − T0)) with its own thermal node for each detector, and the static errors are `.param` lines in
`benches/pixels.spice`. With `fixed=1` it biases detector and reference from the fixed V_B of the shutterless mode.
The hold bench (`benches/hold.spice`) uses that bias, the tracking reference with its blind bolometer string
(`benches/track_blind.spice`) and the near-threshold set `benches/pixels_near.spice`, whose errors each lie within
0.1 nA of a decision threshold of that channel at tt. `benches/strobe_steps.spice` puts a breakpoint every 0.5 ns for 10 ns after each strobe
edge. The kit's MOS models reach ngspice through OSDI without per-iteration voltage limiting, and a longer step
across the latch's decision could drive a Newton iterate to NaN (`doc/notes/column-slow-stall.md`).

The measurement code in `olari/` (raw files, sampling at the strobe, convergence, decisions and their threshold,
DNL, noise weighting, the model's parameters, the flow's reports, the gate netlist and the supply bench's
presets) is tested by `pytest` on synthetic data with known answers and on truncated and garbled files.

## Use

| Command | What it does |
|---|---|
| `make layout` | the drawn cells' GDS in `build/gds/` |
| `make calibrate` | the whole channel at the typical corner, with its pixel table (`CORNER=slow` for another) |
| `make test` | `pytest`, then `signoff run` on each configuration in `signoff/`, side by side on the machine's cores |
| `make column-mismatch` | two whole-channel mismatch samples at tt, recorded in `doc/runs/column-mismatch.txt` |
| `make crossed-corners` | the block benches at the crossed corners of `corners/crossed.toml`, recorded in `doc/runs/crossed-corners.txt` |
| `make datasheet` | the datasheet's plots in `doc/`, from runs of the `ota`, `dac` and `model` benches and of the model |
| `make hold-sweep` | the model's hold runs over die temperature with and without the tracking reference, `doc/model-hold.png` and `doc/runs/hold-sweep.txt` |
| `make hold-bench-iref` | the hold bench with the bench's fixed iref in place of the tracking reference, recorded in `doc/runs/hold-bench-iref.txt` |
| `make hold-mismatch` | four mismatch samples of the hold bench at the fast corner, recorded in `doc/runs/hold-mismatch.txt` |
| `make noise-groups` | the noise benches at tt and fast with the share of each device group, and with the blind string's own noise, recorded in `doc/runs/noise-groups.txt` |
| `make dac-settle` | the DAC's settling from power-up with either reference at every corner, recorded in `doc/runs/dac-settle.txt` |

Python 3.11 with numpy, scipy, pytest and matplotlib is used (`requirements.txt`). `.ci/run` installs them and
calls `make test`.

## Documents

- `doc/datasheet.md`: the channel's datasheet, with every row and its figure at each corner.
- `doc/design_review.rst`: the review of the plan, each case with its fix and the test that covers it.
- `doc/notes/`: design failures met so far, each with its cause and fix.
- `doc/runs/`: records of the runs too long for CI, each written by its make target.
