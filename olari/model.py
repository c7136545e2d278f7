"""Real-number channel model: parameters from block simulations, runs under the controller, agreement, and the
shutterless hold sweep."""

import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import resource
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import channel, decks, post, rawfile
from .text import word_number_lines

ROOT = Path(__file__).resolve().parent.parent
CODES = 64
ENTRIES = 2 * CODES
SEARCH_FRAMES = 6
FRAMES = 7
PIXELS = 16
WINDOW_MV = 40.0
MAX_FIT_MV = 1.0
MIN_MARGIN_LSB = 0.2
TARGETS_NA = (-16.0, 16.0)
NAMES = ("vdd_v", "vmid_v", "lsb_na", "gain_mv_per_na", "pedestal_mv", "offset_mv")
TEST_INDEX = 32 + CODES  # the CTIA deck's DAC code 32 with round on
CPU_SECONDS = {}
T0_C = 27.0
DIE_RANGE_C = (0.0, 70.0)
CORNER_ORDER = ("tt", "slow", "fast")
# parameter file of a model bench run for each source of the DAC's iref
PARAMS_FILES = {"bench": "model_params.txt", "track": "model_params_track.txt"}


class ModelError(ValueError):
    """A simulation, a measurement or a model run failed."""


# block simulations

def read_dac_levels(path):
    """The 128 currents (nA) that the DAC sources into `in`, by index code + 64*round, from lines 'index current'."""
    rows = [(index, current * 1e9)
            for _, index, current in word_number_lines(path, "index current", ModelError, int)]
    if [index for index, _ in rows] != list(range(ENTRIES)):
        raise ModelError(f"{path}: indices must run 0 to {ENTRIES - 1} once each, in order; read {len(rows)} lines")
    levels = np.array([current for _, current in rows])
    for half in (levels[:CODES], levels[CODES:]):
        if not half[0] > half[-1]:
            raise ModelError(f"{path}: the current does not fall from code 0 to code 63, so the DAC's sign is wrong")
    return levels


def lsb_na(levels):
    return float((levels[0] - levels[CODES - 1]) / (CODES - 1))


def deck_currents(path):
    """The input current of each slot of the CTIA deck (nA), from its lines '.param currentK = X'."""
    found = {}
    for index, value in re.findall(r"(?im)^\.param\s+current(\d+)\s*=\s*([-+0-9.eE]+)\s*$", Path(path).read_text()):
        found[int(index)] = float(value)
    if not found or sorted(found) != list(range(len(found))):
        raise ModelError(f"{path}: needs .param current0, current1, ... in order, found {sorted(found)}")
    return [found[index] for index in range(len(found))]


def strobe_samples(plot, vdd):
    """Time, out - vmid (mV), row and code at each rising edge of the strobe."""
    time = channel.transient_time(plot)
    half = vdd / 2
    edges = channel.rising_edges(time, plot["v(strobe)"].real, half)
    if len(edges) == 0:
        raise ModelError("the strobe never rose")
    residual = (channel.at(time, plot["v(out)"].real, edges) - channel.at(time, plot["v(vmid)"].real, edges)) * 1e3
    rows = codes = None
    if "v(row0)" in plot:
        rows = channel.bits(time, [plot[f"v(row{bit})"].real for bit in (3, 2, 1, 0)], edges, half)
        codes = channel.bits(time, [plot[f"v(code{bit})"].real for bit in (5, 4, 3, 2, 1, 0)], edges, half)
    return edges, residual, rows, codes


def fit_ctia(currents_na, residuals_mv, test_dac_na):
    """Gain (mV/nA, positive for an inverting CTIA), output at zero net input (mV) and the largest deviation from
    the straight line (mV). The first slot only sets the reset memory and is left out."""
    currents, residuals = np.asarray(currents_na, dtype=float), np.asarray(residuals_mv, dtype=float)
    if currents.shape != residuals.shape:
        raise ModelError(f"{len(currents)} input currents but {len(residuals)} strobes")
    currents, residuals = currents[1:], residuals[1:]
    if not (np.any(currents > 0) and np.any(currents < 0) and len(np.unique(currents)) >= 3):
        raise ModelError("the CTIA fit needs input currents of both signs and at least three values")
    slope, intercept = np.polyfit(currents, residuals, 1)
    if not slope < 0:
        raise ModelError(f"out rises by {slope:.3g} mV/nA of input current, so the CTIA does not invert")
    deviation = float(np.abs(residuals - (slope * currents + intercept)).max())
    if deviation > MAX_FIT_MV:
        raise ModelError(f"the CTIA's output departs from a straight line by {deviation:.3g} mV")
    gain = -float(slope)
    return {"gain_mv_per_na": gain, "pedestal_mv": float(intercept) + gain * test_dac_na, "fit_mv": deviation}


def read_figure(text, name):
    """The last value printed as 'name = number' in an ngspice log."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not values:
        raise ModelError(f"no {name} in the log")
    try:
        value = float(values[-1])
    except ValueError:
        raise ModelError(f"{name} reads {values[-1]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


# parameter file

def write_params(path, params, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {params[name]:.9g}" for name in NAMES]
    lines += [f"dac_na_{index} {value:.9g}" for index, value in enumerate(params["dac_na"])]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file as the model reads it: every key once, no other keys."""
    values, dac = {}, {}
    for number, key, value in word_number_lines(path, "key value", ModelError):
        match = re.fullmatch(r"dac_na_(0|[1-9]\d*)", key)
        target, name = (dac, int(match.group(1))) if match else (values, key)
        if not match and key not in NAMES or match and name >= ENTRIES:
            raise ModelError(f"{path}:{number}: unknown key {key}")
        if name in target:
            raise ModelError(f"{path}:{number}: {key} given twice")
        target[name] = value
    missing = [name for name in NAMES if name not in values] + [f"dac_na_{i}" for i in range(ENTRIES) if i not in dac]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing[:4])}")
    values["dac_na"] = [dac[index] for index in range(ENTRIES)]
    return values


# the model under the controller

def compile_model(folder, pixels):
    target = Path(folder) / f"model_top_{pixels}.vvp"
    sources = [ROOT / "model" / "model_top.sv", ROOT / "model" / "column_model.sv", ROOT / "rtl" / "column_ctrl.sv"]
    command = ["iverilog", "-g2012", f"-Pmodel_top.PIXELS={pixels}", "-o", str(target)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on the model: {result.stderr.strip()[:400]}")
    return target


def parse_model_output(text, pixels):
    """Strobe lines (frame, pixel, code, round, residual_mv, applied_na, dec) and pixel lines (pixel, error_na,
    code, residual_mv, applied_na, limit) of a model run."""
    strobes, table = [], []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in ("strobe", "pixel"):
            continue
        try:
            if words[0] == "strobe" and len(words) == 8:
                frame, pixel, code, round_, dec = (int(words[i]) for i in (1, 2, 3, 4, 7))
                strobes.append({"frame": frame, "pixel": pixel, "code": code, "round": round_,
                                "residual_mv": float(words[5]), "applied_na": float(words[6]), "dec": dec})
            elif words[0] == "pixel" and len(words) == 7:
                table.append({"pixel": int(words[1]), "error_na": float(words[2]), "code": int(words[3]),
                              "residual_mv": float(words[4]), "applied_na": float(words[5]), "limit": int(words[6])})
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"garbled model line {line[:80]!r}") from None
    if [row["pixel"] for row in table] != list(range(pixels)):
        raise ModelError(f"the model run reported {len(table)} of {pixels} pixels")
    if len(strobes) != FRAMES * pixels:
        raise ModelError(f"the model run made {len(strobes)} decisions, not {FRAMES * pixels}")
    return strobes, table


def model_output(vvp, params_path, errors_na, tsub_c, folder, pixels, options, name):
    """What one run of the model prints; options are more plusargs."""
    if len(errors_na) != pixels:
        raise ModelError(f"{len(errors_na)} errors for {pixels} pixels")
    errors_path = Path(folder) / f"{name}_errors.txt"
    errors_path.write_text("".join(f"{error:.6f}\n" for error in errors_na))
    command = ["vvp", "-n", str(vvp), f"+model_params={params_path}", f"+errors={errors_path}", f"+tsub={tsub_c}",
               *options]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def run_model(vvp, params_path, errors_na, tsub_c, folder, pixels, self_heating=True, name="model",
              fixed_bias=False):
    """Strobe and pixel tables of one calibration of the model."""
    options = [f"+self_heating={int(self_heating)}"] + ["+fixed_bias=1"] * fixed_bias
    return parse_model_output(model_output(vvp, params_path, errors_na, tsub_c, folder, pixels, options, name),
                              pixels)


def thresholds_na(params):
    """Applied detector error at which each trial of the search (code with round on) decides, sorted."""
    balance = (params["pedestal_mv"] - params["offset_mv"]) / params["gain_mv_per_na"]
    return np.sort(balance - np.asarray(params["dac_na"][CODES:], dtype=float))


def middle_errors(params, targets=TARGETS_NA):
    """For each target, the applied error midway between the two thresholds of the search around it."""
    edges = thresholds_na(params)
    middles = (edges[:-1] + edges[1:]) / 2
    return [float(middles[np.argmin(np.abs(middles - target))]) for target in targets]


def margin_lsb(applied_na, params):
    """Distance of an applied error from the nearest threshold of the search, in LSB."""
    return float(np.min(np.abs(thresholds_na(params) - applied_na)) / params["lsb_na"])


def decision_margins_lsb(strobes, params):
    """Distance from the comparator's threshold of every decision of the search frames, in LSB."""
    scale = params["gain_mv_per_na"] * params["lsb_na"]
    return [abs(row["residual_mv"] - params["offset_mv"]) / scale for row in strobes if row["frame"] <= SEARCH_FRAMES]


def self_heating_na(strobes, pixel):
    """Mean applied error over the search frames of one pixel."""
    applied = [row["applied_na"] for row in strobes if row["pixel"] == pixel and row["frame"] <= SEARCH_FRAMES]
    if not applied:
        raise ModelError(f"pixel {pixel} made no search decision")
    return float(np.mean(applied))


def agreement_mv(model_mv, transistor_mv):
    """Largest |model - transistor| over the pixels compared."""
    model_mv, transistor_mv = np.asarray(model_mv, dtype=float), np.asarray(transistor_mv, dtype=float)
    if model_mv.shape != transistor_mv.shape or model_mv.size == 0:
        raise ModelError(f"{model_mv.size} model residuals against {transistor_mv.size} transistor residuals")
    return float(np.abs(model_mv - transistor_mv).max())


def transistor_residuals(plot, vdd, pixels):
    """Code and out - vmid at the strobe of each pixel in the last frame of the calibration."""
    _, residual, rows, codes = strobe_samples(plot, vdd)
    if len(residual) < FRAMES * pixels:
        raise ModelError(f"{len(residual)} strobes, fewer than the {FRAMES * pixels} of {FRAMES} frames")
    for index in range(FRAMES * pixels):
        if rows[index] != index % pixels:
            raise ModelError(f"strobe {index} reads row {rows[index]}, expected {index % pixels}")
    last = slice((FRAMES - 1) * pixels, FRAMES * pixels)
    return [int(code) for code in codes[last]], [float(value) for value in residual[last]]


# ngspice

def ngspice(deck, folder, name, header, netlist, outputs, extra=()):
    """Runs a deck in folder and returns its log; a non-zero exit or a missing output is an error."""
    return decks.ngspice(deck, folder, name, header, netlist, outputs, extra, error=ModelError, cpu=CPU_SECONDS)


# the model bench

def track_requested(environment):
    """Whether the run asks for the DAC levels with the tracking reference too (signoff sim ... --at track=1)."""
    word = environment.get("SIGNOFF_TRACK", "0")
    try:
        return float(word) != 0
    except ValueError:
        raise ModelError(f"track reads {word!r}, expected 0 or 1") from None


def track_dac_levels(folder, header, netlist):
    """The DAC's 128 levels with its iref from the tracking reference and the blind bolometer string."""
    ngspice(ROOT / "benches" / "model_dac_track.sp", folder, "model_dac_track", header, netlist,
            ["model_dac_track.txt"])
    return read_dac_levels(Path(folder) / "model_dac_track.txt")


def block_parameters(folder, header, netlist, vdd, vmid):
    benches = ROOT / "benches"
    ngspice(benches / "model_dac.sp", folder, "model_dac", header, netlist, ["model_dac.txt"])
    levels = read_dac_levels(Path(folder) / "model_dac.txt")

    ngspice(benches / "model_ctia.sp", folder, "model_ctia", header, netlist, ["model_ctia.raw"])
    _, residuals, _, _ = strobe_samples(rawfile.read_plot(Path(folder) / "model_ctia.raw", "Transient"), vdd)
    ctia = fit_ctia(deck_currents(benches / "model_ctia.sp"), residuals, levels[TEST_INDEX])

    log = ngspice(benches / "comparator.sp", folder, "model_comparator", header, netlist, [])
    offset = read_figure(log, "offset_mv")

    params = {"vdd_v": vdd, "vmid_v": vmid, "lsb_na": lsb_na(levels), "gain_mv_per_na": ctia["gain_mv_per_na"],
              "pedestal_mv": ctia["pedestal_mv"], "offset_mv": offset, "dac_na": [float(x) for x in levels]}
    return params, ctia["fit_mv"]


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd, vmid, temp = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VMID", "TEMP"))

    params, fit = block_parameters(folder, header, netlist, vdd, vmid)
    params_path = folder / "model_params.txt"
    write_params(params_path, params, [f"corner {corner}, block simulations of this run"])
    for name in NAMES[2:]:
        print(f"{name} = {params[name]:.4f}")
    print(f"ctia_fit_mv = {fit:.4f}")

    # the same blocks with the tracking reference's DAC levels, for the hold sweep only
    if track_requested(os.environ):
        levels = track_dac_levels(folder, header, netlist)
        tracked = dict(params, lsb_na=lsb_na(levels), dac_na=[float(x) for x in levels])
        write_params(folder / PARAMS_FILES["track"], tracked,
                     [f"corner {corner}, DAC with the tracking reference, CTIA and comparator of this run"])
        print(f"track_lsb_na = {tracked['lsb_na']:.4f}")

    # the column bench's pixels
    vvp = compile_model(folder, PIXELS)
    errors = channel.errors_na(ROOT / "benches" / "pixels.spice")
    strobes, table = run_model(vvp, params_path, errors, temp, folder, PIXELS, name="model_column")
    write_table(folder / "model_column.csv", [dict(row, tsub_c=temp) for row in table])
    last = np.abs([row["residual_mv"] for row in table])
    print(f"column_residual_mv = {last.max():.4f}")
    print(f"column_pixels_ok = {int((last <= WINDOW_MV).sum())}")

    # two pixels midway between thresholds, with the self-heating of two slots a frame taken from the model
    pair = 2
    vvp = compile_model(folder, pair)
    applied = middle_errors(params)
    strobes, _ = run_model(vvp, params_path, applied, temp, folder, pair, name="model_pair_guess")
    static = [target - (self_heating_na(strobes, pixel) - target) for pixel, target in enumerate(applied)]
    strobes, table = run_model(vvp, params_path, static, temp, folder, pair, name="model_pair")
    margins = [margin_lsb(self_heating_na(strobes, pixel), params) for pixel in range(pair)]
    decisions = min(decision_margins_lsb(strobes, params))
    print(f"error_margin_lsb = {min(margins):.4f}")
    print(f"decision_margin_lsb = {decisions:.4f}")
    if min(margins) < MIN_MARGIN_LSB or decisions < MIN_MARGIN_LSB:
        raise ModelError(f"the pair's errors lie {min(margins):.3f} LSB from a threshold and its closest decision "
                         f"{decisions:.3f} LSB, under {MIN_MARGIN_LSB}")

    # the same pair on transistors
    controller = folder / f"column_ctrl_{pair}.vvp"
    result = subprocess.run(["iverilog", "-g2012", f"-Pcolumn_ctrl.PIXELS={pair}", "-o", str(controller),
                             str(ROOT / "rtl" / "column_ctrl.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on the controller: {result.stderr.strip()[:400]}")
    extra = [f".param err{pixel} = {error:.6f}" for pixel, error in enumerate(static)]
    extra.append(f'.model column_ctrl d_cosim simulation="ivlng" sim_args=["{controller}"]')
    ngspice(ROOT / "benches" / "model_channel.sp", folder, "model_channel", header, netlist, ["model_channel.raw"],
            extra)
    codes, residuals = transistor_residuals(rawfile.read_plot(folder / "model_channel.raw", "Transient"), vdd, pair)

    print(f"{'pixel':>5} {'error nA':>9} {'model code':>10} {'model mV':>9} {'transistor code':>15} {'transistor mV':>13}")
    for row, code, residual in zip(table, codes, residuals):
        print(f"{row['pixel']:5d} {row['error_na']:9.4f} {row['code']:10d} {row['residual_mv']:9.3f} {code:15d} "
              f"{residual:13.3f}")
    print("CPU time of the simulations: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in CPU_SECONDS.items()))
    print(f"codes_differ = {sum(row['code'] != code for row, code in zip(table, codes))}")
    print(f"agreement_mv = {agreement_mv([row['residual_mv'] for row in table], residuals):.4f}")


# runs for the records

def write_table(path, rows):
    """Rows as CSV, or as JSON when the path ends in .json."""
    path = Path(path)
    if path.suffix == ".json":
        path.write_text(json.dumps(rows, indent=1) + "\n")
        return
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def random_errors(sets, seed, pixels=PIXELS, span_na=30.0):
    """Seeded static errors, uniform within +-span_na, one list of pixels a set."""
    generator = np.random.default_rng(seed)
    return [[float(value) for value in generator.uniform(-span_na, span_na, pixels)] for _ in range(sets)]


def read_errors(path, pixels=PIXELS):
    """Static errors (nA): a pixels.spice-style deck of .param lines, or one number a line."""
    text = Path(path).read_text()
    if re.search(r"(?im)^\.param\s+err", text):
        return [channel.errors_na(path)]
    values = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            try:
                values.append(float(line))
            except ValueError:
                raise ModelError(f"{path}:{number}: expected one error in nA, read {line[:60]!r}") from None
    if not values or len(values) % pixels:
        raise ModelError(f"{path}: {len(values)} errors, not a multiple of {pixels}")
    return [values[start:start + pixels] for start in range(0, len(values), pixels)]


def sweep(params_path, error_sets, temperatures, self_heating=True, pixels=PIXELS, fixed_bias=False):
    """One model calibration for every error set at every substrate temperature, as table rows."""
    read_params(params_path)
    rows = []
    with tempfile.TemporaryDirectory(prefix="olari-model-") as folder:
        vvp = compile_model(folder, pixels)
        for number, errors in enumerate(error_sets):
            for temperature in temperatures:
                _, table = run_model(vvp, Path(params_path).resolve(), errors, temperature, folder, pixels,
                                     self_heating, fixed_bias=fixed_bias)
                rows += [dict(set=number, tsub_c=temperature, **row) for row in table]
    return rows


# shutterless hold: codes found at T0, loaded back at other die temperatures

def model_runs(folder):
    """Run folders of the model bench in a signoff sim --out folder, by corner and temperature. signoff names
    each run CORNER_temp_T, with any other --at parameters after it."""
    runs = {}
    for path in sorted(Path(folder).glob("spec/model/*/model_params.txt")):
        match = re.fullmatch(r"(\w+?)_temp_(-?\d+(?:\.\d*)?)(?:_.+)?", path.parent.name)
        if not match:
            raise ModelError(f"{path.parent}: the run's name gives no temperature (signoff sim ... --at temp=...)")
        runs.setdefault(match.group(1), {})[float(match.group(2))] = path.parent
    if not runs:
        raise ModelError(f"{folder}: no run of the model bench")
    order = {name: index for index, name in enumerate(CORNER_ORDER)}
    return {corner: runs[corner] for corner in sorted(runs, key=lambda name: (order.get(name, len(order)), name))}


def interpolate_params(points, temp):
    """Block parameters at temp, linear between the block runs on either side; points maps each run's
    temperature to its parameters, whose supply and vmid must agree."""
    temperatures = sorted(points)
    listed = ", ".join(f"{t:g}" for t in temperatures)
    if not temperatures or not temperatures[0] <= temp <= temperatures[-1]:
        raise ModelError(f"no block runs on both sides of {temp:g} C (runs at {listed} C)" if listed
                         else f"no block runs for {temp:g} C")
    for name in NAMES[:2]:
        if len({points[t][name] for t in temperatures}) != 1:
            raise ModelError(f"{name} differs between the block runs at {listed} C")
    lower = max(t for t in temperatures if t <= temp)
    upper = min(t for t in temperatures if t >= temp)
    share = 0.0 if upper == lower else (temp - lower) / (upper - lower)
    mixed = {name: (1 - share) * points[lower][name] + share * points[upper][name] for name in NAMES}
    mixed["dac_na"] = [(1 - share) * low + share * high
                       for low, high in zip(points[lower]["dac_na"], points[upper]["dac_na"])]
    return mixed


def die_temperatures(step, low=DIE_RANGE_C[0], high=DIE_RANGE_C[1]):
    """low to high in equal steps, with T0 added."""
    count = round((high - low) / step) if step > 0 else 0
    if count < 1 or abs(low + count * step - high) > 1e-9:
        raise ModelError(f"a step of {step:g} C does not divide {low:g} to {high:g} C")
    return sorted({low + index * step for index in range(count + 1)} | {T0_C})


def parse_hold_output(text, pixels):
    """Calibration table, the codes shifted out, and the read rows (tsub_c, pixel, code, round, residual_mv,
    applied_na) of a hold run."""
    _, table = parse_model_output(text, pixels)
    chain, reads = [], []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in ("chain", "read"):
            continue
        try:
            if words[0] == "chain" and len(words) == 3:
                chain.append((int(words[1]), int(words[2])))
            elif words[0] == "read" and len(words) == 7:
                reads.append({"tsub_c": float(words[1]), "pixel": int(words[2]), "code": int(words[3]),
                              "round": int(words[4]), "residual_mv": float(words[5]), "applied_na": float(words[6])})
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"garbled model line {line[:80]!r}") from None
    if [pixel for pixel, _ in chain] != list(range(pixels)):
        raise ModelError(f"the model run shifted out {len(chain)} of {pixels} codes")
    return table, [code for _, code in chain], reads


def check_reads(codes, reads, temperatures, pixels):
    """Each read must be one readout frame, pixel 0 first, with round off and the loaded codes."""
    if len(reads) != pixels * len(temperatures):
        raise ModelError(f"{len(reads)} read strobes, not {pixels} at each of {len(temperatures)} temperatures")
    for index, row in enumerate(reads):
        temp, pixel = temperatures[index // pixels], index % pixels
        if abs(row["tsub_c"] - temp) > 1e-3 or row["pixel"] != pixel:
            raise ModelError(f"read strobe {index} is pixel {row['pixel']} at {row['tsub_c']:g} C, "
                             f"expected pixel {pixel} at {temp:g} C")
        if row["round"] != 0 or row["code"] != codes[pixel]:
            raise ModelError(f"at {temp:g} C pixel {pixel} read code {row['code']} with round {row['round']}, "
                             f"not the loaded {codes[pixel]} with round off")


def run_hold(vvp, params_path, errors_na, reads, folder, pixels, self_heating=True, fixed_bias=True, name="hold"):
    """Codes found by a calibration at T0 with params_path, shifted out, and loaded back for one readout frame at
    each (temperature, parameter file) of reads. The calibration table and the read rows."""
    reads_path = Path(folder) / f"{name}_reads.txt"
    reads_path.write_text("".join(f"{temp:g} {Path(path).resolve()}\n" for temp, path in reads))
    options = [f"+self_heating={int(self_heating)}", f"+fixed_bias={int(fixed_bias)}", f"+reads={reads_path}"]
    text = model_output(vvp, params_path, errors_na, T0_C, folder, pixels, options, name)
    table, codes, rows = parse_hold_output(text, pixels)
    if codes != [row["code"] for row in table]:
        raise ModelError(f"sdo gave {codes}, but the calibration ended on {[row['code'] for row in table]}")
    check_reads(codes, rows, [temp for temp, _ in reads], pixels)
    return table, rows


def hold_sweep(points, error_sets, temperatures, folder, name, jobs=1, self_heating=True, pixels=PIXELS):
    """Every error set calibrated at T0 and read at each temperature, with block parameters interpolated between
    points (temperature to parameter dict) and the fixed bias; one row a pixel and temperature."""
    if T0_C not in points:
        raise ModelError(f"the codes are found at {T0_C:g} C, and no block run was made there")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reads = []
    for temp in temperatures:
        path = folder / f"{name}-{temp:g}C.txt"
        write_params(path, interpolate_params(points, temp),
                     [f"{temp:g} C, linear between the block runs at {', '.join(f'{t:g}' for t in sorted(points))} C"])
        reads.append((temp, path))
    vvp = compile_model(folder, pixels)

    def one(number):
        errors = error_sets[number]
        _, rows = run_hold(vvp, (folder / f"{name}-{T0_C:g}C.txt").resolve(), errors, reads, folder, pixels,
                           self_heating, name=f"{name}-set{number}")
        return [dict(set=number, tsub_c=row["tsub_c"], pixel=row["pixel"], error_na=errors[row["pixel"]],
                     code=row["code"], residual_mv=row["residual_mv"], applied_na=row["applied_na"]) for row in rows]

    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        return [row for rows in pool.map(one, range(len(error_sets))) for row in rows]


def worst_by_temperature(rows):
    """Largest |residual_mv| at each tsub_c of the rows."""
    worst = {}
    for row in rows:
        worst[row["tsub_c"]] = max(worst.get(row["tsub_c"], 0.0), abs(row["residual_mv"]))
    return dict(sorted(worst.items()))


def hold_table(title, columns):
    """A Markdown table of worst residuals: columns maps a heading to {temperature: mV}."""
    temperatures = sorted({temp for worst in columns.values() for temp in worst})
    lines = [title, "", "| die (C) | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for temp in temperatures:
        lines.append(f"| {temp:g} | " + " | ".join(f"{worst[temp]:.2f}" if temp in worst else "–"
                                                   for worst in columns.values()) + " |")
    return "\n".join(lines)


def hold(options):
    runs = model_runs(options.runs)
    near = read_errors(options.errors)
    error_sets = near + random_errors(options.random, options.seed) if options.random else near
    temperatures = die_temperatures(options.step)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    near_columns, random_columns = {}, {}
    for corner, points in runs.items():
        rows = []
        for track, reference in enumerate(PARAMS_FILES):
            missing = [str(folder) for folder in points.values() if not (folder / PARAMS_FILES[reference]).is_file()]
            if missing:
                raise ModelError(f"no {PARAMS_FILES[reference]} in {', '.join(missing)} (signoff sim ... --at track=1)")
            chosen = {temp: read_params(folder / PARAMS_FILES[reference]) for temp, folder in points.items()}
            found = hold_sweep(chosen, error_sets, temperatures, out / "runs", f"{corner}-{reference}", options.jobs)
            rows += [dict(track=track, random=int(row["set"] >= len(near)), **row) for row in found]
            heading = f"{corner} {'tracking' if track else 'bench iref'}"
            near_columns[heading] = worst_by_temperature([row for row in found if row["set"] < len(near)])
            if options.random:
                random_columns[heading] = worst_by_temperature([row for row in found if row["set"] >= len(near)])
        write_table(out / f"hold-{corner}.csv", rows)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(hold_table(f"Worst |out - vmid| (mV) of {options.errors}, codes of {T0_C:g} C", near_columns))
    if options.random:
        print()
        print(hold_table(f"Worst |out - vmid| (mV) of {options.random} random sets within +-30 nA, seed "
                         f"{options.seed}, codes of {T0_C:g} C", random_columns))
    print()
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{len(error_sets)} error sets at {len(temperatures)} temperatures, {len(runs)} corners and 2 references; "
          f"CPU time of the model runs {cpu / 60:.1f} min")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m olari.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the model bench, in the run folder that signoff gives")
    run = commands.add_parser("run", help="calibrations of the model for the records")
    run.add_argument("--params", required=True, help="parameter file written by the model bench")
    source = run.add_mutually_exclusive_group(required=True)
    source.add_argument("--errors", help="deck of .param err0 ... err15 lines, or one error in nA a line")
    source.add_argument("--random", type=int, metavar="SETS", help="sets of seeded random errors within +-30 nA")
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--tsub", type=float, nargs="+", default=[27.0], help="substrate temperatures in C")
    run.add_argument("--no-self-heating", action="store_true")
    run.add_argument("--fixed-bias", action="store_true", help="detector and reference biased from the fixed V_B")
    run.add_argument("--out", required=True, help="table to write, .csv or .json")
    hold_command = commands.add_parser("hold", help="codes found at 27 C and read from 0 to 70 C, fixed bias, "
                                                    "with the bench's iref and with the tracking reference")
    hold_command.add_argument("--runs", required=True,
                              help="--out folder of signoff sim of the model bench with --at temp=0,27,70 --at track=1")
    hold_command.add_argument("--errors", required=True, help="deck of .param err0 ... err15 lines")
    hold_command.add_argument("--random", type=int, default=0, metavar="SETS",
                              help="and this many sets of seeded random errors within +-30 nA")
    hold_command.add_argument("--seed", type=int, default=1)
    hold_command.add_argument("--step", type=float, default=5.0, help="die temperature step in C")
    hold_command.add_argument("-j", "--jobs", type=int, default=1, help="model runs side by side")
    hold_command.add_argument("--out", required=True, help="folder for hold-CORNER.csv and the runs")
    options = parser.parse_args(arguments)

    if options.command == "bench":
        bench()
        return
    if options.command == "hold":
        hold(options)
        return
    error_sets = read_errors(options.errors) if options.errors else random_errors(options.random, options.seed)
    rows = sweep(options.params, error_sets, options.tsub, not options.no_self_heating, fixed_bias=options.fixed_bias)
    write_table(options.out, rows)
    worst = max(abs(row["residual_mv"]) for row in rows)
    print(f"{len(error_sets)} error sets at {len(options.tsub)} temperatures, worst residual {worst:.2f} mV")


if __name__ == "__main__":
    post.run(main)
