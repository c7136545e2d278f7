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
| `iref` | in | 35.2 nA into the pin | DAC reference, LSB = iref/32 = 1.1 nA |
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
pixel in the last half LSB of the range, which is still within the ±40 mV window (design review R9). For
example, the model with the typical corner's block parameters (self-heating off) puts a +25 nA pixel at code 53
and a +36 nA pixel at code 62, neither flagged. A −35 nA pixel ends at code 0 with a residual of 7.8 mV and is
flagged, and so is a −36 nA pixel, whose residual of 32.5 mV is still inside the window.

## Performance

Every figure is from `signoff run` of `signoff/column.toml` in `make test`, the run of continuous integration
for this release, unless the table names another run. "Extracted" means the drawn `ctia` and `comparator`
simulated from their extracted netlists, with the DAC as a schematic, as the specification sets. Corners are
tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives).

| Row | Limit | tt | slow | fast | From | Run |
|---|---|---|---|---|---|---|
| function_tt, function (`column.pixels_ok`) | 16 pixels | 16 | 16 | 16 | extracted | bench `column` |
| residual (`column.residual_mv`) | ≤ 40 mV (stretch ≤ 20) | 14.04 | 12.85 | 16.37 | extracted | bench `column` |
| convergence (`column.frames`) | ≤ 7 frames | 6 | 6 | 6 | extracted | bench `column` |
| supply (`supply.current_ua`) | ≤ 6 uA (stretch ≤ 3), tt | 2.29 (controller 0.47) | – | – | extracted, controller on standard cells | bench `supply` |
| ota_gain (`ota.gain_db`) | ≥ 60 dB | 69.91 | 70.17 | 69.03 | extracted | bench `ota` |
| ota_phase_margin (`ota.pm_deg`) | ≥ 55 deg | 79.76 | 82.49 | 78.17 | extracted | bench `ota` |
| comparator_offset (`comparator.offset_mv`) | ±15 mV, 3σ | 5.44 (50 samples) | – | – | extracted | bench `comparator` |
| dac_monotonic (`dac.min_step_lsb`) | ≥ 0 LSB | 0.996 | 0.941 | 0.999 | schematic | bench `dac` |
| dac_span (`dac.span_na`) | ≥ 30 nA | 34.68 | 34.19 | 33.46 | schematic | bench `dac` |
| dac_dnl (`dac.dnl_lsb`) | ≤ 0.5 LSB | 0.444 (worst of 30 samples) | – | – | schematic | bench `dac` |
| noise (`noise.output_mv`) | ≤ 0.5 mV, tt | 0.446 | – | – | extracted, estimate from .noise | bench `noise` |
| model_agreement (`model.agreement_mv`) | ≤ 10 mV | 0.03 | 0.03 | 0.12 | model against extracted | bench `model` |
| logic_bench (`logic.failures`) | 0 | 0 | – | – | RTL with the model | bench `logic` |
| logic_reset (`logic.unknown_outputs`) | 0 | 0 | – | – | RTL | bench `logic` |
| flow_violations (`flow.violations`) | 0 | 0 | – | – | routed controller | bench `flow` |
| flow_setup_slack (`flow.setup_slack_ns`) | ≥ 0 ns | 7997.57 (worst of slow and fast) | – | – | routed controller | bench `flow` |
| flow_hold_slack (`flow.hold_slack_ns`) | ≥ 0 ns | 0.106 (worst of slow and fast) | – | – | routed controller | bench `flow` |

The project adds rows of its own, also judged in every run.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| near_function: 16 pixels each within 0.1 nA of a threshold | 16 pixels, tt | 16 (worst 15.54 mV) | – | – | extracted |
| late_cal_residual: `cal` 50 ms after reset, pixel 0 at −3 nA | ≤ 40 mV, tt | 15.72 | – | – | extracted |
| decisions_count, _wrong, _near: comparator in the channel | ≥ 100, 0, ≥ 1 | 121, 0, 2 | 121, 0, 2 | 121, 0, 2 | extracted |
| dac_lsb | 0.97 to 1.22 nA | 1.131 | 1.092 | 1.175 | schematic |
| dac_loop_peaking: DAC reference loop | ≤ 2.3 dB | 1.14 | 1.46 | 1.79 | schematic |

## Supply current

The channel draws 2.29 uA from a 1.2 V supply at the typical corner, 2.7 uW, averaged over the first two slots
of frame 1 with the controller synthesised onto the kit's standard cells and simulated as transistors beside the
analog blocks. The controller's share is 0.47 uA, and the analog blocks draw 1.81 uA (OTA branches and bias legs,
DAC reference leg and fixed source, comparator and drivers). Bench bolometer and reference currents are not
included. Each slot starts from the channel's operating point with the controller in the state that Icarus
finds on its gate netlist at that point of the schedule (`doc/notes/supply-transistor-controller.md`), because a
run of its 8,800 devices from power-up would take an estimated 45 to 100 CPU-minutes.

## Calibration over substrate temperature and detector errors

The records too long for a transistor run come from the channel's real-number model (`model/column_model.sv`),
which runs under the controller RTL in Icarus. At each corner the `model` bench simulates the DAC (64 codes with
`round` off and on), the CTIA (end-of-integration output for six input currents, which gives its gain and its
output at zero net input) and the comparator (input offset by a binary search), writes these as the model's
parameters, and checks the model against two pixels of the whole channel on transistors at errors half an LSB
from every decision threshold. Model and transistors find the same codes, and their residuals agree to
0.03, 0.03 and 0.12 mV at tt, slow and fast.

| Corner | LSB (nA) | Gain (mV/nA) | Output at zero input (mV) | Comparator offset (mV) |
|---|---|---|---|---|
| tt | 1.131 | 24.77 | −0.11 | 0.26 |
| slow | 1.092 | 22.55 | −0.07 | 0.24 |
| fast | 1.175 | 27.49 | −0.38 | 0.26 |

![Calibrated residual of the 16 pixels over substrate temperature, from the model](model-substrate.png)

`doc/model-substrate.png` calibrates the 16 pixels of the channel bench (errors from −30.25 to +29.75 nA, with
self-heating) for a substrate from 0 to 70 C in 5 C steps. The bench holds the reference current at 1 uA at any
substrate temperature, so the error hardly moves with it, and every residual stays within ±20 mV at every corner
(worst 14.2, 12.9 and 19.2 mV in the run of `make datasheet`). A pixel whose error sits close to a decision
threshold can land one code apart as the substrate moves, and its line then steps by about one LSB (one pixel at
slow near 0 C and one at fast near 15 C).

![Residual histogram over random detector errors, from the model](model-histogram.png)

`doc/model-histogram.png` calibrates 100 seeded sets of 16 random errors within ±30 nA at each corner's
temperature. The worst residuals in the run of `make datasheet` are 15.5, 13.2 and 19.1 mV at tt, slow and fast,
all within the stretch goal of ±20 mV. A mismatch sample of the whole channel on transistors (`make column-mismatch`) ended at 19.17 and
14.15 mV.

## Loop gain and DAC

![CTIA loop gain and phase in integration](ota-loop.png)

`doc/ota-loop.png` is the CTIA loop in integration, with Cint in feedback and the comparator as load, on the
extracted core. The loop crosses 0 dB between 1.0 and 1.3 MHz with 78 to 82 degrees of margin.

![DAC transfer and DNL](dac-transfer.png)

`doc/dac-transfer.png` is the DAC's current into `in` against code with `round` off, and the DNL of each step,
without mismatch. The specification's DNL figure is the worst of 30 mismatch samples at tt (0.444 LSB).

## Controller

`rtl/column_ctrl.sv` is synthesisable SystemVerilog. Its testbench (`benches/logic/column_ctrl_tb.sv`) runs the
controller around the model through 26 calibrations and checks every output at every clock against a
reference, the final codes against an ideal search, the limit flags, a second `cal` during a search and `rst_n`
within a frame. The reset test holds 72 copies in reset from unknown and known inputs and finds no unknown
output afterwards. The stock OpenROAD flow (`flow/`) places and routes the controller on sg13g2 standard cells
(891 cells with fill and taps, about 15,600 um² at 36 % utilisation) with no routing, antenna or electrical
violation. OpenSTA on the routed netlist with its extracted parasitics and a 5 % derate gives a worst setup
slack of 7997.6 ns (slow) and a worst hold slack of 0.106 ns (fast).

## Layout

| Cell | Size | Area | Picture |
|---|---|---|---|
| `ctia` | 55.1 × 53.4 um | 2942 um² | ![ctia](ctia-layout.png) |
| `comparator` | 22.2 × 22.5 um | 500 um² | ![comparator](comparator-layout.png) |

Both cells pass the kit's DRC and match their schematics in LVS (`signoff/ctia.toml`, `signoff/comparator.toml`).
The DAC and the channel's wiring stay schematics with estimated wire loads.

## Plots

`make datasheet` regenerates every plot from runs made in the same call: `signoff sim signoff/column.toml ota dac
model --corner tt,slow,fast --samples 0 --out build/signoff/datasheet`, then `python3 -m olari.model run` on the
parameter file that the model bench wrote at each corner, then `olari.plots` and `layout/png.py`. Each plot's
title names the command that made it.

| Plot | Shows | From |
|---|---|---|
| `doc/ota-loop.png` | CTIA loop gain and phase in integration, crossover marked, at tt, slow and fast | bench `ota` (`ota_loop.txt`), extracted core |
| `doc/dac-transfer.png` | DAC current into `in` against code with `round` off, and the DNL of each step, without mismatch | bench `dac` (`dac_sweep.txt`), schematic |
| `doc/model-substrate.png` | calibrated residual of the 16 pixels of `benches/pixels.spice` from 0 to 70 C in 5 C steps, a panel a corner | model, `--errors benches/pixels.spice --tsub 0 5 ... 70` |
| `doc/model-histogram.png` | calibrated residual of 100 seeded sets of 16 random errors within ±30 nA | model, `--random 100 --seed 1` |
| `doc/ctia-layout.png`, `doc/comparator-layout.png` | the drawn core | `klayout -zz -r layout/png.py` on the GDS of `make layout` |
