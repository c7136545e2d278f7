"""Comparator decisions in the channel: input at each strobe, the decision, and the comparator's own threshold."""

import os
from pathlib import Path

import numpy as np

from . import post, rawfile
from .channel import at, rising_edges, transient_time

MARGIN_MV = 1.0
NEAR_MV = 0.1


def falling_edges(time, signal, threshold):
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def read(plot, vdd, settle=50e-9):
    """Input (out - vmid at the strobe's rising edge, in mV) and decision level (dec / vdd just before the
    strobe falls) of every complete strobe."""
    time = transient_time(plot)
    strobe = plot["v(strobe)"].real
    rises = rising_edges(time, strobe, vdd / 2)
    falls = falling_edges(time, strobe, vdd / 2)
    if len(rises) == 0:
        raise ValueError("the strobe never rose")
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after) == 0:
            break
        pairs.append((rise, after[0]))
    if not pairs:
        raise ValueError("no strobe fell after rising")
    rises, falls = np.array(pairs).T
    if np.any(falls - rises < 2 * settle):
        raise ValueError("a strobe is too short to read its decision")
    inputs = (at(time, plot["v(out)"].real, rises) - at(time, plot["v(vmid)"].real, rises)) * 1e3
    levels = at(time, plot["v(dec)"].real, falls - settle) / vdd
    return inputs, levels


def threshold(inputs, decided_high):
    """The threshold that the fewest decisions contradict, in the middle of the best run of candidates."""
    order = np.argsort(inputs)
    values, highs = np.asarray(inputs, dtype=float)[order], np.asarray(decided_high, dtype=bool)[order]
    if highs.all() or not highs.any():
        raise ValueError("every decision is the same, so the inputs never crossed the threshold")
    candidates = np.concatenate(([values[0] - 1.0], (values[:-1] + values[1:]) / 2, [values[-1] + 1.0]))
    errors = np.array([np.sum(highs != (values > candidate)) for candidate in candidates])
    best = np.flatnonzero(errors == errors.min())
    return float((candidates[best[0]] + candidates[best[-1]]) / 2)


def summary(inputs, levels, margin_mv=MARGIN_MV, near_mv=NEAR_MV):
    inputs, levels = np.asarray(inputs, dtype=float), np.asarray(levels, dtype=float)
    high, low = levels > 0.9, levels < 0.1
    own = threshold(inputs[high | low], high[high | low])
    distance = inputs - own
    clear = np.abs(distance) > margin_mv
    right = np.where(distance > 0, high, low)
    return {
        "count": int(len(inputs)),
        "wrong": int(np.sum(clear & ~right)),
        "near": int(np.sum(np.abs(distance) <= near_mv)),
        "below": int(np.sum(distance < -margin_mv)),
        "above": int(np.sum(distance > margin_mv)),
        "threshold_mv": own,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.read_plot(folder / "decisions.raw", "Transient")
    inputs, levels = read(plot, vdd)
    for name, value in summary(inputs, levels).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    post.run(main)
