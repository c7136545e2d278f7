"""Calibration figures of the whole channel from its transient: residuals at each strobe, codes and convergence."""

import dataclasses
import os
import re
from pathlib import Path

import numpy as np

from . import post, rawfile

PIXELS = 16
WINDOW_MV = 40.0


@dataclasses.dataclass
class Decision:
    time: float
    frame: int  # 1 for the first frame of calibration
    pixel: int
    residual_mv: float  # out - vmid at the strobe
    code: int


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, linearly interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def at(time, signal, instants):
    return np.interp(instants, time, signal)


def bits(time, vectors, instants, threshold):
    """The unsigned number that the vectors (most significant first) give at each instant."""
    value = np.zeros(len(instants), dtype=int)
    for vector in vectors:
        value = value * 2 + (at(time, vector, instants) > threshold)
    return value


def transient_time(plot):
    """The plot's time vector, which must rise."""
    time = plot.scale.real
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("the transient's time vector does not rise")
    return time


def decisions(plot, vdd, start=0.0):
    """One Decision for each rising edge of the strobe after start, in order."""
    time = transient_time(plot)
    half = vdd / 2
    edges = rising_edges(time, plot["v(strobe)"].real, half)
    edges = edges[edges > start]
    if len(edges) == 0:
        raise ValueError("the strobe never rose")
    residual = (at(time, plot["v(out)"].real, edges) - at(time, plot["v(vmid)"].real, edges)) * 1e3
    rows = bits(time, [plot[f"v(row{bit})"].real for bit in (3, 2, 1, 0)], edges, half)
    codes = bits(time, [plot[f"v(code{bit})"].real for bit in (5, 4, 3, 2, 1, 0)], edges, half)
    found = []
    for index, (edge, pixel) in enumerate(zip(edges, rows)):
        if pixel != index % PIXELS:
            raise ValueError(f"strobe {index} at {edge * 1e3:.4f} ms reads row {pixel}, expected {index % PIXELS}")
        found.append(Decision(float(edge), index // PIXELS + 1, int(pixel), float(residual[index]), int(codes[index])))
    return found


def summary(found, frames, window_mv=WINDOW_MV):
    """residual_mv and pixels_ok of the last frame, and the first frame from which every pixel stays in the window."""
    if len(found) < frames * PIXELS:
        raise ValueError(f"{len(found)} strobes, fewer than the {frames * PIXELS} of {frames} frames")
    table = np.full((frames, PIXELS), np.nan)
    for decision in found[:frames * PIXELS]:
        table[decision.frame - 1, decision.pixel] = decision.residual_mv
    inside = np.abs(table) <= window_mv
    converged = frames + 1
    for frame in range(frames, 0, -1):
        if not inside[frame - 1:].all():
            break
        converged = frame
    last = np.abs(table[-1])
    return {"residual_mv": float(last.max()), "frames": converged, "pixels_ok": int((last <= window_mv).sum())}


def errors_na(path):
    """The static detector errors of the array bench, from the last .param lines err0 ... err15 of a deck (in nA)."""
    text = Path(path).read_text()
    values = {}
    for name, value in re.findall(r"(?im)^\.param\s+err(\d+)\s*=\s*([-+0-9.eE]+)n?\s*$", text):
        values[int(name)] = float(value)
    if sorted(values) != list(range(PIXELS)):
        raise ValueError(f"{path}: needs .param err0 to err{PIXELS - 1}, found {sorted(values)}")
    return [values[pixel] for pixel in range(PIXELS)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    frames = 8
    plot = rawfile.read_plot(folder / "column.raw", "Transient")
    found = decisions(plot, vdd)
    figures = summary(found, frames)
    errors = errors_na(folder / "run.sp")
    print(f"{'pixel':>5} {'error nA':>9} {'code':>5} {'residual mV':>12}")
    for decision in found[(frames - 1) * PIXELS:frames * PIXELS]:
        print(f"{decision.pixel:5d} {errors[decision.pixel]:9.2f} {decision.code:5d} {decision.residual_mv:12.2f}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    post.run(main)
