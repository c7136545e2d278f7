import numpy as np
import pytest

from olari import noise
from rawwriter import write

T, C = 100e-6, 4e-12


def band():
    return np.logspace(-1, 9, 201)  # 20 points a decade, as the noise bench runs


def test_white_current_noise_matches_the_closed_form():
    density = 0.2e-12  # A/rtHz
    expected = np.sqrt(density**2 * T / 2) / C
    assert noise.integrated_current_noise(band(), np.full(201, density)) == pytest.approx(expected, rel=0.01)


def test_double_period_gives_root_two():
    density = np.full(201, 1e-13)
    once = noise.integrated_current_noise(band(), density, period=T)
    twice = noise.integrated_current_noise(band(), density, period=2 * T)
    assert twice / once == pytest.approx(np.sqrt(2), rel=0.01)


def test_weight_is_the_squared_charge_transfer():
    assert noise.current_weight(0.0) == pytest.approx((T / C) ** 2)
    assert noise.current_weight(1 / T) == pytest.approx(0.0, abs=1e-6 * (T / C) ** 2)
    assert noise.current_weight(0.5 / T) == pytest.approx((1 / (np.pi * 0.5 / T * C)) ** 2)


def test_total_rms_of_white_voltage():
    frequency = np.linspace(0, 1e6, 1001)
    assert noise.total_rms(frequency, np.full(1001, 1e-8)) == pytest.approx(1e-5)


def test_falling_frequencies_fail():
    with pytest.raises(ValueError, match="rise"):
        noise.total_rms(band()[::-1], np.ones(201))


def test_nan_density_fails():
    density = np.ones(201)
    density[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        noise.integrated_current_noise(band(), density)


def test_spectrum_from_raw(tmp_path):
    path = tmp_path / "noise.raw"
    frequency = np.logspace(0, 6, 61)
    write(path, ["frequency", "inoise_spectrum", "onoise_spectrum"],
          np.column_stack([frequency, np.full(61, 3e-13), np.full(61, 2e-6)]), plotname="Noise Spectral Density Curves")
    found_frequency, density = noise.spectrum(path, "inoise_spectrum")
    assert found_frequency[-1] == pytest.approx(1e6)
    assert density[0] == pytest.approx(3e-13)


def test_spectrum_of_another_analysis_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write(path, ["time", "v(out)"], np.column_stack([np.linspace(0, 1, 5), np.zeros(5)]))
    with pytest.raises(ValueError, match="Noise"):
        noise.spectrum(path, "inoise_spectrum")


def test_pink_noise_matches_a_dense_sum():
    frequency = np.logspace(-1, 9, 201)
    density = 1e-13 * np.sqrt(1e3 / frequency)
    low, high = np.geomspace(1e-1, 1e3, 200_001), np.linspace(1e3, 1e7, 4_000_001)
    reference = np.sqrt(sum(np.trapezoid(1e-26 * 1e3 / part * noise.current_weight(part), part) for part in (low, high)))
    assert noise.integrated_current_noise(frequency, density) == pytest.approx(reference, rel=0.02)
