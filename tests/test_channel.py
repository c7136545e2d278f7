import numpy as np
import pytest

from olari import channel, rawfile
from rawwriter import write

VDD, VMID, SLOT, EDGE = 1.2, 0.6, 130e-6, 2e-9
NAMES = ["time", "v(out)", "v(vmid)", "v(strobe)", "v(row3)", "v(row2)", "v(row1)", "v(row0)",
         "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def build(path, slopes, codes=None, rows=None, start=200e-6):
    """slopes[frame][pixel] in V/s; out ramps from vmid at 20 us into each slot and keeps going after the strobe."""
    slopes = np.asarray(slopes, dtype=float)
    frames = slopes.shape[0]
    codes = np.zeros_like(slopes, dtype=int) if codes is None else np.asarray(codes)
    rows = [index % 16 for index in range(frames * 16)] if rows is None else rows
    points = []
    points.append([0.0, VMID, VMID, 0.0] + [0.0] * 10)
    for index in range(frames * 16):
        frame, pixel = divmod(index, 16)
        begin = start + index * SLOT
        row_bits = [VDD * (rows[index] >> bit & 1) for bit in (3, 2, 1, 0)]
        code_bits = [VDD * (codes[frame, pixel] >> bit & 1) for bit in (5, 4, 3, 2, 1, 0)]
        slope = slopes[frame, pixel]
        for offset, strobe in ((EDGE, 0.0), (20e-6, 0.0), (120e-6, 0.0), (120e-6 + EDGE, VDD), (130e-6 - EDGE, VDD), (130e-6, 0.0)):
            out = VMID + slope * max(0.0, offset - 20e-6)
            points.append([begin + offset, out, VMID, strobe] + row_bits + code_bits)
    write(path, NAMES, np.array(points))
    return rawfile.read_plot(path)


def test_residual_is_slope_times_integration(tmp_path):
    slopes = np.linspace(-300.0, 300.0, 16)[None, :]  # V/s, so +-30 mV after 100 us
    found = channel.decisions(build(tmp_path / "c.raw", slopes), VDD)
    assert [decision.pixel for decision in found] == list(range(16))
    for decision, slope in zip(found, slopes[0]):
        assert decision.residual_mv == pytest.approx(slope * 100e-6 * 1e3, abs=1e-3)
        assert decision.frame == 1


def test_codes_and_frames_are_read(tmp_path):
    codes = np.arange(32).reshape(2, 16) * 2 % 64
    found = channel.decisions(build(tmp_path / "c.raw", np.zeros((2, 16)), codes=codes), VDD)
    assert [decision.code for decision in found] == list(codes.flatten())
    assert [decision.frame for decision in found] == [1] * 16 + [2] * 16


def test_strobes_before_start_are_skipped(tmp_path):
    plot = build(tmp_path / "c.raw", np.zeros((2, 16)))
    assert len(channel.decisions(plot, VDD, start=200e-6 + 16 * SLOT)) == 16


def test_wrong_row_fails(tmp_path):
    rows = list(range(16))
    rows[5], rows[6] = 6, 5
    with pytest.raises(ValueError, match="strobe 5"):
        channel.decisions(build(tmp_path / "c.raw", np.zeros((1, 16)), rows=rows), VDD)


def test_no_strobe_fails(tmp_path):
    path = tmp_path / "flat.raw"
    data = np.zeros((5, len(NAMES)))
    data[:, 0] = np.linspace(0, 1e-3, 5)
    write(path, NAMES, data)
    with pytest.raises(ValueError):
        channel.decisions(rawfile.read_plot(path), VDD)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "short.raw"
    write(path, ["time", "v(out)"], np.column_stack([np.linspace(0, 1e-3, 5), np.zeros(5)]))
    with pytest.raises(KeyError, match="no vector"):
        channel.decisions(rawfile.read_plot(path), VDD)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "c.raw"
    build(path, np.zeros((1, 16)))
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read_plot(path)


def decisions_of(table):
    return [channel.Decision(0.0, frame + 1, pixel, float(value), 0)
            for frame, values in enumerate(table) for pixel, value in enumerate(values)]


def test_summary_picks_the_largest_magnitude_in_both_orders():
    for first, second in ((50.0, -60.0), (-60.0, 50.0)):
        table = np.zeros((2, 16))
        table[1, 3], table[1, 9] = first, second
        found = channel.summary(decisions_of(table), 2)
        assert found["residual_mv"] == 60.0
        assert found["pixels_ok"] == 14


def test_convergence_frame():
    table = np.full((8, 16), 5.0)
    table[:3, 7] = -80.0  # pixel 7 is outside the window in frames 1 to 3
    assert channel.summary(decisions_of(table), 8)["frames"] == 4


def test_a_late_excursion_counts():
    table = np.full((8, 16), 5.0)
    table[0, 2] = 90.0
    table[5, 2] = 41.0  # inside in frames 2 to 5, outside in 6
    assert channel.summary(decisions_of(table), 8)["frames"] == 7


def test_never_converged_reads_past_the_last_frame():
    table = np.full((8, 16), 5.0)
    table[7, 0] = -40.5
    found = channel.summary(decisions_of(table), 8)
    assert found["frames"] == 9
    assert found["pixels_ok"] == 15


def test_too_few_strobes_fail():
    with pytest.raises(ValueError, match="fewer"):
        channel.summary(decisions_of(np.zeros((7, 16))), 8)


def test_errors_file(tmp_path):
    path = tmp_path / "pixels.spice"
    path.write_text("".join(f".param err{pixel} = {pixel - 7.5}\n" for pixel in range(16)))
    assert channel.errors_na(path)[0] == -7.5
    path.write_text(path.read_text() + ".param err0 = -3.00\n")
    assert channel.errors_na(path)[0] == -3.0
    path.write_text("".join(f".param err{pixel} = 1\n" for pixel in range(15)))
    with pytest.raises(ValueError, match="err15"):
        channel.errors_na(path)
