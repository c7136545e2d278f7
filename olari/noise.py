"""Integrator output noise over one integration, from .noise spectra.

ngspice has no periodic noise analysis, so this is an estimate: the input-referred current noise at `in`
is weighted by the transfer of a reset integrator on the run's own Cint, and the sampled reset noise is added.
"""

import os
import re
from pathlib import Path

import numpy as np

from . import post, rawfile

PERIOD = 100e-6

# Cint is read from |out/in| well inside the loop's bandwidth and far above the bench's DC closure, and the
# transfer must be an integrator's over a decade either side of that point
CINT_FREQUENCY = 1e3
CINT_BAND = (1e2, 1e4)
CINT_FLATNESS = 0.01

# device groups of the breakdown, first match wins, on ngspice's hierarchical device names
GROUPS = (
    ("bit units", r"\.xdac\.xu\d\."),
    ("fixed source", r"\.xdac\.x(fix|halfa|halfb)\."),
    ("NMOS reference", r"\.xdac\.xref\."),
    ("leg", r"\.xdac\.xleg\."),
    ("PMOS reference", r"\.xdac\.xpref\."),
    ("diodes", r"\.xdac\.x(diode|pdiode)\."),
    ("sense pairs and tails", r"\.xdac\.x(sense|tail)"),
    ("loop compensation", r"\.xdac\.xcomp"),
    ("track source", r"\.xtrack\.xsource"),
    ("track copy", r"\.xtrack\.xcopy"),
    ("track amplifier and bias", r"\.xtrack\."),
    ("CTIA, OTA and reset switch", r"\.xctia\."),
    ("blind string", r"(^|\.)xblind\."),
)
OTHER = "other"
# the device terms must add up to the total input noise within this fraction of its power
SUM_TOLERANCE = 0.02


def current_weight(frequency, cint, period=PERIOD):
    """|sin(pi f T) / (pi f Cint)|^2, in V^2 per A^2: what a current at frequency f leaves on Cint after T."""
    frequency = np.asarray(frequency, dtype=float)
    return (period * np.sinc(frequency * period) / cint) ** 2


def integrated_current_noise(frequency, density, cint, period=PERIOD):
    """RMS output voltage from a one-sided current noise density (A/rtHz) integrated for one period.

    The weight ripples with a period of 1/T, which a simulator's log grid does not resolve. So the density is
    interpolated onto a fine grid, both linear and logarithmic, up to 100/T, and above that the ripple is replaced by its mean of one half.
    """
    frequency, density = _checked(frequency, density)
    knee = 100 / period

    def power(at):
        return np.exp(np.interp(np.log(np.maximum(at, frequency[0])), np.log(np.maximum(frequency, 1e-300)), np.log(density**2)))

    top = min(knee, frequency[-1])
    low = np.union1d(np.geomspace(frequency[frequency > 0][0], top, 4001), np.linspace(frequency[0], top, 20001))
    total = np.trapezoid(power(low) * current_weight(low, cint, period), low)
    high = np.concatenate([[knee], frequency[frequency > knee]]) if frequency[-1] > knee else np.array([])
    if len(high) > 1:
        total += np.trapezoid(power(high) / (2 * (np.pi * high * cint) ** 2), high)
    return float(np.sqrt(total))


def integrating_capacitance(frequency, transimpedance):
    """Cint from the transimpedance |out/in| of an integrating run, 1/(2 pi f |out/in|) at CINT_FREQUENCY."""
    frequency, transimpedance = _checked(frequency, transimpedance)
    if frequency[0] > CINT_BAND[0] or frequency[-1] < CINT_BAND[1]:
        raise ValueError(f"the spectrum does not cover {CINT_BAND[0]:g} to {CINT_BAND[1]:g} Hz, where Cint is read")
    capacitance = 1 / (2 * np.pi * frequency * np.where(transimpedance > 0, transimpedance, np.nan))

    def at(point):
        return float(np.exp(np.interp(np.log(point), np.log(np.maximum(frequency, 1e-300)), np.log(capacitance))))

    cint = at(CINT_FREQUENCY)
    ends = [at(point) for point in CINT_BAND]
    if not np.isfinite(cint) or cint <= 0 or any(not abs(end / cint - 1) <= CINT_FLATNESS for end in ends):
        raise ValueError(f"|out/in| is not an integrator's from {CINT_BAND[0]:g} to {CINT_BAND[1]:g} Hz "
                         f"(Cint {ends[0] * 1e12:.4g}, {cint * 1e12:.4g} and {ends[1] * 1e12:.4g} pF)")
    return cint


def total_rms(frequency, density):
    """RMS of a one-sided voltage noise density (V/rtHz) over the given band."""
    frequency, density = _checked(frequency, density)
    return float(np.sqrt(np.trapezoid(density**2, frequency)))


def _checked(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.abs(np.asarray(density))
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("need one density for each of at least two frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ValueError("frequencies must rise")
    if not np.all(np.isfinite(density)):
        raise ValueError("the noise density holds values that are not finite")
    return frequency, density


def spectrum(path, vector):
    """Frequency and one noise density vector of the noise spectrum plot in a raw file."""
    plot = rawfile.read_plot(path, "Noise Spectral Density")
    return plot.scale.real, plot[vector].real


def device_spectra(path):
    """Frequency, the total input-referred current density, Cint and each device's own density, referred to `in`.

    ngspice keeps a vector onoise_DEVICE for each device when the analysis is given points per summary, and
    one onoise_DEVICE_GENERATOR for each of its noise generators. A device's total is the vector whose name
    others extend, and its output density is referred to `in` by the same gain as the total.
    """
    plot = rawfile.read_plot(path, "Noise Spectral Density")
    frequency, total, output = plot.scale.real, np.abs(plot["inoise_spectrum"].real), np.abs(plot["onoise_spectrum"].real)
    if np.any(total <= 0) or np.any(output <= 0):
        raise ValueError(f"{path}: the total noise density is zero somewhere in the band")
    gain = output / total
    names = [name[len("onoise_"):] for name in plot.variables if name.lower().startswith("onoise_")]
    names = [name for name in names if name.lower() != "spectrum"]
    devices = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not devices:
        raise ValueError(f"{path}: no device spectra; the noise analysis needs points per summary")
    try:
        cint = integrating_capacitance(frequency, gain)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return frequency, total, cint, {name: np.abs(plot["onoise_" + name].real) / gain for name in devices}


def group_of(device):
    for group, pattern in GROUPS:
        if re.search(pattern, device, re.IGNORECASE):
            return group
    return OTHER


def group_noise(frequency, total, cint, devices):
    """RMS over one integration for each device group; the groups add in power to the total."""
    power = {}
    for device, density in devices.items():
        group = group_of(device)
        power[group] = power.get(group, 0.0) + integrated_current_noise(frequency, density, cint) ** 2
    whole = integrated_current_noise(frequency, total, cint) ** 2
    if abs(sum(power.values()) / whole - 1) > SUM_TOLERANCE:
        raise ValueError(f"the device terms add up to {np.sqrt(sum(power.values())) * 1e3:.4g} mV, "
                         f"the total is {np.sqrt(whole) * 1e3:.4g} mV")
    return {group: float(np.sqrt(value)) for group, value in power.items()}


def print_groups(by_code):
    """Table of the groups at each code, largest first at the last code."""
    codes = list(by_code)
    order = sorted(set().union(*by_code.values()), key=lambda group: -by_code[codes[-1]].get(group, 0.0))
    print("# noise over one integration by device group, mV rms at out")
    print(f"# {'group':<28}" + "".join(f"{'code ' + str(code):>10}" for code in codes))
    for group in order:
        print(f"# {group:<28}" + "".join(f"{by_code[code].get(group, 0.0) * 1e3:10.4f}" for code in codes))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results, groups = {}, {}
    for code in (0, 63):
        frequency, density, cint, devices = device_spectra(folder / f"noise_code{code}.raw")
        integrating = integrated_current_noise(frequency, density, cint)
        groups[code] = group_noise(frequency, density, cint, devices)
        frequency, density = spectrum(folder / f"reset_code{code}.raw", "onoise_spectrum")
        sampled = total_rms(frequency, density)
        results[code] = np.hypot(integrating, sampled)
        print(f"cint_code{code}_pf = {cint * 1e12:.4g}")
        print(f"integrating_code{code}_mv = {integrating * 1e3:.4g}")
        print(f"reset_code{code}_mv = {sampled * 1e3:.4g}")
    print_groups(groups)
    print(f"output_mv = {max(results.values()) * 1e3:.4g}")


if __name__ == "__main__":
    post.run(main)
