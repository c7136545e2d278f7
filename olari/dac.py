"""Static figures of the trim DAC from a code sweep."""

import os
from pathlib import Path

import numpy as np

from . import post
from .text import word_number_lines

CODES = 64


def read_sweep(path):
    """Codes and the currents that the DAC sources into `in` (A), from lines 'code current'."""
    rows = [(code, current) for _, code, current in word_number_lines(path, "code current", first=int)]
    codes = [code for code, _ in rows]
    if codes != list(range(CODES)):
        raise ValueError(f"{path}: codes must run 0 to {CODES - 1} once each, in order; read {len(codes)} lines")
    return np.array(codes), np.array([current for _, current in rows])


def figures(currents):
    """min_step_lsb, span_na, lsb_na, dnl_lsb and midpoint_lsb of a sweep whose current falls as the code rises.

    The mid-point is (I(0) + I(63))/2, the current left when the trim is centred, in LSB.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise ValueError(f"need {CODES} currents, got {currents.shape}")
    lsb = (currents[0] - currents[-1]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("the current does not fall from code 0 to code 63, so the DAC's sign is wrong")
    steps = (currents[:-1] - currents[1:]) / lsb
    return {
        "min_step_lsb": float(steps.min()),
        "span_na": float(min(currents[0], -currents[-1]) * 1e9),
        "lsb_na": float(lsb * 1e9),
        "dnl_lsb": float(np.abs(steps - 1).max()),
        "midpoint_lsb": float((currents[0] + currents[-1]) / 2 / lsb),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, currents = read_sweep(folder / "dac_sweep.txt")
    for name, value in figures(currents).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    post.run(main)
