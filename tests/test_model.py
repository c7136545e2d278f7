import shutil

import numpy as np
import pytest

from olari import model, rawfile
from rawwriter import write

LSB = 1.1
VDD, VMID = 1.2, 0.6


def ideal_dac(lsb=LSB):
    return [(31.5 + 0.5 * (index // 64) - index % 64) * lsb for index in range(128)]


def params(lsb=LSB, gain=25.0, pedestal=0.0, offset=0.0, dac=None):
    return {"vdd_v": VDD, "vmid_v": VMID, "lsb_na": lsb, "gain_mv_per_na": gain, "pedestal_mv": pedestal,
            "offset_mv": offset, "dac_na": ideal_dac(lsb) if dac is None else dac}


# DAC levels

def write_levels(path, levels_na, indices=None):
    indices = range(len(levels_na)) if indices is None else indices
    path.write_text("# index current\n" + "".join(f"{i} {value * 1e-9:.6e}\n" for i, value in zip(indices, levels_na)))


def test_dac_levels_in_na_and_lsb(tmp_path):
    write_levels(tmp_path / "d.txt", ideal_dac())
    levels = model.read_dac_levels(tmp_path / "d.txt")
    assert levels[0] == pytest.approx(34.65)
    assert levels[64] == pytest.approx(35.2)
    assert levels[127] == pytest.approx(-34.1)
    assert model.lsb_na(levels) == pytest.approx(1.1)
    write_levels(tmp_path / "d2.txt", ideal_dac(2.2))
    assert model.lsb_na(model.read_dac_levels(tmp_path / "d2.txt")) == pytest.approx(2.2)


def test_dac_levels_rising_fail(tmp_path):
    write_levels(tmp_path / "d.txt", [-value for value in ideal_dac()])
    with pytest.raises(model.ModelError, match="sign"):
        model.read_dac_levels(tmp_path / "d.txt")


@pytest.mark.parametrize("damage", ["short", "garbled", "order", "nan", "missing"])
def test_dac_levels_damaged_fail(tmp_path, damage):
    path = tmp_path / "d.txt"
    levels, indices = ideal_dac(), list(range(128))
    if damage == "short":
        levels, indices = levels[:127], indices[:127]
    if damage == "order":
        indices[3], indices[4] = 4, 3
    write_levels(path, levels, indices)
    if damage == "garbled":
        path.write_text(path.read_text().replace("\n5 ", "\n5 x"))
    if damage == "nan":
        path.write_text(path.read_text().replace("\n5 ", "\n5 nan #"))
    if damage == "missing":
        path = tmp_path / "none.txt"
    with pytest.raises(model.ModelError):
        model.read_dac_levels(path)


# CTIA fit

CURRENTS = [0.0, 1.6, -1.6, 0.0, 0.8, -0.8]


def ctia_residuals(gain, pedestal, test_dac, currents=CURRENTS):
    return [pedestal - gain * (current + test_dac) for current in currents]


def test_ctia_fit_gain_and_pedestal():
    found = model.fit_ctia(CURRENTS, ctia_residuals(24.0, 3.0, -1.0), -1.0)
    assert found["gain_mv_per_na"] == pytest.approx(24.0)
    assert found["pedestal_mv"] == pytest.approx(3.0)
    assert found["fit_mv"] == pytest.approx(0.0, abs=1e-9)
    found = model.fit_ctia(CURRENTS, ctia_residuals(48.0, -3.0, 0.5), 0.5)
    assert found["gain_mv_per_na"] == pytest.approx(48.0)
    assert found["pedestal_mv"] == pytest.approx(-3.0)


def test_ctia_first_slot_is_left_out():
    residuals = ctia_residuals(25.0, 1.0, 0.0)
    residuals[0] += 30.0
    assert model.fit_ctia(CURRENTS, residuals, 0.0)["pedestal_mv"] == pytest.approx(1.0)


def test_ctia_that_does_not_invert_fails():
    with pytest.raises(model.ModelError, match="invert"):
        model.fit_ctia(CURRENTS, ctia_residuals(-25.0, 0.0, 0.0), 0.0)


def test_ctia_off_the_line_fails():
    residuals = ctia_residuals(25.0, 0.0, 0.0)
    residuals[1] += 5.0
    with pytest.raises(model.ModelError, match="straight"):
        model.fit_ctia(CURRENTS, residuals, 0.0)


def test_ctia_needs_both_signs_and_equal_lengths():
    with pytest.raises(model.ModelError, match="both signs"):
        model.fit_ctia([0, 0.5, 1.0, 1.5], ctia_residuals(25.0, 0.0, 0.0, [0, 0.5, 1.0, 1.5]), 0.0)
    with pytest.raises(model.ModelError, match="strobes"):
        model.fit_ctia(CURRENTS, ctia_residuals(25.0, 0.0, 0.0)[:5], 0.0)


def test_deck_currents():
    assert model.deck_currents(model.ROOT / "benches" / "model_ctia.sp") == CURRENTS


def test_deck_without_currents_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.param current0 = 0\n.param current2 = 1\n")
    with pytest.raises(model.ModelError, match="current0"):
        model.deck_currents(tmp_path / "deck.sp")


def test_figure_of_a_log():
    assert model.read_figure("x\noffset_mv = -0.25\n", "offset_mv") == -0.25
    for text in ("undecided trials: 2\n", "offset_mv = nan\n", "offset_mv = 1.2.3\n"):
        with pytest.raises(model.ModelError):
            model.read_figure(text, "offset_mv")


# parameter file

def test_params_round_trip(tmp_path):
    written = params(gain=23.5, pedestal=-1.25, offset=0.5)
    model.write_params(tmp_path / "p.txt", written, ["corner tt"])
    read = model.read_params(tmp_path / "p.txt")
    assert read["gain_mv_per_na"] == 23.5 and read["pedestal_mv"] == -1.25 and read["offset_mv"] == 0.5
    assert read["dac_na"] == pytest.approx(written["dac_na"])


@pytest.mark.parametrize("change", [("offset_mv 0", ""), ("dac_na_127 ", "dac_na_128 "), ("lsb_na 1.1", "lsb_na x"),
                                    ("lsb_na 1.1", "lsb_na 1.1 2"), ("vdd_v 1.2", "vdd_v 1.2\nvdd_v 1.2"),
                                    ("dac_na_5 ", "dac_na_05 ")])
def test_params_damaged_fail(tmp_path, change):
    path = tmp_path / "p.txt"
    model.write_params(path, params())
    old, new = change
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(model.ModelError):
        model.read_params(path)


# thresholds and margins

def test_thresholds_of_the_ideal_search():
    edges = model.thresholds_na(params())
    assert len(edges) == 64
    assert edges[0] == pytest.approx(-32 * LSB) and edges[-1] == pytest.approx(31 * LSB)


def test_thresholds_move_with_pedestal_and_offset():
    # out - vmid = pedestal - gain*net crosses the offset at net = (pedestal - offset)/gain
    shifted = model.thresholds_na(params(gain=25.0, pedestal=5.0, offset=2.5))
    assert shifted - model.thresholds_na(params()) == pytest.approx(np.full(64, 0.1))


def test_middle_errors_lie_half_an_lsb_from_thresholds():
    found = model.middle_errors(params())
    assert found == pytest.approx([-14.5 * LSB, 14.5 * LSB])
    assert [model.margin_lsb(error, params()) for error in found] == pytest.approx([0.5, 0.5])
    assert model.margin_lsb(-14.0 * LSB, params()) == pytest.approx(0.0, abs=1e-9)


def test_decision_margins_skip_the_last_frame():
    strobes = [{"frame": 1, "residual_mv": 27.5}, {"frame": 6, "residual_mv": -13.75},
               {"frame": 7, "residual_mv": 0.0}]
    assert model.decision_margins_lsb(strobes, params()) == pytest.approx([1.0, 0.5])
    assert model.decision_margins_lsb(strobes, params(offset=27.5))[0] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_largest_difference_in_both_orders(order):
    model_mv, transistor_mv = [1.0, -5.0][::order], [2.0, 3.0][::order]
    assert model.agreement_mv(model_mv, transistor_mv) == pytest.approx(8.0)
    assert model.agreement_mv(transistor_mv, model_mv) == pytest.approx(8.0)


def test_agreement_needs_pairs():
    with pytest.raises(model.ModelError):
        model.agreement_mv([1.0, 2.0], [1.0])
    with pytest.raises(model.ModelError):
        model.agreement_mv([], [])


# transistor run

NAMES = ["time", "v(out)", "v(vmid)", "v(strobe)", "v(row3)", "v(row2)", "v(row1)", "v(row0)",
         "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def channel_raw(path, residuals_mv, codes, rows=None, pixels=2, slot=130e-6, edge=2e-9):
    """out ramps from vmid at 20 us into each slot to vmid + residual at the strobe, 100 us later."""
    rows = [index % pixels for index in range(len(residuals_mv))] if rows is None else rows
    points = [[0.0, VMID, VMID, 0.0] + [0.0] * 10]
    for index, (residual, code, row) in enumerate(zip(residuals_mv, codes, rows)):
        begin = 400e-6 + index * slot
        row_bits = [VDD * (row >> bit & 1) for bit in (3, 2, 1, 0)]
        code_bits = [VDD * (code >> bit & 1) for bit in (5, 4, 3, 2, 1, 0)]
        for offset, strobe in ((edge, 0.0), (20e-6, 0.0), (120e-6, 0.0), (120e-6 + edge, VDD), (130e-6 - edge, VDD),
                               (130e-6, 0.0)):
            out = VMID + residual * 1e-3 * min(1.0, max(0.0, offset - 20e-6) / 100e-6)
            points.append([begin + offset, out, VMID, strobe] + row_bits + code_bits)
    write(path, NAMES, np.array(points))
    return rawfile.read_plot(path)


def test_transistor_residuals_of_the_last_frame(tmp_path):
    residuals = [100.0 * (index + 1) * (-1) ** index for index in range(12)] + [-3.5, 7.25]
    codes = list(range(12)) + [17, 45]
    found = model.transistor_residuals(channel_raw(tmp_path / "c.raw", residuals, codes), VDD, 2)
    assert found[0] == [17, 45]
    assert found[1] == pytest.approx([-3.5, 7.25], abs=1e-6)


def test_transistor_run_too_short_or_on_the_wrong_row_fails(tmp_path):
    with pytest.raises(model.ModelError, match="fewer"):
        model.transistor_residuals(channel_raw(tmp_path / "a.raw", [0.0] * 13, [0] * 13), VDD, 2)
    rows = [0, 1] * 7
    rows[5] = 0
    with pytest.raises(model.ModelError, match="strobe 5"):
        model.transistor_residuals(channel_raw(tmp_path / "b.raw", [0.0] * 14, [0] * 14, rows), VDD, 2)


def test_truncated_transistor_raw_fails(tmp_path):
    path = tmp_path / "c.raw"
    channel_raw(path, [0.0] * 14, [0] * 14)
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(path)


# model runs

def test_model_output_damaged_fails():
    good = "".join(f"strobe {i // 2 + 1} {i % 2} 32 1 1.0 0.0 1\n" for i in range(14))
    good += "pixel 0 0.0 5 1.0 0.0 0\npixel 1 0.0 6 1.0 0.0 0\n"
    strobes, table = model.parse_model_output(good, 2)
    assert len(strobes) == 14 and table[1]["code"] == 6
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse_model_output(good.replace("pixel 1 0.0 6", "pixel 1 0.0 x"), 2)
    with pytest.raises(model.ModelError, match="pixels"):
        model.parse_model_output(good.replace("pixel 1", "pixel 3"), 2)
    with pytest.raises(model.ModelError, match="decisions"):
        model.parse_model_output(good.replace("strobe 7 1", "other"), 2)


def test_random_errors_are_seeded():
    first, again, other = model.random_errors(3, 5), model.random_errors(3, 5), model.random_errors(3, 6)
    assert first == again and first != other
    assert len(first) == 3 and all(len(errors) == 16 for errors in first)
    assert max(abs(value) for errors in first for value in errors) <= 30.0


def test_error_files(tmp_path):
    (tmp_path / "list.txt").write_text("".join(f"{pixel - 8}\n" for pixel in range(32)))
    sets = model.read_errors(tmp_path / "list.txt")
    assert len(sets) == 2 and sets[1][0] == 8.0
    assert model.read_errors(model.ROOT / "benches" / "pixels.spice")[0][0] == -30.25
    (tmp_path / "bad.txt").write_text("1\n2\nx\n")
    with pytest.raises(model.ModelError):
        model.read_errors(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("1\n" * 15)
    with pytest.raises(model.ModelError, match="multiple"):
        model.read_errors(tmp_path / "short.txt")


def ideal_search(error, chosen):
    """Codes and final out - vmid of the search that the controller runs, from the model's static equations."""
    dac, code = chosen["dac_na"], 0
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        residual = chosen["pedestal_mv"] - chosen["gain_mv_per_na"] * (error + dac[64 + trial])
        if not residual > chosen["offset_mv"]:
            code = trial
    return code, chosen["pedestal_mv"] - chosen["gain_mv_per_na"] * (error + dac[code])


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not on this machine")


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"), 16)


@needs_icarus
def test_model_calibrates_as_the_ideal_search(tmp_path, model_vvp):
    # a DAC with a mid-point error and a slope, so that the table is read at the right index
    dac = [value - 0.8 + 0.002 * index for index, value in enumerate(ideal_dac(1.05))]
    chosen = params(lsb=1.05, gain=22.0, pedestal=3.0, offset=-1.5, dac=dac)
    model.write_params(tmp_path / "p.txt", chosen)
    errors = [-36.0, -29.7, -21.13, -13.41, -8.02, -4.4, -1.9, -0.37, 0.61, 2.2, 6.9, 11.35, 17.8, 24.4, 29.9, 36.0]
    for tsub in (0.0, 70.0):
        _, table = model.run_model(model_vvp, tmp_path / "p.txt", errors, tsub, tmp_path, 16, self_heating=False)
        for row, error in zip(table, errors):
            code, residual = ideal_search(error, chosen)
            assert row["code"] == code
            assert row["applied_na"] == pytest.approx(error, abs=1e-4)
            assert row["residual_mv"] == pytest.approx(residual, abs=2e-3)
    assert table[0]["code"] == 0 and table[-1]["code"] == 63
    assert table[0]["limit"] == 1 and table[-1]["limit"] == 1 and table[8]["limit"] == 0


@needs_icarus
def test_model_self_heating_at_one_slot_a_frame(tmp_path, model_vvp):
    # 0.2 uW for 130 us of every 2.08 ms, about 0.13 K at -0.2 %/K of 1 uA: about +0.25 nA
    model.write_params(tmp_path / "p.txt", params())
    errors = [0.0] * 16
    strobes, table = model.run_model(model_vvp, tmp_path / "p.txt", errors, 27.0, tmp_path, 16)
    assert [row["applied_na"] for row in table] == pytest.approx([0.25] * 16, abs=0.01)
    assert model.self_heating_na(strobes, 3) == pytest.approx(0.25, abs=0.01)


@needs_icarus
def test_model_with_a_garbled_parameter_file_fails(tmp_path, model_vvp):
    model.write_params(tmp_path / "p.txt", params())
    (tmp_path / "p.txt").write_text((tmp_path / "p.txt").read_text().replace("gain_mv_per_na 25", "gain_mv_per_na ?"))
    with pytest.raises(model.ModelError, match="failed"):
        model.run_model(model_vvp, tmp_path / "p.txt", [0.0] * 16, 27.0, tmp_path, 16)
    with pytest.raises(model.ModelError, match="failed"):
        model.run_model(model_vvp, tmp_path / "none.txt", [0.0] * 16, 27.0, tmp_path, 16)


# fixed bias and the hold sweep

def scale(temp, alpha=-0.002):
    """R(T0)/R(T) of the bolometers."""
    return 1 / (1 + alpha * (temp - model.T0_C))


@needs_icarus
@pytest.mark.parametrize("tsub", [0.0, 70.0])
def test_fixed_bias_scales_each_error_by_the_reference(tmp_path, model_vvp, tsub):
    model.write_params(tmp_path / "p.txt", params())
    errors = [-30.0 + 4.0 * pixel for pixel in range(16)]
    _, table = model.run_model(model_vvp, tmp_path / "p.txt", errors, tsub, tmp_path, 16, self_heating=False,
                               fixed_bias=True)
    assert [row["applied_na"] for row in table] == pytest.approx([error * scale(tsub) for error in errors], abs=1e-4)


@needs_icarus
def test_fixed_bias_at_t0_is_the_held_bias(tmp_path, model_vvp):
    model.write_params(tmp_path / "p.txt", params())
    errors = [-29.3 + 3.7 * pixel for pixel in range(16)]
    runs = [model.run_model(model_vvp, tmp_path / "p.txt", errors, 27.0, tmp_path, 16, fixed_bias=fixed)[1]
            for fixed in (False, True)]
    assert [row["code"] for row in runs[0]] == [row["code"] for row in runs[1]]
    assert [row["residual_mv"] for row in runs[0]] == pytest.approx([row["residual_mv"] for row in runs[1]], abs=1e-3)


def hold_points(tmp_path, dac_at, temperatures=(0.0, 27.0, 70.0), **values):
    """A parameter file at each temperature, with the DAC levels that dac_at(temperature) gives."""
    reads = []
    for temp in temperatures:
        path = tmp_path / f"p{temp:g}.txt"
        model.write_params(path, params(dac=dac_at(temp), **values))
        reads.append((temp, path))
    return reads


# pixels on a code (zero residual at 27 C) and between codes, away from every threshold
HOLD_ERRORS = [-(31.5 - code) * LSB + shift for code, shift in zip(range(4, 64, 4), [0.0, 0.3, -0.3] * 5)] + [0.2]


@needs_icarus
def test_hold_with_a_tracking_dac_keeps_the_fraction(tmp_path, model_vvp):
    # errors and DAC levels both scale by R(T0)/R(T), so each residual does too, and a pixel on its code stays at 0
    reads = hold_points(tmp_path, lambda temp: [level * scale(temp) for level in ideal_dac()])
    table, rows = model.run_hold(model_vvp, tmp_path / "p27.txt", HOLD_ERRORS, reads, tmp_path, 16,
                                 self_heating=False)
    for row in rows:
        calibrated = table[row["pixel"]]
        assert row["residual_mv"] == pytest.approx(calibrated["residual_mv"] * scale(row["tsub_c"]), abs=2e-3)
        assert row["applied_na"] == pytest.approx(HOLD_ERRORS[row["pixel"]] * scale(row["tsub_c"]), abs=1e-4)
    on_code = [row["residual_mv"] for row in rows if row["pixel"] % 3 == 0 and row["pixel"] < 15]
    assert on_code == pytest.approx([0.0] * len(on_code), abs=2e-3)


@needs_icarus
def test_hold_with_the_bench_iref_leaves_the_scaled_error(tmp_path, model_vvp):
    dac = [value - 0.4 for value in ideal_dac()]
    reads = hold_points(tmp_path, lambda temp: dac, gain=24.0, pedestal=1.5, offset=-0.5)
    table, rows = model.run_hold(model_vvp, tmp_path / "p27.txt", HOLD_ERRORS, reads, tmp_path, 16,
                                 self_heating=False)
    for row in rows:
        error, code = HOLD_ERRORS[row["pixel"]], table[row["pixel"]]["code"]
        assert row["residual_mv"] == pytest.approx(1.5 - 24.0 * (error * scale(row["tsub_c"]) + dac[code]), abs=2e-3)
    assert max(abs(row["residual_mv"]) for row in rows if row["tsub_c"] == 70.0) > 60


@needs_icarus
def test_hold_with_the_held_bias_and_a_fixed_dac_does_not_move(tmp_path, model_vvp):
    reads = hold_points(tmp_path, lambda temp: ideal_dac())
    table, rows = model.run_hold(model_vvp, tmp_path / "p27.txt", HOLD_ERRORS, reads, tmp_path, 16,
                                 self_heating=False, fixed_bias=False)
    for row in rows:
        assert row["residual_mv"] == pytest.approx(table[row["pixel"]]["residual_mv"], abs=2e-3)


@needs_icarus
def test_hold_with_self_heating_reads_as_the_calibration_at_t0(tmp_path, model_vvp):
    reads = hold_points(tmp_path, lambda temp: ideal_dac(), temperatures=(27.0,))
    table, rows = model.run_hold(model_vvp, tmp_path / "p27.txt", HOLD_ERRORS, reads, tmp_path, 16)
    assert [row["residual_mv"] for row in rows] == pytest.approx([row["residual_mv"] for row in table], abs=0.01)


@needs_icarus
def test_hold_sweep_interpolates_between_block_runs(tmp_path):
    points = {temp: params(dac=[level * scale(temp) for level in ideal_dac()]) for temp in (0.0, 27.0, 70.0)}
    rows = model.hold_sweep(points, [HOLD_ERRORS, HOLD_ERRORS[::-1]], [0.0, 13.5, 27.0, 70.0], tmp_path, "tt-track",
                            jobs=2, self_heating=False)
    assert len(rows) == 2 * 4 * 16
    assert {row["set"] for row in rows} == {0, 1}
    written = model.read_params(tmp_path / "tt-track-13.5C.txt")
    middle_dac = [(cold + warm) / 2 for cold, warm in zip(points[0.0]["dac_na"], points[27.0]["dac_na"])]
    assert written["dac_na"] == pytest.approx(middle_dac)
    # A pixel on its code stays at 0 at the block runs' temperatures. Between them the DAC's scale is
    # interpolated while the error's is exact, and the difference is left.
    middle = (scale(0.0) + scale(27.0)) / 2
    for row in rows:
        if row["set"] == 0 and row["pixel"] % 3 == 0 and row["pixel"] < 15:
            left = -25.0 * row["error_na"] * (scale(13.5) - middle) if row["tsub_c"] == 13.5 else 0.0
            assert row["residual_mv"] == pytest.approx(left, abs=2e-3)


@needs_icarus
@pytest.mark.parametrize("damage", ["missing", "garbled", "empty", "parameters"])
def test_hold_with_a_bad_read_list_fails(tmp_path, model_vvp, damage):
    model.write_params(tmp_path / "p.txt", params())
    reads_path = tmp_path / "reads.txt"
    reads_path.write_text({"garbled": "hot p.txt\n", "empty": "", "parameters": f"70 {tmp_path / 'none.txt'}\n",
                           "missing": ""}[damage])
    if damage == "missing":
        reads_path = tmp_path / "none.txt"
    with pytest.raises(model.ModelError, match="failed"):
        model.model_output(model_vvp, tmp_path / "p.txt", [0.0] * 16, 27.0, tmp_path, 16,
                           ["+fixed_bias=1", f"+reads={reads_path}"], "hold")


def hold_text(codes, reads):
    text = "".join(f"strobe {i // 2 + 1} {i % 2} 32 1 1.0 0.0 1\n" for i in range(14))
    text += "".join(f"pixel {pixel} 0.0 {code} 1.0 0.0 0\n" for pixel, code in enumerate(codes))
    text += "".join(f"chain {pixel} {code}\n" for pixel, code in enumerate(codes))
    return text + "".join(f"read {temp:.4f} {pixel} {code} {round_} {mv:.4f} 0.5\n"
                          for temp, pixel, code, round_, mv in reads)


def test_hold_output_is_read_and_checked():
    reads = [(temp, pixel, code, 0, 3.0 * pixel) for temp in (0.0, 70.0) for pixel, code in enumerate((12, 40))]
    table, codes, rows = model.parse_hold_output(hold_text([12, 40], reads), 2)
    assert codes == [12, 40] and [row["code"] for row in table] == [12, 40]
    assert rows[3] == {"tsub_c": 70.0, "pixel": 1, "code": 40, "round": 0, "residual_mv": 3.0, "applied_na": 0.5}
    model.check_reads(codes, rows, [0.0, 70.0], 2)


@pytest.mark.parametrize("damage", ["round", "code", "order", "short", "temperature"])
def test_hold_reads_that_differ_from_the_loaded_codes_fail(damage):
    reads = [[temp, pixel, code, 0, 1.0] for temp in (0.0, 70.0) for pixel, code in enumerate((12, 40))]
    if damage == "round":
        reads[2][3] = 1
    if damage == "code":
        reads[3][2] = 41
    if damage == "order":
        reads[0][1], reads[1][1] = 1, 0
    if damage == "short":
        reads = reads[:3]
    if damage == "temperature":
        reads[2][0] = 5.0
    _, codes, rows = model.parse_hold_output(hold_text([12, 40], reads), 2)
    with pytest.raises(model.ModelError):
        model.check_reads(codes, rows, [0.0, 70.0], 2)


def test_hold_output_garbled_fails():
    text = hold_text([12, 40], [(0.0, 0, 12, 0, 1.0), (0.0, 1, 40, 0, 1.0)])
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse_hold_output(text.replace("read 0.0000 1 40 0", "read 0.0000 1 x 0"), 2)
    with pytest.raises(model.ModelError, match="shifted out"):
        model.parse_hold_output(text.replace("chain 1 40\n", ""), 2)


def test_interpolated_parameters():
    cold, warm = params(lsb=1.0, gain=26.0, offset=1.0), params(lsb=1.2, gain=24.0, offset=-1.0)
    mixed = model.interpolate_params({0.0: cold, 27.0: warm, 70.0: warm}, 6.75)
    assert mixed["gain_mv_per_na"] == pytest.approx(25.5)
    assert mixed["offset_mv"] == pytest.approx(0.5)
    assert mixed["dac_na"] == pytest.approx([0.75 * a + 0.25 * b for a, b in zip(cold["dac_na"], warm["dac_na"])])
    assert model.interpolate_params({0.0: cold, 27.0: warm}, 27.0) == warm
    assert model.interpolate_params({0.0: cold, 27.0: warm}, 0.0) == cold


def test_interpolation_outside_the_runs_or_across_supplies_fails():
    cold, warm = params(), params(gain=24.0)
    with pytest.raises(model.ModelError, match="both sides"):
        model.interpolate_params({0.0: cold, 27.0: warm}, 35.0)
    with pytest.raises(model.ModelError, match="no block runs"):
        model.interpolate_params({}, 27.0)
    warm["vdd_v"] = 1.32
    with pytest.raises(model.ModelError, match="vdd_v"):
        model.interpolate_params({0.0: cold, 27.0: warm}, 10.0)


def test_die_temperatures():
    assert model.die_temperatures(5) == [0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70]
    assert model.die_temperatures(35) == [0, 27, 35, 70]
    for step in (4, 0, -5):
        with pytest.raises(model.ModelError, match="step"):
            model.die_temperatures(step)


def test_model_runs_by_corner_and_temperature(tmp_path):
    for name in ("slow_temp_0.0_track_1.0", "tt_temp_70.0_track_1.0", "tt_temp_0.0_track_1.0", "ss_1v08_temp_27.0"):
        folder = tmp_path / "spec" / "model" / name
        folder.mkdir(parents=True)
        (folder / "model_params.txt").write_text("")
    runs = model.model_runs(tmp_path)
    assert list(runs) == ["tt", "slow", "ss_1v08"]
    assert sorted(runs["tt"]) == [0.0, 70.0] and runs["tt"][70.0].name == "tt_temp_70.0_track_1.0"
    (tmp_path / "spec" / "model" / "fast").mkdir()
    (tmp_path / "spec" / "model" / "fast" / "model_params.txt").write_text("")
    with pytest.raises(model.ModelError, match="temperature"):
        model.model_runs(tmp_path)
    with pytest.raises(model.ModelError, match="no run"):
        model.model_runs(tmp_path / "none")


def test_hold_without_the_tracking_runs_fails(tmp_path):
    for temp in ("0.0", "27.0", "70.0"):
        folder = tmp_path / "spec" / "model" / f"tt_temp_{temp}"
        folder.mkdir(parents=True)
        model.write_params(folder / "model_params.txt", params())
    with pytest.raises(model.ModelError, match="track=1"):
        model.main(["hold", "--runs", str(tmp_path), "--errors", str(model.ROOT / "benches" / "pixels_near.spice"),
                    "--out", str(tmp_path / "out")])


def test_track_option_of_the_bench():
    assert model.track_requested({"SIGNOFF_TRACK": "1.0"})
    assert not model.track_requested({"SIGNOFF_TRACK": "0"}) and not model.track_requested({})
    with pytest.raises(model.ModelError, match="track"):
        model.track_requested({"SIGNOFF_TRACK": "yes"})


def test_hold_table():
    rows = [{"tsub_c": 0.0, "residual_mv": -41.0}, {"tsub_c": 0.0, "residual_mv": 12.0},
            {"tsub_c": 70.0, "residual_mv": 3.5}]
    worst = model.worst_by_temperature(rows)
    assert worst == {0.0: 41.0, 70.0: 3.5}
    lines = model.hold_table("Worst", {"tt bench iref": worst, "tt tracking": {0.0: 1.0}}).split("\n")
    assert lines[2] == "| die (C) | tt bench iref | tt tracking |"
    assert lines[4:] == ["| 0 | 41.00 | 1.00 |", "| 70 | 3.50 | – |"]
