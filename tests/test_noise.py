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
    assert noise.integrated_current_noise(band(), np.full(201, density), C) == pytest.approx(expected, rel=0.01)


def test_double_period_gives_root_two():
    density = np.full(201, 1e-13)
    once = noise.integrated_current_noise(band(), density, C, period=T)
    twice = noise.integrated_current_noise(band(), density, C, period=2 * T)
    assert twice / once == pytest.approx(np.sqrt(2), rel=0.01)


def test_weight_is_the_squared_charge_transfer():
    assert noise.current_weight(0.0, C) == pytest.approx((T / C) ** 2)
    assert noise.current_weight(1 / T, C) == pytest.approx(0.0, abs=1e-6 * (T / C) ** 2)
    assert noise.current_weight(0.5 / T, C) == pytest.approx((1 / (np.pi * 0.5 / T * C)) ** 2)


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
        noise.integrated_current_noise(band(), density, C)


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
    reference = np.sqrt(sum(np.trapezoid(1e-26 * 1e3 / part * noise.current_weight(part, C), part) for part in (low, high)))
    assert noise.integrated_current_noise(frequency, density, C) == pytest.approx(reference, rel=0.02)


# breakdown by device group

def device_raw(path, reference=1.0, bits=2.0, extra_total=0.0):
    """A noise spectrum with two devices, each with one generator, whose densities add in power to the total."""
    frequency = np.logspace(-1, 9, 201)
    gain = 1 / (2 * np.pi * frequency * C)
    unit = 1e-13
    total = np.sqrt(reference**2 + bits**2 + extra_total) * unit
    columns = {"frequency": frequency, "inoise_spectrum": np.full(201, total), "onoise_spectrum": total * gain,
               "onoise_n.xcolumn.xdac.xref.xm1.nsg13_lv_nmos": reference * unit * gain,
               "onoise_n.xcolumn.xdac.xref.xm1.nsg13_lv_nmos_flicker": reference * unit * gain,
               "onoise_n.xcolumn.xdac.xu5.xm1.nsg13_lv_nmos": bits * unit * gain,
               "onoise_n.xcolumn.xdac.xu5.xm1.nsg13_lv_nmos_idid": bits * unit * gain}
    write(path, list(columns), np.column_stack(list(columns.values())), plotname="Noise Spectral Density Curves")
    return frequency


def test_device_spectra_are_referred_to_the_input(tmp_path):
    device_raw(tmp_path / "noise.raw")
    _, total, cint, devices = noise.device_spectra(tmp_path / "noise.raw")
    assert sorted(devices) == ["n.xcolumn.xdac.xref.xm1.nsg13_lv_nmos", "n.xcolumn.xdac.xu5.xm1.nsg13_lv_nmos"]
    assert devices["n.xcolumn.xdac.xu5.xm1.nsg13_lv_nmos"][10] == pytest.approx(2e-13)
    assert total[0] == pytest.approx(np.sqrt(5) * 1e-13)
    assert cint == pytest.approx(C)


def test_groups_add_in_power(tmp_path):
    frequency = device_raw(tmp_path / "noise.raw")
    groups = noise.group_noise(*noise.device_spectra(tmp_path / "noise.raw"))
    assert set(groups) == {"NMOS reference", "bit units"}
    assert groups["bit units"] / groups["NMOS reference"] == pytest.approx(2.0)
    whole = noise.integrated_current_noise(frequency, np.full(201, np.sqrt(5) * 1e-13), C)
    assert np.hypot(groups["bit units"], groups["NMOS reference"]) == pytest.approx(whole)


def test_groups_that_miss_part_of_the_total_fail(tmp_path):
    device_raw(tmp_path / "noise.raw", extra_total=1.0)
    with pytest.raises(ValueError, match="add up"):
        noise.group_noise(*noise.device_spectra(tmp_path / "noise.raw"))


def test_spectrum_without_device_vectors_fails(tmp_path):
    path = tmp_path / "noise.raw"
    frequency = np.logspace(0, 6, 61)
    write(path, ["frequency", "inoise_spectrum", "onoise_spectrum"],
          np.column_stack([frequency, np.full(61, 3e-13), np.full(61, 2e-6)]), plotname="Noise Spectral Density Curves")
    with pytest.raises(ValueError, match="points per summary"):
        noise.device_spectra(path)


@pytest.mark.parametrize("device, group", [
    ("n.xcolumn.xdac.xu0.xm1.nsg13_lv_nmos", "bit units"),
    ("n.xcolumn.xdac.xhalfb.xm1.nsg13_lv_pmos", "fixed source"),
    ("n.xcolumn.xdac.xpref.xm1.nsg13_lv_pmos", "PMOS reference"),
    ("n.xcolumn.xdac.xpdiode.xm1.nsg13_lv_pmos", "diodes"),
    ("n.xcolumn.xdac.xtailp_mirror.xm6.nsg13_lv_nmos", "sense pairs and tails"),
    ("n.xtrack.xcopy_b.nsg13_lv_pmos", "track copy"),
    ("n.xtrack.xsink_out.nsg13_lv_nmos", "track amplifier and bias"),
    ("n.xcolumn.xctia.x50.nsg13_lv_nmos", "CTIA, OTA and reset switch"),
    ("r.xblind.rblind", "blind string"),
    ("n.xcolumn.xcmp.x3.nsg13_lv_nmos", "other"),
])
def test_device_groups(device, group):
    assert noise.group_of(device) == group


def test_group_table_puts_the_largest_first(capsys):
    noise.print_groups({0: {"leg": 1e-4, "bit units": 2e-6}, 63: {"leg": 1e-4, "bit units": 2e-4}})
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split()[1:3] == ["bit", "units"]
    assert lines[3].split()[1:] == ["leg", "0.1000", "0.1000"]


# the capacitance comes from the run

def integrator_runs(folder, cint, density):
    """Raw files of the noise bench for an ideal integrator of white current on cint, with no reset noise."""
    frequency = band()
    transimpedance = 1 / (2 * np.pi * frequency * cint)
    for code in (0, 63):
        columns = {"frequency": frequency, "inoise_spectrum": np.full(201, density),
                   "onoise_spectrum": density * transimpedance,
                   "onoise_n.xcolumn.xdac.xu5.xm1.nsg13_lv_nmos": density * transimpedance,
                   "onoise_n.xcolumn.xdac.xu5.xm1.nsg13_lv_nmos_idid": density * transimpedance}
        write(folder / f"noise_code{code}.raw", list(columns), np.column_stack(list(columns.values())),
              plotname="Noise Spectral Density Curves")
        write(folder / f"reset_code{code}.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"],
              np.column_stack([frequency, np.zeros(201), np.zeros(201)]), plotname="Noise Spectral Density Curves")


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_integrator_off_4_pf_gives_its_own_closed_form(tmp_path, monkeypatch, capsys):
    cint, density = 3.6e-12, 0.2e-12
    integrator_runs(tmp_path, cint, density)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main()
    expected = np.sqrt(density**2 * T / (2 * cint**2))
    assert printed(capsys.readouterr().out)["output_mv"] * 1e-3 == pytest.approx(expected, rel=0.01)


def test_bench_prints_the_capacitance_it_uses(tmp_path, monkeypatch, capsys):
    integrator_runs(tmp_path, 4.4e-12, 0.2e-12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise.main()
    figures = printed(capsys.readouterr().out)
    assert figures["cint_code0_pf"] == pytest.approx(4.4, rel=1e-3)
    assert figures["cint_code63_pf"] == pytest.approx(4.4, rel=1e-3)


def test_transfer_that_is_not_an_integrator_fails(tmp_path):
    path = tmp_path / "noise.raw"
    frequency = band()
    output = 1e-13 / (2 * np.pi * np.hypot(frequency, 3e3) * C)  # flat below 3 kHz, as a loop that leaks
    columns = {"frequency": frequency, "inoise_spectrum": np.full(201, 1e-13), "onoise_spectrum": output,
               "onoise_n.xcolumn.xdac.xu5.xm1.nsg13_lv_nmos": output,
               "onoise_n.xcolumn.xdac.xu5.xm1.nsg13_lv_nmos_idid": output}
    write(path, list(columns), np.column_stack(list(columns.values())), plotname="Noise Spectral Density Curves")
    with pytest.raises(ValueError, match="not an integrator"):
        noise.device_spectra(path)


def test_spectrum_that_misses_the_cint_band_fails():
    frequency = np.logspace(4, 9, 101)
    with pytest.raises(ValueError, match="does not cover"):
        noise.integrating_capacitance(frequency, 1 / (2 * np.pi * frequency * C))
