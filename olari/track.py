"""Tracking reference bench: iref against V_B/R_blind at 0, 27 and 70 C, at one corner's process and supply."""

import os
import re
from pathlib import Path

from . import post
from .model import ngspice, read_figure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "track.sp"
TEMPERATURES = (0.0, 27.0, 70.0)
V_B = 0.2
R_BLIND = 5.68e6
# iref is two copies of the blind current, for the DAC's 64-unit reference
COPY_RATIO = 2
ALPHA = -0.002
T0 = 27.0
MAX_RESISTANCE_ERROR = 1e-4
FIGURES = ("iref_dac_na", "iref_vmid_na", "blind_na", "blind_v", "blind_vmid_na", "blind_vmid_v", "supply_na",
           "iref_v", "conductance_ns", "capacitance_ff")
LOG_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                        r"iteration limit reached|gmin stepping failed|source stepping failed")


class TrackError(ValueError):
    """A run failed or printed a value that we cannot use."""


def header_at(text, temp):
    """The corner's header with its one .temp line set to temp."""
    lines = re.findall(r"(?im)^\.temp\s.*$", text)
    if len(lines) != 1:
        raise TrackError(f"the header holds {len(lines)} .temp lines, not one")
    return re.sub(r"(?im)^\.temp\s.*$", f".temp {temp:g}", text)


def ideal_na(temp):
    """V_B/R_blind(T) in nA."""
    return V_B / (R_BLIND * (1 + ALPHA * (temp - T0))) * 1e9


def read_run(log):
    """The deck's figures from one ngspice log; an error line or a missing or unusable figure is an error."""
    found = LOG_ERRORS.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.end())]
        raise TrackError(f"ngspice reported: {line.strip()[:160]}")
    return {name: read_figure(log, name) for name in FIGURES}


def check_run(run, temp):
    """The bench's blind string must follow R_blind(T), so that the figures compare with V_B/R_blind."""
    for blind, voltage in (("blind_na", "blind_v"), ("blind_vmid_na", "blind_vmid_v")):
        if not run[blind] > 0:
            raise TrackError(f"{blind} reads {run[blind]:.4g} nA at {temp:g} C, so no current flows in the blind string")
        resistance = run[voltage] / (run[blind] * 1e-9)
        expected = R_BLIND * (1 + ALPHA * (temp - T0))
        if abs(resistance / expected - 1) > MAX_RESISTANCE_ERROR:
            raise TrackError(f"the blind string reads {resistance / 1e6:.5g} Mohm at {temp:g} C, not {expected / 1e6:.5g}")
    if not run["conductance_ns"] > 0 or not run["capacitance_ff"] > 0:
        raise TrackError(f"the copy's output reads {run['conductance_ns']:.4g} nS and {run['capacitance_ff']:.4g} fF")


def ratio(current_na, temp):
    """iref against COPY_RATIO times V_B/R_blind(T)."""
    return current_na / (COPY_RATIO * ideal_na(temp))


def error_pct(ratios):
    """Largest |iref/(V_B/R_blind) - 1| over the temperatures, in percent."""
    return 100 * max(abs(value - 1) for value in ratios.values())


def drift_pct(ratios, middle=T0):
    """Largest change of the ratio from the middle temperature to any other, in percent."""
    if middle not in ratios or len(ratios) < 2:
        raise TrackError(f"the drift needs {middle:g} C and another temperature, not {sorted(ratios)}")
    return 100 * max(abs(value / ratios[middle] - 1) for temp, value in ratios.items() if temp != middle)


def signed_figures(ratios, middle=T0, cold=TEMPERATURES[0], hot=TEMPERATURES[-1]):
    """Signed ratio error at the middle temperature and signed drifts from it to each end, in percent, for
    statistics over mismatch samples."""
    for temp in (middle, cold, hot):
        if temp not in ratios:
            raise TrackError(f"the signed figures need {temp:g} C, not {sorted(ratios)}")
    return {"ratio_pct": 100 * (ratios[middle] - 1),
            "drift_cold_pct": 100 * (ratios[cold] / ratios[middle] - 1),
            "drift_hot_pct": 100 * (ratios[hot] / ratios[middle] - 1)}


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), os.environ["SIGNOFF_NETLIST"]
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        text = header.read_text()
    except OSError as failure:
        raise TrackError(f"{header}: {failure.strerror}") from None

    runs = {}
    for temp in sorted(set(TEMPERATURES) | {corner_temp}):
        name = f"track_{temp:g}c"
        copy = folder / f"header_{temp:g}c.spice"
        copy.write_text(header_at(text, temp))
        runs[temp] = read_run(ngspice(DECK, folder, name, copy.resolve(), netlist, []))
        check_run(runs[temp], temp)

    into_dac = {temp: ratio(run["iref_dac_na"], temp) for temp, run in runs.items() if temp in TEMPERATURES}
    into_vmid = {temp: ratio(run["iref_vmid_na"], temp) for temp, run in runs.items() if temp in TEMPERATURES}
    print(f"{'temp C':>6} {'2V_B/R nA':>9} {'into DAC nA':>11} {'error %':>8} {'DAC iref V':>10} {'into vmid nA':>12} "
          f"{'error %':>8}")
    for temp in TEMPERATURES:
        run = runs[temp]
        print(f"{temp:6g} {COPY_RATIO * ideal_na(temp):9.4f} {run['iref_dac_na']:11.4f} {100 * (into_dac[temp] - 1):8.4f} "
              f"{run['iref_v']:10.4f} {run['iref_vmid_na']:12.4f} {100 * (into_vmid[temp] - 1):8.4f}")

    own = runs[corner_temp]
    print(f"error_pct = {error_pct(into_dac):.4f}")
    print(f"drift_pct = {drift_pct(into_dac):.4f}")
    for name, value in signed_figures(into_dac).items():
        print(f"{name} = {value:.4f}")
    print(f"error_vmid_pct = {error_pct(into_vmid):.4f}")
    print(f"drift_vmid_pct = {drift_pct(into_vmid):.4f}")
    print(f"supply_ua = {(own['supply_na'] - own['blind_na']) / 1e3:.4f}")
    print(f"rout_gohm = {1 / own['conductance_ns']:.4g}")
    print(f"cout_ff = {own['capacitance_ff']:.4g}")


if __name__ == "__main__":
    post.run(bench)
