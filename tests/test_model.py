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
