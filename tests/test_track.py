import re

import pytest

from olari import model, post, track

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vmid=0.6
"""


def resistance(temp):
    return 5.68e6 * (1 - 0.002 * (temp - 27))


def log(temp, dac_error=0.0, vmid_error=0.0, **changes):
    """An ngspice log of the deck with both references off by the given fractions."""
    ideal = 0.2 / resistance(temp) * 1e9
    values = {"iref_dac_na": 2 * ideal * (1 + dac_error), "iref_vmid_na": 2 * ideal * (1 + vmid_error), "blind_na": ideal,
              "blind_v": 0.2, "blind_vmid_na": ideal, "blind_vmid_v": 0.2, "supply_na": ideal + 150.0, "iref_v": 0.35,
              "conductance_ns": 0.005, "capacitance_ff": 7.0}
    values.update(changes)
    lines = ["Circuit: tracking reference", f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


# header copies

def test_header_gets_the_new_temperature_only():
    text = track.header_at(HEADER, 70.0)
    assert ".temp 70\n" in text and ".temp 27" not in text
    assert text.replace(".temp 70", ".temp 27") == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 0\n"])
def test_header_without_one_temp_line_fails(text):
    with pytest.raises(track.TrackError, match="temp"):
        track.header_at(text, 0.0)


# reference values

def test_ideal_current_follows_the_blind_string():
    assert track.ideal_na(27) == pytest.approx(35.211, abs=1e-3)
    assert track.ideal_na(0) == pytest.approx(33.407, abs=1e-3)
    assert track.ideal_na(70) == pytest.approx(38.524, abs=1e-3)


def test_error_and_drift_known_answer():
    ratios = {0.0: 1.001, 27.0: 1.0005, 70.0: 0.998}
    assert track.error_pct(ratios) == pytest.approx(0.2)
    assert track.drift_pct(ratios) == pytest.approx(100 * (1 - 0.998 / 1.0005))


def test_signed_figures_keep_their_signs():
    figures = track.signed_figures({0.0: 1.011, 27.0: 1.01, 70.0: 1.0085})
    assert figures["ratio_pct"] == pytest.approx(1.0)
    assert figures["drift_cold_pct"] == pytest.approx(100 * (1.011 / 1.01 - 1))
    assert figures["drift_hot_pct"] == pytest.approx(100 * (1.0085 / 1.01 - 1))
    assert figures["drift_hot_pct"] < 0 < figures["drift_cold_pct"]


def test_signed_figures_without_an_end_fail():
    with pytest.raises(track.TrackError, match="70"):
        track.signed_figures({0.0: 1.0, 27.0: 1.0})


def test_drift_without_27c_fails():
    with pytest.raises(track.TrackError, match="27"):
        track.drift_pct({0.0: 1.0, 70.0: 1.0})


# logs

def test_run_read_from_log():
    run = track.read_run(log(70.0, dac_error=-0.001))
    assert track.ratio(run["iref_dac_na"], 70.0) == pytest.approx(0.999)
    assert run["supply_na"] == pytest.approx(track.ideal_na(70.0) + 150.0)
    track.check_run(run, 70.0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "error"])
def test_damaged_log_fails(damage):
    text = log(27.0)
    if damage == "missing":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("iref_vmid_na"))
    if damage == "garbled":
        text = text.replace("iref_dac_na = 7", "iref_dac_na = x7")
    if damage == "nan":
        text = log(27.0, iref_dac_na="nan")
    if damage == "error":
        text += "Error: no such vector i(vhold)\n"
    with pytest.raises(ValueError):
        track.read_run(text)


def test_blind_string_without_its_temperature_coefficient_fails():
    run = track.read_run(log(70.0, blind_na=0.2 / 5.68e6 * 1e9))
    with pytest.raises(track.TrackError, match="Mohm"):
        track.check_run(run, 70.0)


@pytest.mark.parametrize("changes", [{"blind_na": 0.0}, {"conductance_ns": -0.005}, {"capacitance_ff": 0.0}])
def test_impossible_readings_fail(changes):
    run = track.read_run(log(27.0, **changes))
    with pytest.raises(track.TrackError):
        track.check_run(run, 27.0)


# the bench with its simulator replaced

def fake_bench(monkeypatch, tmp_path, errors, temp="70", header=True):
    if header:
        (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    seen = []

    def ngspice(deck, folder, name, header, netlist, outputs, extra=()):
        temp = float(re.search(r"(?m)^\.temp (\S+)$", header.read_text())[1])
        seen.append(temp)
        if errors.get(temp) == "fail":
            raise model.ModelError(f"ngspice failed on {name} (exit 1)")
        return log(temp, *errors.get(temp, (0.0, 0.0)))

    monkeypatch.setattr(track, "ngspice", ngspice)
    return seen


def test_bench_prints_its_figures(monkeypatch, tmp_path, capsys):
    seen = fake_bench(monkeypatch, tmp_path, {0.0: (0.0005, 0.001), 27.0: (0.0, 0.0), 70.0: (-0.0002, -0.003)})
    track.bench()
    printed = capsys.readouterr().out
    figures = {name: model.read_figure(printed, name) for name in
               ("error_pct", "drift_pct", "error_vmid_pct", "drift_vmid_pct", "supply_ua", "rout_gohm", "cout_ff")}
    assert seen == [0.0, 27.0, 70.0]
    assert figures["error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert figures["drift_pct"] == pytest.approx(0.05, abs=1e-4)
    assert figures["error_vmid_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["drift_vmid_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["supply_ua"] == pytest.approx(0.15, abs=1e-4)
    assert figures["rout_gohm"] == pytest.approx(200)
    assert figures["cout_ff"] == pytest.approx(7)


def test_bench_adds_a_corner_temperature_outside_the_three(monkeypatch, tmp_path, capsys):
    seen = fake_bench(monkeypatch, tmp_path, {}, temp="40")
    track.bench()
    assert seen == [0.0, 27.0, 40.0, 70.0]
    assert "supply_ua = 0.1500" in capsys.readouterr().out


def test_failed_run_exits_nonzero(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {70.0: "fail"})
    with pytest.raises(SystemExit) as stop:
        post.run(track.bench)
    assert "ngspice failed" in str(stop.value.code)


def test_missing_header_exits_nonzero(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {}, header=False)
    with pytest.raises(SystemExit) as stop:
        post.run(track.bench)
    assert "header.spice" in str(stop.value.code)
