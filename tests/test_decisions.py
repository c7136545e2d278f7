import numpy as np
import pytest

from olari import decisions, rawfile
from rawwriter import write

VDD, VMID, SLOT = 1.2, 0.6, 15e-6
NAMES = ["time", "v(out)", "v(vmid)", "v(strobe)", "v(dec)"]


def build(path, inputs_mv, levels, edge=2e-9):
    """One slot a decision: out sits inputs_mv above vmid at the strobe, and dec settles to level * vdd
    1 us after the strobe rises, then returns to 0 in the next reset."""
    points = [[0.0, VMID, VMID, 0.0, 0.0]]
    for index, (value, level) in enumerate(zip(inputs_mv, levels)):
        begin = 100e-6 + index * SLOT
        out = VMID + value * 1e-3
        for offset, strobe, dec in ((3e-6, 0.0, 0.0), (13e-6, 0.0, 0.0), (13e-6 + edge, VDD, 0.0),
                                    (14e-6, VDD, level * VDD), (15e-6 - edge, VDD, level * VDD), (15e-6, 0.0, 0.0)):
            points.append([begin + offset, out, VMID, strobe, dec])
    write(path, NAMES, np.array(points))
    return rawfile.read_plot(path)


def test_inputs_and_levels_are_read(tmp_path):
    inputs = [-3.0, -0.5, 0.25, 4.0]
    levels = [0.0, 0.0, 1.0, 1.0]
    read_inputs, read_levels = decisions.read(build(tmp_path / "d.raw", inputs, levels), VDD)
    assert read_inputs == pytest.approx(inputs, abs=1e-9)
    assert read_levels == pytest.approx(levels, abs=1e-9)


def test_threshold_lies_between_the_decisions():
    inputs = np.linspace(-6, 6, 121)
    highs = inputs > 1.23
    assert decisions.threshold(inputs, highs) == pytest.approx(1.25, abs=0.06)
    assert decisions.threshold(inputs[::-1], highs[::-1]) == pytest.approx(1.25, abs=0.06)


def test_clean_sweep_has_no_wrong_decision():
    inputs = np.linspace(-6, 6, 121)
    figures = decisions.summary(inputs, (inputs > 0.33).astype(float))
    assert figures["count"] == 121
    assert figures["wrong"] == 0
    assert figures["near"] == 2
    assert figures["threshold_mv"] == pytest.approx(0.35)
    assert figures["below"] == 54 and figures["above"] == 47


def test_wrong_decision_far_from_threshold_counts():
    inputs = np.linspace(-6, 6, 121)
    levels = (inputs > 0.0).astype(float)
    levels[10] = 1.0  # -5 mV decided high
    assert decisions.summary(inputs, levels)["wrong"] == 1


def test_wrong_decision_within_margin_does_not_count():
    inputs = np.linspace(-6, 6, 121)
    levels = (inputs > 0.05).astype(float)
    levels[np.argmin(np.abs(inputs - 0.5))] = 0.0  # 0.5 mV decided low
    assert decisions.summary(inputs, levels)["wrong"] == 0


def test_undecided_level_counts_as_wrong():
    inputs = np.linspace(-6, 6, 121)
    levels = (inputs > 0.0).astype(float)
    levels[-1] = 0.5
    assert decisions.summary(inputs, levels)["wrong"] == 1


def test_reversed_polarity_gives_wrong_decisions():
    inputs = np.linspace(-6, 6, 121)
    figures = decisions.summary(inputs, (inputs < 0.0).astype(float))
    assert figures["wrong"] >= 55


def test_one_sided_sweep_fails():
    with pytest.raises(ValueError, match="never crossed"):
        decisions.summary(np.linspace(1, 6, 20), np.ones(20))


def test_strobe_that_never_rose_fails(tmp_path):
    write(tmp_path / "d.raw", NAMES, np.array([[0, VMID, VMID, 0, 0], [1e-6, VMID, VMID, 0, 0]]))
    plot = rawfile.read_plot(tmp_path / "d.raw")
    with pytest.raises(ValueError, match="never rose"):
        decisions.read(plot, VDD)


def test_missing_vector_fails(tmp_path):
    write(tmp_path / "d.raw", ["time", "v(out)", "v(strobe)"], np.array([[0, 0, 0], [1e-6, 0, 1.2], [2e-6, 0, 0.0]]))
    with pytest.raises(KeyError):
        decisions.read(rawfile.read_plot(tmp_path / "d.raw"), VDD)


def test_truncated_file_fails(tmp_path):
    build(tmp_path / "d.raw", [-1.0, 1.0], [0.0, 1.0])
    blob = (tmp_path / "d.raw").read_bytes()
    (tmp_path / "t.raw").write_bytes(blob[:-40])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(tmp_path / "t.raw")
