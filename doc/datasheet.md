# olari-column datasheet

olari-column is the self-calibrating column readout channel of an uncooled microbolometer imager on IHP SG13G2.
One channel reads a column of 16 pixels. Each pixel's detector-minus-reference current, plus a trim current from a
6-bit current DAC, is integrated for 100 us on 4 pF by a capacitive transimpedance amplifier (CTIA). At power-up
the channel finds every pixel's trim code by a successive-approximation search over seven frames, so that each
calibrated pixel integrates to within ±40 mV of mid-scale for detector errors anywhere in ±30 nA. The trim acts at
the summing node, so a detector's offset never uses up integrator swing. In the shutterless hold mode the codes
are found once, stored outside the chip through a serial code port and loaded back at power-up, and a tracking
reference keeps them valid from 0 to 70 C and over the supply range (section Shutterless hold mode).

```
  array                              channel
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

## Pins

| Pin | Dir | Level | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V | one supply for the analog blocks and the controller |
| `vmid` | in | vdd/2 | mid-scale reference |
| `ibias` | in | 200 nA into the pin | OTA bias |
| `iref` | in | 70.4 nA into the pin | DAC reference, LSB = iref/64 = 1.1 nA |
| `in` | analog | at vmid | summing node, the column line from the array |
| `out` | out | 0.2 V to vdd − 0.2 V | integrator output, to the column's sample-and-hold |
| `clk` | in | digital | 100 kHz column clock |
| `rst_n` | in | digital | asynchronous reset, active low |
| `cal` | in | digital | a rising edge starts a calibration |
| `row[3:0]` | out | digital | selected pixel |
| `row_en` | out | digital | bias enable of the selected pixel, low in reset, idle and the settle interval |
| `done` | out | digital | high from the end of frame 7, and from the first clock after `load` falls, until the next `cal`, `load` or reset |
| `limit` | out | digital | the selected pixel's code is at an end and its frame-7 decision pointed outward (cleared by a load) |
| `load`, `sdi`, `sdo` | in, in, out | digital | serial code port (section Shutterless hold mode) |

Inside the channel the controller drives `reset`, `strobe`, `code[5:0]` and `round`, and reads `dec` from the
comparator. These nets are not pins of the IP.

## Operation

After `rst_n` is released, a rising edge of `cal` (seen two clocks later through a synchroniser) starts a
calibration. The controller first holds the CTIA in reset for a settle interval of 96 clocks (960 us) while the
DAC's gate lines settle from power-up, with `row_en` low. A pixel slot then takes 13 clocks, and a frame is 16 slots (2.08 ms).

| Slot phase | Clocks | What happens |
|---|---|---|
| reset | 2 | `row` and `code` change, the reset switch holds `out` at vmid |
| integrate | 10 | the net current at `in` integrates on Cint for exactly 100 us |
| compare | 1 | `strobe` fires the StrongARM latch, and the controller reads `dec` at the next edge |

Frames 1 to 6 try one bit a frame, MSB first, with `round` adding half an LSB so that the search rounds to the
nearest code. Frame 7 applies the final codes with `round` off. `done` rises at its end, which is 1555 clocks
(15.55 ms) after the `cal` edge, and readout frames follow with the codes held. The DAC sources
(31.5 − code + ½·round) LSB into `in` and the CTIA inverts, so a pixel with a detector error of e nA settles
near code 31.5 + e/LSB. A second `cal` during a search restarts it from the settle interval with the codes
cleared, and `rst_n` returns every output to its idle value at once (`reset` high, code 32, the rest low).

The limit flag marks an end-code pixel (0 or 63) whose frame-7 decision still points outward. That includes a
pixel in the last half LSB of the range, which is still within the ±40 mV window (design review R9). An end-code
pixel whose error lies beyond the DAC's end current (34.29 nA at tt, row dac_span) is flagged, and its residual
grows by the CTIA's gain (24.80 mV/nA at tt) for each nA beyond that end.

## Performance

Every figure is from `signoff run` of `signoff/column.toml` in `make test`, the run of continuous integration
for this release, unless the table names another run. "Extracted" means the drawn `ctia` and `comparator`
simulated from their extracted netlists, with the DAC and the tracking reference as schematics. Corners are
tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives).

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
| noise (`noise.output_mv`), noise_corners (own row) | ≤ 0.5 mV (the specification's at tt) | 0.411 | 0.366 | 0.471 | extracted core, DAC schematic, an estimate from .noise | bench `noise` |
| noise_track (own row) | ≤ 0.5 mV | 0.439 | 0.379 | 0.533 (fails) | extracted core, DAC and `track` schematics, an estimate from .noise | bench `noise_track` |
| model_agreement (`model.agreement_mv`) | ≤ 10 mV | 0.05 | 0.21 | 0.05 | model against extracted core, DAC schematic | bench `model` |
| logic_bench (`logic.failures`) | 0 failures | 0 | – | – | RTL around the model | bench `logic` |
| logic_reset (`logic.unknown_outputs`) | 0 outputs | 0 | – | – | RTL | bench `logic` |
| flow_violations (`flow.violations`) | 0 | 0 | – | – | routed controller | bench `flow` |
| flow_setup_slack (`flow.setup_slack_ns`) | ≥ 0 ns | 2997.6 (slow) | – | – | routed controller, 5 % derate | bench `flow` |
| flow_hold_slack (`flow.hold_slack_ns`) | ≥ 0 ns | 0.106 (fast) | – | – | routed controller, 5 % derate | bench `flow` |

## Supply current

The channel draws 2.48 uA from a 1.2 V supply at the typical corner, averaged over the first two slots of
frame 1 with the controller synthesised onto the kit's standard cells and simulated as transistors beside the
analog blocks. The controller's share is 0.49 uA, and the analog blocks draw 1.99 uA (OTA branches
and bias legs, the DAC's references, sense pairs, start-up pair and fixed source, comparator and drivers). Bench bolometer and
reference currents are not included, and neither is the tracking reference, which draws 0.18 uA besides its
blind string's current in the shutterless mode. Each slot starts from the channel's operating point with the
controller in the state that Icarus finds on its gate netlist at that point of the schedule
(`doc/notes/supply-transistor-controller.md`), because a run of its 10,400 devices from power-up would take
over an hour.

## Noise

The integrator's output noise over one 100 us integration, detector noise excluded, is an estimate from .noise,
because ngspice has no periodic noise analysis. The noise benches close the CTIA's loop at DC with a bench-only
element, weight the current noise at `in` by |sin(πfT)/(πf·Cint)|² from 0.1 Hz, add the sampled reset noise from a
run in reset, and take the worse end code (63 in every run here). Cint is read from each run's own transimpedance
|out/in| at 1 kHz, and the benches print it (`cint_code0_pf`, `cint_code63_pf`). It is 4.02, 4.42 and 3.62 pF at
tt, slow and fast, because the cap_cmim follows the corner's passives, and the benches stop if |out/in| departs
from an integrator's by more than 1 % between 100 Hz and 10 kHz. `noise` takes the DAC's iref from the bench, and
`noise_track` from the tracking reference with its blind string noiseless.

| Reference of the DAC | tt | slow | fast | crossed corners, worst | Run |
|---|---|---|---|---|---|
| bench iref (rows noise at tt, noise_corners) | 0.411 | 0.366 | 0.471 | 0.471 (ff, 1.08 V, 70 C) | bench `noise`; `make crossed-corners` |
| tracking reference (row noise_track) | 0.439 | 0.379 | 0.533 | 0.531 (ff, 1.08 V, 70 C) | bench `noise_track`; `make crossed-corners` |
| tracking reference, blind string with its thermal noise | 0.451 | – | 0.551 | – | `make noise-groups` |

Every figure is in mV rms at `out`, and the limit is 0.5 mV. The specification sets it at tt, where both
references meet it. With the tracking reference the noise fails the project's own noise_track row at fast, at
0.533 mV, and at the crossed corner ff, 1.08 V, 70 C, at 0.531 mV. The row stands as unmet in `signoff/pending`.
The bit units, the fixed source, the CTIA and the reset term alone come to 0.336 mV at tt and 0.383 mV at fast,
and the DAC's reference path (64-unit NMOS reference, leg and PMOS reference) adds 0.224 mV at tt. The tracking
reference adds 0.158 mV at tt and 0.225 mV at fast, and the blind string's thermal noise 0.106 and 0.141 mV more.
The string is modelled without 1/f noise, which a real string of bolometers has. Its noise and the tracking
reference's low-frequency noise are common to every pixel of the column, so they show as column stripes rather
than as pixel noise. The noise of each device group at tt and fast is in `doc/runs/noise-groups.txt` and
`doc/notes/noise-groups.md`.

## Calibration over substrate temperature and detector errors

The records too long for a transistor run come from the channel's real-number model (`model/column_model.sv`),
which runs under the controller RTL in Icarus. At each corner the `model` bench simulates the DAC (64 codes with
`round` off and on), the CTIA (end-of-integration output for six input currents, which gives its gain and its
output at zero net input) and the comparator (input offset by a binary search), writes these as the model's
parameters, and checks the model against two pixels of the whole channel on transistors at errors half an LSB
from every decision threshold. Model and transistors find the same codes, and their residuals agree to
0.06, 0.26 and 0.09 mV at tt, slow and fast. The parameters below are from the run of `make datasheet`.

| Corner | LSB (nA) | Gain (mV/nA) | Output at zero input (mV) | Comparator offset (mV) |
|---|---|---|---|---|
| tt | 1.090 | 24.80 | −0.01 | 0.27 |
| slow | 1.088 | 22.65 | −0.14 | 0.27 |
| fast | 1.090 | 27.51 | −0.32 | 0.27 |

![Calibrated residual of the 16 pixels over substrate temperature, from the model](model-substrate.png)

`doc/model-substrate.png` calibrates the 16 pixels of the channel bench (errors from −30.25 to +29.75 nA, with
self-heating) for a substrate from 0 to 70 C in 5 C steps. The bench holds the reference current at 1 uA at any
substrate temperature, so the error hardly moves with it, and every residual stays within ±20 mV at every corner
(worst 13.38, 12.57 and 15.24 mV in the run of `make datasheet`). A pixel whose error sits close to a decision
threshold can land one code apart as the substrate moves, and its line then steps by about one LSB.

![Residual histogram over random detector errors, from the model](model-histogram.png)

`doc/model-histogram.png` calibrates 100 seeded sets of 16 random errors within ±30 nA at each corner's
temperature. The worst residuals in the run of `make datasheet` are 13.54, 12.51 and 15.15 mV at tt, slow and
fast, all within the stretch goal of ±20 mV. Two mismatch samples of the whole channel on transistors
(`make column-mismatch`) ended at 19.17 and 14.15 mV. They were run with the DAC as it was before its reference
drains were held at vmid and have not been repeated since.

## Shutterless hold mode

A camera without a shutter cannot calibrate in the field, because the scene is not uniform. In the shutterless
mode the codes are found once at 27 C behind a uniform source, read out through the code port and stored outside
the chip, and loaded back at every power-up. The array is then biased from a fixed V_B = I_B·R_ref(T0) = 0.2 V,
so each detector error scales with R(T0)/R(T) as the die and the array's substrate warm, 9.4 % at 70 C and −5.1 %
at 0 C. The DAC's reference comes from the tracking reference `track`, which holds a blind bolometer string
(thermally shorted to the die) at V_B and delivers twice its current, 2·V_B/R_blind(T), into `iref`. The trims then scale
with the errors, so a code found at 27 C trims the same fraction at any temperature.

### Code port

| Pin | Dir | Level | Description |
|---|---|---|---|
| `load` | in | digital | while high outside a calibration, each rising `clk` edge shifts the code store one bit towards `sdo` and takes `sdi` in |
| `sdi` | in | digital | serial code in |
| `sdo` | out | digital | serial code out, the bit that the next shift edge moves out |

In idle and in the readout frames after `done`, `load` turns the 16 × 6-bit code store into one 96-bit shift
register. `sdo` shows pixel 0's bit 5 first, down to pixel 15's bit 0, and `sdi` enters at pixel 15's bit 0.
`sdo` is the store's end bit itself, so it shows pixel 0's MSB before the first shift edge. A reader changes
`load` and `sdi` and samples `sdo` on the falling clock edge, since neither input is synchronised. One pass of
96 clocks (0.96 ms) reads the stored codes out while it writes new ones, and a stream shifted back in the same
order restores the same codes.

While `load` is high the CTIA is held in reset with `row_en`, `strobe` and `done` low, and `code` follows
pixel 0's code. At the first clock edge with `load` low, readout frames start at pixel 0 with the loaded codes,
`round` off and `done` high. A `cal` during a load starts a calibration, a `load` during a calibration is
ignored until `done`, and `rst_n` clears the store.

There is no settle interval after a load. After power-up the DAC's trims come within 0.1 nA (2.5 mV at `out`) of
their settled values in 0.80, 1.00 and 0.65 ms at tt, slow and fast with the tracking reference, and in 0.80,
0.99 and 0.61 ms with a fixed iref, with the supply, vmid, the bias and V_B rising from zero in 10 us
(`make dac-settle`, `doc/runs/dac-settle.txt`). At slow that is longer than the 96 clocks of a load (0.96 ms).
The first integration after a load starts two clocks after `load` falls, 0.98 ms after the load began, so a
first load that starts once the supply has risen still meets a settled DAC. The hold bench starts it 20 us after
the end of the ramp. A camera whose supply, references or bias rise more slowly must start the first load
correspondingly later, or discard the first readout frame after it.

A load clears every limit flag, because no frame-7 decision has been taken on the codes that came in. `limit`
therefore stays low in the readout frames after a load until the next calibration.

### Tracking reference

| Pin | Dir | Level | Description |
|---|---|---|---|
| `vbias` | in | 0.2 V | V_B, from the same source as the array's bias |
| `blind` | analog | at vbias | to the blind bolometer string, 5.68 MΩ·(1 + α(T − T0)) to ground, 35.2 nA at 27 C |
| `iref` | out | at vmid | twice the blind current, 70.4 nA at 27 C, into the DAC's `iref` |
| `ibias` | in | the channel's bias line | bias, mirrored from the CTIA's bias diode with no DC current drawn |

A folded-cascode amplifier with a PMOS input pair holds `blind` at `vbias` through a cascoded PMOS source, and a
copy of two matched units with the same cascode gate sources twice that current into `iref`. The cascodes keep
both drains at the same voltage, so the copy does not follow the DAC's iref node. Each unit (the source and the
two copy units) is a PMOS in weak inversion over 6.2 Mohm of rhigh, which drops 0.22 V at tt. The degeneration
makes each unit's current noise close to the resistor's thermal noise, with little flicker, and divides the
devices' threshold and width errors by about seven, so the ratio holds in mismatch
(`doc/notes/track-noise.md`, `doc/notes/track-mismatch.md`). The block draws 0.18 uA from vdd at tt besides the
blind string's current, the copy's second 35.2 nA included.

### Hold figures

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| hold_residual (`hold.residual_mv`) | ≤ 40 mV | 14.77 (0 and 70 C) | 12.16 (0 C) | 16.88 (70 C) | extracted core, DAC and `track` schematics |
| near_function (`hold.calibrated_ok`) | 16 pixels, tt | 16 | – | – | extracted core, DAC and `track` schematics |
| trim_drift (`dac_drift.drift_na`) | ≤ 0.3 nA | 0.096 | 0.105 | 0.109 | schematic |
| track_error (`track.error_pct`) | ≤ 2 % | 0.049 | 0.037 | 0.140 | schematic |
| track_drift (`track.drift_pct`) | ≤ 0.1 % | 0.006 | 0.005 | 0.022 | schematic |
| track_ratio_mismatch (`track.ratio_pct`) | ±2 %, 3σ of 30 samples | −0.83 to 0.92 (mean 0.04, σ 0.29) | – | – | schematic |
| track_drift_cold_mismatch (`track.drift_cold_pct`) | ±0.1 %, 3σ of 30 samples | −0.014 to 0.019 | – | – | schematic |
| track_drift_hot_mismatch (`track.drift_hot_pct`) | ±0.1 %, 3σ of 30 samples | −0.030 to 0.019 | – | – | schematic |
| track_supply (`track.supply_ua`) | ≤ 0.2 uA, tt | 0.176 | – | – | schematic |
| track_stability (`track_loop.pm_deg`) | ≥ 45 deg | 73.9 | 78.5 | 62.8 | schematic |
| track_start_up (`track_start.settle_us`) | ≤ 150 us | 71.4 | 120.6 | 49.6 | schematic |
| noise_track (`noise_track.output_mv`) | ≤ 0.5 mV | 0.439 | 0.379 | 0.533 (fails) | extracted core, DAC and `track` schematics |

The mismatch rows take 30 fixed-seed samples at tt, each drawn once and run at 0, 27 and 70 C, and give the mean
± 3σ of the signed ratio error at 27 C and of its change to each end.

The hold bench calibrates the 16 pixels of `benches/pixels_near.spice`, each within 0.1 nA of a decision
threshold so that each starts about half an LSB from its code, at 27 C with the corner's process and supply. It
shifts the codes out through `sdo`, then loads them back through `sdi` in a second run at the corner's other
temperature (0 C at slow, 70 C at fast, both at tt) and reads one frame. The residual is the worst |out − vmid| of
that frame. The trim drift row compares the DAC's trims with the tracking reference, scaled back by
R_blind(T)/R_blind(T0), between 27 C and the corner's temperature and supply ends.

The same hold bench with the bench's fixed iref in place of the tracking reference (`make hold-bench-iref`,
`doc/runs/hold-bench-iref.txt`) ends at 58.8 mV at tt (70 C; 46.3 mV at 0 C), 43.5 mV at slow (0 C) and 65.6 mV at
fast (70 C), against 14.8, 12.2 and 16.9 mV with the tracking reference.

With four mismatch samples at fast, every device of the channel drawn, the hold bench calibrates all 16 pixels
in every sample and ends at 6.12, 6.28, 17.50 and 8.71 mV at 70 C, against 16.88 mV on the nominal models
(`make hold-mismatch`, `doc/runs/hold-mismatch.txt`). Those runs once stopped on 'timestep too small' just after
the supply ramp, where the CTIA's output mirror turns back on in one long step, and the benches that ramp the
supply now keep the steps short there (`doc/notes/hold-mismatch-stop.md`).

![Held codes over die temperature, with and without the tracking reference, from the model](model-hold.png)

`doc/model-hold.png` shows the hold mode on the model. The codes are found at 27 C with the array under the fixed
bias and loaded back through the code port, and one readout frame is read at each die temperature from 0 to 70 C,
with block parameters from runs at 0, 27 and 70 C. Each curve is the worst pixel of the near-threshold set and of
100 seeded random sets within ±30 nA. With the bench's fixed iref the trims stay put while every error scales by
R(T0)/R(T), so the worst residual leaves the ±40 mV window below 4.5 to 11 C and above 42 to 47.5 C, and
reaches 92 mV at fast and 70 C. With the tracking reference the worst residual stays between 12 and 18 mV at
every corner and temperature (17.6 mV at fast and 70 C, run of `make hold-sweep`, `doc/runs/hold-sweep.txt`). At
tt the transistor hold bench and the model agree to within 0.05 mV (12.91 and 14.77 mV on transistors, 12.96 and
14.74 mV on the model, at 0 and 70 C).

## Loop gain and DAC

![CTIA loop gain and phase in integration](ota-loop.png)

`doc/ota-loop.png` is the CTIA loop in integration, with Cint in feedback and the comparator as load, on the
extracted core. The loop crosses 0 dB near 1.2 MHz with 78 to 83 degrees of margin.

![DAC transfer and DNL](dac-transfer.png)

`doc/dac-transfer.png` is the DAC's current into `in` against code with `round` off, and the DNL of each step,
without mismatch. The specification's DNL figure is the worst of 30 mismatch samples at tt (0.288 LSB at sample
14, row dac_dnl in the Performance table).

The DAC's NMOS reference and the PMOS reference of its fixed source have 64 units each, twice the MSB, with
`iref` at 70.4 nA, so that the noise of the reference path, which every unit in use copies, reaches `in` at half
the power that a 32-unit reference gave (`doc/notes/noise-groups.md`). Each reference has its drain held at
vmid, where the outputs' drains sit, by a differential pair that steers its tail into a diode on the gate line:
16 nA into 10 units on the NMOS line, 38 nA into 16 units on the PMOS line, which a 64-unit NMOS leg feeds. The
long units' current follows Vds by 13 to 15 %/V, and the gate lines' gate current comes from the pairs, never
from the reference current, so the LSB stays at iref/64 and the mid-point near zero over temperature and supply
(`doc/notes/dac-drift.md`). The two loops peak by at most 1.3 dB in closed loop with either the bench's iref or
the tracking reference as the source, at the three corners and the seven crossed ones. A start-up pair with a
built-in offset of about 0.2 V steers 28 nA more into the NMOS gate line while iref sits well above vmid after
power-up, so that the tracking reference's copy stays in saturation (`doc/notes/dac-start-up-track.md`). The
DAC settles within 0.1 nA about 1 ms after power-up at the slow corner, which sets the settle interval of 96
clocks (`doc/notes/dac-settle-interval.md`, `make dac-settle`).

## Controller

`rtl/column_ctrl.sv` is synthesisable SystemVerilog. Its testbench (`benches/logic/column_ctrl_tb.sv`) runs the
controller around the model through 34 calibrations and checks every output at every clock against a
reference, the final codes against an ideal search, the limit flags, a second `cal` during a search and `rst_n`
within a frame. For the code port it writes and reads back four patterns (all zeros, all ones, alternating and a
walking one) bit for bit, shifts calibrated codes out and back in, and runs `load`, `cal` and `rst_n` across
each other. The reset test holds 72 copies in reset from unknown and known inputs and finds no unknown
output afterwards. The stock OpenROAD flow (`flow/`) places and routes the controller on sg13g2 standard cells
with no routing, antenna or electrical violation. OpenSTA on the routed netlist with its extracted parasitics and
a 5 % derate gives a worst setup slack of 2997.6 ns (slow, on `load`, which is timed from the falling clock edge)
and a worst hold slack of 0.106 ns (fast).

## Layout

| Cell | Size | Area | Picture |
|---|---|---|---|
| `ctia` | 55.1 × 53.4 um | 2942 um² | ![ctia](ctia-layout.png) |
| `comparator` | 22.2 × 22.5 um | 500 um² | ![comparator](comparator-layout.png) |

Both cells pass the kit's DRC and match their schematics in LVS (`signoff/ctia.toml`, `signoff/comparator.toml`).
The DAC, the tracking reference and the channel's wiring stay schematics with estimated wire loads.

## Plots

`make datasheet` regenerates every plot from runs made in the same call: `signoff sim signoff/column.toml ota dac
model --corner tt,slow,fast --samples 0 --out build/signoff/datasheet`, then `python3 -m olari.model run` on the
parameter file that the model bench wrote at each corner, then `olari.plots` and `layout/png.py`. Each plot's
title names the command that made it. `make hold-sweep` makes `doc/model-hold.png` and its record
`doc/runs/hold-sweep.txt` from the model bench at 0, 27 and 70 C for each process corner, with the tracking
reference's DAC levels too, and from the model's hold runs.

| Plot | Shows | From |
|---|---|---|
| `doc/ota-loop.png` | CTIA loop gain and phase in integration, crossover marked, at tt, slow and fast | bench `ota` (`ota_loop.txt`), extracted core |
| `doc/dac-transfer.png` | DAC current into `in` against code with `round` off, and the DNL of each step, without mismatch | bench `dac` (`dac_sweep.txt`), schematic |
| `doc/model-substrate.png` | calibrated residual of the 16 pixels of `benches/pixels.spice` from 0 to 70 C in 5 C steps, a panel a corner | model, `--errors benches/pixels.spice --tsub 0 5 ... 70` |
| `doc/model-histogram.png` | calibrated residual of 100 seeded sets of 16 random errors within ±30 nA | model, `--random 100 --seed 1` |
| `doc/model-hold.png` | worst residual with the codes of 27 C loaded back, die from 0 to 70 C, with and without the tracking reference | `make hold-sweep`: the model bench at 0, 27 and 70 C, then `python3 -m olari.model hold` |
| `doc/ctia-layout.png`, `doc/comparator-layout.png` | the drawn core | `klayout -zz -r layout/png.py` on the GDS of `make layout` |
