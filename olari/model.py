"""Real-number channel model: parameters from block simulations, runs under the controller, agreement."""

import argparse
import csv
import json
import math
import os
import re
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


def run_model(vvp, params_path, errors_na, tsub_c, folder, pixels, self_heating=True, name="model"):
    """Strobe and pixel tables of one calibration of the model."""
    if len(errors_na) != pixels:
        raise ModelError(f"{len(errors_na)} errors for {pixels} pixels")
    errors_path = Path(folder) / f"{name}_errors.txt"
    errors_path.write_text("".join(f"{error:.6f}\n" for error in errors_na))
    command = ["vvp", "-n", str(vvp), f"+model_params={params_path}", f"+errors={errors_path}",
               f"+tsub={tsub_c}", f"+self_heating={int(self_heating)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return parse_model_output(result.stdout, pixels)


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


def sweep(params_path, error_sets, temperatures, self_heating=True, pixels=PIXELS):
    """One model calibration for every error set at every substrate temperature, as table rows."""
    read_params(params_path)
    rows = []
    with tempfile.TemporaryDirectory(prefix="olari-model-") as folder:
        vvp = compile_model(folder, pixels)
        for number, errors in enumerate(error_sets):
            for temperature in temperatures:
                _, table = run_model(vvp, Path(params_path).resolve(), errors, temperature, folder, pixels,
                                     self_heating)
                rows += [dict(set=number, tsub_c=temperature, **row) for row in table]
    return rows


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
    run.add_argument("--out", required=True, help="table to write, .csv or .json")
    options = parser.parse_args(arguments)

    if options.command == "bench":
        bench()
        return
    error_sets = read_errors(options.errors) if options.errors else random_errors(options.random, options.seed)
    rows = sweep(options.params, error_sets, options.tsub, not options.no_self_heating)
    write_table(options.out, rows)
    worst = max(abs(row["residual_mv"]) for row in rows)
    print(f"{len(error_sets)} error sets at {len(options.tsub)} temperatures, worst residual {worst:.2f} mV")


if __name__ == "__main__":
    post.run(main)
