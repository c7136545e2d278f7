"""Integrator output noise over one integration, from .noise spectra.

ngspice has no periodic noise analysis, so this is an estimate: the input-referred current noise at `in`
is weighted by the transfer of a reset integrator, and the sampled reset noise is added.
"""

import os
from pathlib import Path

import numpy as np

from . import post, rawfile

PERIOD = 100e-6
CINT = 4e-12


def current_weight(frequency, period=PERIOD, cint=CINT):
    """|sin(pi f T) / (pi f Cint)|^2, in V^2 per A^2: what a current at frequency f leaves on Cint after T."""
    frequency = np.asarray(frequency, dtype=float)
    return (period * np.sinc(frequency * period) / cint) ** 2


def integrated_current_noise(frequency, density, period=PERIOD, cint=CINT):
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
    total = np.trapezoid(power(low) * current_weight(low, period, cint), low)
    high = np.concatenate([[knee], frequency[frequency > knee]]) if frequency[-1] > knee else np.array([])
    if len(high) > 1:
        total += np.trapezoid(power(high) / (2 * (np.pi * high * cint) ** 2), high)
    return float(np.sqrt(total))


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = {}
    for code in (0, 63):
        frequency, density = spectrum(folder / f"noise_code{code}.raw", "inoise_spectrum")
        integrating = integrated_current_noise(frequency, density)
        frequency, density = spectrum(folder / f"reset_code{code}.raw", "onoise_spectrum")
        sampled = total_rms(frequency, density)
        results[code] = np.hypot(integrating, sampled)
        print(f"integrating_code{code}_mv = {integrating * 1e3:.4g}")
        print(f"reset_code{code}_mv = {sampled * 1e3:.4g}")
    print(f"output_mv = {max(results.values()) * 1e3:.4g}")


if __name__ == "__main__":
    post.run(main)
