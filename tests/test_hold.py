import numpy as np
import pytest
from rawwriter import write

from olari import hold, rawfile

VDD = 1.2
CODES = [4, 8, 12, 15, 19, 23, 26, 29, 31, 34, 39, 42, 46, 50, 55, 59]


def test_chain_order_is_pixel_0_msb_first():
    bits = hold.chain_bits([0b100000] + [0] * 14 + [0b000001])
    assert bits[0] == 1 and sum(bits[1:95]) == 0 and bits[95] == 1


def test_chain_round_trip():
    assert hold.chain_codes(hold.chain_bits(CODES)) == CODES


def test_chain_of_wrong_length_fails():
    with pytest.raises(hold.HoldError, match="95 bits"):
        hold.chain_codes(hold.chain_bits(CODES)[:95])


@pytest.mark.parametrize("codes", [CODES[:15], CODES[:15] + [64], CODES[:15] + [-1]])
def test_bad_codes_fail(codes):
    with pytest.raises(hold.HoldError):
        hold.chain_bits(codes)


@pytest.mark.parametrize("temp, expected", [(27, [0, 70]), (0, [0]), (70, [70])])
def test_read_temperatures(temp, expected):
    assert hold.read_temperatures(temp) == expected


def sdi_levels(source, instants):
    """Evaluates the PWL that sdi_source writes, with vddd = 1."""
    text = source.split("pwl(", 1)[1].rstrip(")").replace("\n+", " ").replace("{vddd}", "1")
    values = [float(word) for word in text.split()]
    return np.interp(instants, values[0::2], values[1::2])


def test_sdi_presents_each_bit_on_its_shift_edge():
    bits = hold.chain_bits(CODES)
    source = hold.sdi_source(bits)
    assert source.startswith("vsdi sdi_source 0 pwl(")
    rising = hold.LOAD_START + 5e-6 + hold.CLOCK * np.arange(96)
    assert list(sdi_levels(source, rising).round().astype(int)) == bits


def clock_raw(path, bits, load_from=1, load_bits=96):
    """A transient with a 10 us clock (falling edges at multiples of 10 us), load high from falling edge
    load_from for load_bits clocks, and sdo changing 1 us after each rising edge."""
    time = np.arange(0, 1.2e-3, 0.25e-6)
    phase = (time % 10e-6) / 10e-6
    clk = np.where((phase > 0.5), VDD, 0.0)
    start, stop = load_from * 10e-6, (load_from + load_bits) * 10e-6
    load = np.where((time >= start) & (time < stop), VDD, 0.0)
    index = np.clip(((time - start - 6e-6) // 10e-6).astype(int) + 1, 0, len(bits) - 1)
    sdo = np.array(bits)[index] * VDD
    write(path, ["time", "v(clk)", "v(load)", "v(sdo)"], np.column_stack([time, clk, load, sdo]))
    return rawfile.read_plot(path, "Transient")


def test_shifted_out_samples_sdo_on_falling_edges_while_load_is_high(tmp_path):
    bits = hold.chain_bits(CODES)
    plot = clock_raw(tmp_path / "h.raw", bits)
    assert hold.shifted_out(plot, VDD) == bits


def test_short_load_gives_too_few_bits(tmp_path):
    plot = clock_raw(tmp_path / "h.raw", hold.chain_bits(CODES), load_bits=90)
    with pytest.raises(hold.HoldError, match="90 bits"):
        hold.chain_codes(hold.shifted_out(plot, VDD))


def test_codes_file_round_trip(tmp_path):
    hold.write_codes(tmp_path / "codes.txt", CODES)
    assert hold.read_codes(tmp_path / "codes.txt") == CODES


def test_garbled_codes_file_fails(tmp_path):
    hold.write_codes(tmp_path / "codes.txt", CODES)
    text = (tmp_path / "codes.txt").read_text().replace("3 15\n", "3 15 x\n")
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(hold.HoldError):
        hold.read_codes(tmp_path / "codes.txt")


def test_codes_file_missing_a_pixel_fails(tmp_path):
    hold.write_codes(tmp_path / "codes.txt", CODES[:15])
    with pytest.raises(hold.HoldError):
        hold.read_codes(tmp_path / "codes.txt")


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(OSError):
        hold.read_codes(tmp_path / "codes.txt")
