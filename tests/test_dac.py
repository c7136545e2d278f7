import numpy as np
import pytest

from olari import dac

LSB = 1.1e-9


def ideal(lsb=LSB):
    return (31.5 - np.arange(64)) * lsb


def test_ideal_sweep():
    found = dac.figures(ideal())
    assert found["lsb_na"] == pytest.approx(1.1)
    assert found["span_na"] == pytest.approx(34.65)
    assert found["min_step_lsb"] == pytest.approx(1.0)
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset", [+0.4e-9, -0.9e-9])
def test_midpoint_follows_an_offset_of_either_sign(offset):
    assert dac.figures(ideal() + offset)["midpoint_lsb"] == pytest.approx(offset / LSB)


def test_midpoint_of_ideal_sweep_is_zero():
    assert dac.figures(ideal())["midpoint_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_lsb_of_twice_the_current_reads_twice():
    assert dac.figures(ideal(2 * LSB))["lsb_na"] == pytest.approx(2.2)


def test_mid_code_step_error():
    currents = ideal()
    currents[32:] -= 0.3 * LSB  # the step from 31 to 32 is 1.3 LSB
    found = dac.figures(currents)
    lsb = (currents[0] - currents[-1]) / 63
    assert found["dnl_lsb"] == pytest.approx(1.3 * LSB / lsb - 1, rel=1e-6)
    assert found["min_step_lsb"] == pytest.approx(LSB / lsb, rel=1e-6)


def test_non_monotonic_step_is_negative():
    currents = ideal()
    currents[32:] += 1.5 * LSB
    assert dac.figures(currents)["min_step_lsb"] < 0


@pytest.mark.parametrize("offset", [+2e-9, -2e-9])
def test_span_takes_the_smaller_end_in_both_orders(offset):
    found = dac.figures(ideal() + offset)
    assert found["span_na"] == pytest.approx(34.65 - 2)


def test_rising_sweep_fails():
    with pytest.raises(ValueError, match="sign"):
        dac.figures(-ideal())


def test_wrong_length_fails():
    with pytest.raises(ValueError):
        dac.figures(ideal()[:63])


def write_sweep(path, currents, codes=None):
    codes = range(len(currents)) if codes is None else codes
    path.write_text("# code current\n" + "".join(f"{code} {current:.10g}\n" for code, current in zip(codes, currents)))


def test_read_sweep(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    write_sweep(path, ideal())
    codes, currents = dac.read_sweep(path)
    assert list(codes) == list(range(64))
    assert currents[0] == pytest.approx(31.5 * LSB)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        dac.read_sweep(tmp_path / "dac_sweep.txt")


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    write_sweep(path, ideal()[:40])
    with pytest.raises(ValueError, match="codes must run"):
        dac.read_sweep(path)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    write_sweep(path, ideal())
    path.write_text(path.read_text().replace("12 ", "12 x", 1))
    with pytest.raises(ValueError, match=":14:"):
        dac.read_sweep(path)


def test_swapped_codes_fail(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    codes = list(range(64))
    codes[3], codes[4] = codes[4], codes[3]
    write_sweep(path, ideal(), codes)
    with pytest.raises(ValueError, match="in order"):
        dac.read_sweep(path)
