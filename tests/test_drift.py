import numpy as np
import pytest

from olari import drift

LSB = 1.1e-9


def ideal(lsb=LSB):
    return (31.5 - np.arange(64)) * lsb


def test_points_of_the_typical_corner():
    reference, compared = drift.points(1.2, 27)
    assert reference == (27, 1.2)
    assert compared == [(0, 1.2), (70, 1.2), (27, 1.08), (27, 1.32)]


@pytest.mark.parametrize("vdd, temp, expected", [(1.08, 0, [(0, 1.08), (27, 1.32)]),
                                                 (1.32, 70, [(70, 1.32), (27, 1.08)])])
def test_points_of_the_end_corners(vdd, temp, expected):
    reference, compared = drift.points(vdd, temp)
    assert reference == (27, vdd) and compared == expected


def test_corner_between_the_ends_fails():
    with pytest.raises(drift.DriftError, match="neither"):
        drift.points(1.2, 40)


def test_tracking_sweep_has_no_drift():
    # a DAC that follows V_B/R_blind exactly: 9.4 % more current at 70 C, 5.1 % less at 0 C
    for temp in (0, 70):
        hot = ideal() / (1 + drift.ALPHA * (temp - 27))
        assert drift.drift_na(ideal(), hot, temp) == pytest.approx(0, abs=1e-9)


def test_fixed_sweep_drifts_by_the_bolometer_factor_at_the_end_code():
    # a DAC whose current does not follow the blind bolometer: at 70 C the scaled trim at code 0 is 8.6 % low
    assert drift.drift_na(ideal(), ideal(), 70) == pytest.approx(31.5 * 1.1 * 0.086, rel=1e-6)


@pytest.mark.parametrize("offset", [+0.2e-9, -0.3e-9])
def test_offset_of_either_sign_reads_its_size(offset):
    assert drift.drift_na(ideal(), ideal() + offset, 27) == pytest.approx(abs(offset) * 1e9)


def test_sweeps_of_different_length_fail():
    with pytest.raises(drift.DriftError):
        drift.drift_na(ideal(), ideal()[:63], 27)


@pytest.mark.parametrize("temp, vdd, expected", [(70, 1.32, "70c_1v32"), (0, 1.2, "0c_1v20"), (27, 1.08, "27c_1v08")])
def test_labels_carry_no_dot(temp, vdd, expected):
    assert drift.label(temp, vdd) == expected
