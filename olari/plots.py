"""Datasheet plots from the runs of `make datasheet`."""

import argparse
import csv
import io
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import dac  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
OTA_COLUMNS = ("frequency", "loop_gain", "loop_phase", "ota_gain")
MODEL_COLUMNS = ("tsub_c", "pixel", "residual_mv")
HOLD_COLUMNS = ("track", "tsub_c", "residual_mv")
HOLD_LIMIT_MV = 40.0


class PlotError(ValueError):
    """A run that a plot needs is missing or can't be read."""


def read_table(path, columns):
    """Columns of a whitespace table written by ngspice's wrdata with wr_vecnames and wr_singlescale."""
    try:
        lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not lines or tuple(lines[0]) != tuple(columns):
        found = " ".join(lines[0]) if lines else "nothing"
        raise PlotError(f"{path}: expected the header '{' '.join(columns)}', read {found[:80]!r}")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise PlotError(f"{path}: a line that is not {len(columns)} numbers") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(columns) or not np.isfinite(data).all():
        raise PlotError(f"{path}: expected at least 10 rows of {len(columns)} finite numbers")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossover(frequency, gain_db):
    """Frequency where the loop gain last falls through 0 dB, interpolated in log frequency."""
    above = np.nonzero(gain_db >= 0)[0]
    if not len(above) or above[-1] + 1 >= len(gain_db):
        raise PlotError("the loop gain does not fall through 0 dB within the sweep")
    index = above[-1]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    return math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))


def _runs(folder, pattern):
    paths = {corner: Path(folder) / pattern.format(corner=corner) for corner in CORNERS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise PlotError(f"missing run output: {', '.join(missing)}")
    return paths


def _save(figure, output, colours=None):
    """PNG at 100 dpi, or with an adaptive palette of this many colours, which keeps a plot of many lines small."""
    if colours is None:
        figure.savefig(output, dpi=100, pil_kwargs={"optimize": True})
    else:
        buffer = io.BytesIO()
        figure.savefig(buffer, dpi=100, format="png")
        buffer.seek(0)
        Image.open(buffer).convert("RGB").quantize(colours).save(output, optimize=True)
    plt.close(figure)


def ota_plot(folder, output, caption):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    for corner, path in _runs(folder, "spec/ota/{corner}/ota_loop.txt").items():
        table = read_table(path, OTA_COLUMNS)
        frequency = table["frequency"]
        unity = crossover(frequency, table["loop_gain"])
        margin = 180 + np.interp(math.log(unity), np.log(frequency), table["loop_phase"])
        gain = np.interp(0.0, np.log(frequency), table["ota_gain"])
        label = f"{corner}: {gain:.1f} dB OTA gain, {margin:.1f} deg at {unity / 1e6:.2f} MHz"
        gain_axes.semilogx(frequency, table["loop_gain"], color=COLOURS[corner], label=label)
        phase_axes.semilogx(frequency, table["loop_phase"], color=COLOURS[corner])
        phase_axes.plot(unity, margin - 180, "o", color=COLOURS[corner], markersize=4)
    gain_axes.axhline(0, color="grey", linewidth=0.5)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.legend(fontsize=8)
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.set_title(f"CTIA loop in integration, extracted core\n{caption}", fontsize=9)
    figure.tight_layout()
    _save(figure, output)


def dac_plot(folder, output, caption):
    figure, (transfer_axes, dnl_axes) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    for corner, path in _runs(folder, "spec/dac/{corner}/dac_sweep.txt").items():
        codes, currents = dac.read_sweep(path)
        found = dac.figures(currents)
        lsb = found["lsb_na"] * 1e-9
        steps = (currents[:-1] - currents[1:]) / lsb - 1
        label = f"{corner}: LSB {found['lsb_na']:.3f} nA, worst DNL {found['dnl_lsb']:.3f} LSB"
        transfer_axes.plot(codes, currents * 1e9, color=COLOURS[corner], label=label)
        dnl_axes.step(codes[1:], steps, where="mid", color=COLOURS[corner])
    transfer_axes.set_ylabel("current into in (nA)")
    transfer_axes.legend(fontsize=8)
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")
    for axes in (transfer_axes, dnl_axes):
        axes.grid(True, linewidth=0.3)
    transfer_axes.set_title(f"Trim DAC transfer and DNL, schematic without mismatch, round = 0\n{caption}", fontsize=9)
    figure.tight_layout()
    _save(figure, output)


def read_rows(path, columns=MODEL_COLUMNS):
    """Rows of a model table (CSV written by olari.model run) as arrays of the given columns."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not rows or any(column not in rows[0] for column in columns):
        raise PlotError(f"{path}: expected a table with the columns {', '.join(columns)}")
    try:
        table = {column: np.array([float(row[column]) for row in rows]) for column in columns}
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a row that is not numbers in {', '.join(columns)}") from None
    if not all(np.isfinite(values).all() for values in table.values()):
        raise PlotError(f"{path}: a value that is not finite")
    return table


def _window(axes, direction="horizontal"):
    line = axes.axhline if direction == "horizontal" else axes.axvline
    for limit, style in ((40, "-"), (20, "--")):
        for sign in (1, -1):
            line(sign * limit, color="grey", linestyle=style, linewidth=0.7)


def tsub_plot(folder, output, caption):
    figure, all_axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(8, 5))
    for axes, (corner, path) in zip(all_axes, _runs(folder, "model-tsub-{corner}.csv").items()):
        table = read_rows(path)
        worst = np.abs(table["residual_mv"]).max()
        for pixel in np.unique(table["pixel"]):
            chosen = table["pixel"] == pixel
            order = np.argsort(table["tsub_c"][chosen])
            axes.plot(table["tsub_c"][chosen][order], table["residual_mv"][chosen][order], linewidth=0.8)
        _window(axes)
        axes.set_title(f"{corner}, worst {worst:.1f} mV", fontsize=9)
        axes.set_xlabel("substrate (C)")
        axes.grid(True, linewidth=0.3)
    all_axes[0].set_ylabel("calibrated residual (mV)")
    figure.suptitle(f"Model: residual of the 16 pixels after calibration, by substrate temperature\n{caption}",
                    fontsize=9)
    figure.tight_layout()
    _save(figure, output)


def histogram_plot(folder, output, caption):
    runs = {corner: read_rows(path)["residual_mv"] for corner, path in _runs(folder, "model-random-{corner}.csv").items()}
    figure, axes = plt.subplots(figsize=(8, 5))
    reach = max(45.0, max(np.abs(residuals).max() for residuals in runs.values()))
    edge = 2.5 * math.ceil(reach / 2.5)
    bins = np.arange(-edge, edge + 1.25, 2.5)
    for corner, residuals in runs.items():
        label = f"{corner}: {len(residuals)} pixels, worst {np.abs(residuals).max():.1f} mV"
        axes.hist(residuals, bins=bins, histtype="step", color=COLOURS[corner], label=label)
    _window(axes, "vertical")
    axes.set_xlabel("calibrated residual (mV)")
    axes.set_ylabel("pixels")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Model: residual after calibration, random detector errors within 30 nA either way\n{caption}",
                   fontsize=9)
    figure.tight_layout()
    _save(figure, output)


def hold_worst(table):
    """Worst |residual| at each die temperature, for the bench's iref (track 0) and the tracking reference (1)."""
    if not set(np.unique(table["track"])) <= {0.0, 1.0}:
        raise PlotError("the track column must hold 0 or 1")
    worst = {}
    for track in (0, 1):
        chosen = table["track"] == track
        if not chosen.any():
            raise PlotError(f"no rows with track {track}")
        temperatures = np.unique(table["tsub_c"][chosen])
        worst[track] = (temperatures, np.array([np.abs(table["residual_mv"][chosen & (table["tsub_c"] == temp)]).max()
                                                for temp in temperatures]))
    return worst


def hold_plot(folder, output, caption):
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner, path in _runs(folder, "hold-{corner}.csv").items():
        for track, (temperatures, worst) in hold_worst(read_rows(path, HOLD_COLUMNS)).items():
            reference = "tracking reference" if track else "bench iref"
            axes.plot(temperatures, worst, color=COLOURS[corner], linestyle="-" if track else "--", marker=".",
                      label=f"{corner}, {reference}: worst {worst.max():.1f} mV")
    axes.axhline(HOLD_LIMIT_MV, color="grey", linewidth=0.7)
    axes.annotate(f"{HOLD_LIMIT_MV:g} mV limit", (27, HOLD_LIMIT_MV), xytext=(0, 3), textcoords="offset points",
                  fontsize=8, color="grey", horizontalalignment="center")
    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("worst |out - vmid| (mV)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Model: worst residual with the codes of 27 C loaded back, fixed-bias array\n{caption}", fontsize=9)
    figure.tight_layout()
    _save(figure, output, colours=256)


PLOTS = {"ota": ota_plot, "dac": dac_plot, "tsub": tsub_plot, "histogram": histogram_plot, "hold": hold_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olari.plots", description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("runs", help="the --out folder of signoff sim, or the folder of model tables, with tt, slow and fast")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--caption", required=True, help="the command that made the runs")
    arguments = parser.parse_args(argv)
    try:
        PLOTS[arguments.plot](arguments.runs, arguments.output, arguments.caption)
    except ValueError as error:
        sys.exit(f"Error: {error}")


if __name__ == "__main__":
    main()
