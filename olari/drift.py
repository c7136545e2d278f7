"""Trim drift of the DAC with the tracking reference: code sweeps at 27 C and at the corner's other
temperature and supply ends, each scaled back by the blind bolometer's R(T)/R(T0)."""

import os
from pathlib import Path

import numpy as np

from . import dac, decks, post

ROOT = Path(__file__).resolve().parent.parent
T0 = 27.0
ALPHA = -0.002
SUPPLY_ENDS = (1.08, 1.32)
TEMPERATURE_ENDS = (0.0, 70.0)


class DriftError(ValueError):
    """A sweep failed or its result is unusable."""


def points(vdd, temp):
    """The reference run (27 C at the corner's supply) and the runs compared with it: the corner's temperature
    end (both ends for a corner at 27 C) at its supply, and the other supply end (both for 1.2 V) at 27 C."""
    temperatures = [end for end in TEMPERATURE_ENDS if temp == T0 or end == temp]
    if not temperatures:
        raise DriftError(f"the corner's temperature {temp:g} C is neither 27 C nor an end of 0 to 70 C")
    supplies = [end for end in SUPPLY_ENDS if abs(end - vdd) > 1e-9]
    return (T0, vdd), [(end, vdd) for end in temperatures] + [(T0, end) for end in supplies]


def label(temp, vdd):
    """A name part for a point, with v for the decimal point of the supply: 70c_1v32."""
    return f"{temp:g}c_{vdd:.2f}".replace(".", "v")


def drift_na(reference, compared, temp):
    """Largest change over all codes of I(code) R_blind(T)/R_blind(T0) between the reference sweep at 27 C
    and a sweep at temp, in nA."""
    reference, compared = np.asarray(reference, dtype=float), np.asarray(compared, dtype=float)
    if reference.shape != compared.shape:
        raise DriftError(f"sweeps of {reference.size} and {compared.size} codes")
    return float(np.abs(compared * (1 + ALPHA * (temp - T0)) - reference).max() * 1e9)


def sweep(folder, header, netlist, temp, vdd):
    """One code sweep of the DAC with the tracking reference, in a folder of its own; currents in A."""
    run = Path(folder) / label(temp, vdd)
    run.mkdir(parents=True, exist_ok=True)
    run_header = decks.header_at(header, run / "header.spice", temp=temp, vdd=vdd)
    decks.ngspice(ROOT / "benches" / "dac_drift.sp", run, "dac_drift", run_header, netlist, ["dac_sweep.txt"],
                  error=DriftError)
    return dac.read_sweep(run / "dac_sweep.txt")[1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    reference, compared = points(vdd, temp)
    sweeps = [sweep(folder, header, netlist, *point) for point in [reference] + compared]
    worst = 0.0
    for (point_temp, point_vdd), currents in zip(compared, sweeps[1:]):
        value = drift_na(sweeps[0], currents, point_temp)
        print(f"drift_{label(point_temp, point_vdd)}_na = {value:.4f}")
        worst = max(worst, value)
    print(f"drift_na = {worst:.4f}")


if __name__ == "__main__":
    post.run(main)
