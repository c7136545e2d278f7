import numpy as np
import pytest

from olari import rawfile
from rawwriter import write


def ramp(points=50):
    time = np.linspace(0, 1e-3, points)
    return np.column_stack([time, 2.0 * time, -3.0 * time])


@pytest.mark.parametrize("binary", [True, False])
def test_reads_back_a_ramp(tmp_path, binary):
    path = tmp_path / "ramp.raw"
    write(path, ["time", "v(a)", "v(b)"], ramp(), binary=binary)
    plot = rawfile.read_plot(path)
    assert plot.name == "Transient Analysis"
    assert plot["V(A)"][-1] == pytest.approx(2e-3)
    assert plot["v(b)"][-1] == pytest.approx(-3e-3)
    assert np.polyfit(plot.scale, plot["v(a)"], 1)[0] == pytest.approx(2.0)


def test_complex_and_several_plots(tmp_path):
    path = tmp_path / "two.raw"
    write(path, ["time", "v(a)"], ramp()[:, :2], plotname="Operating Point")
    frequency = np.logspace(0, 6, 7)
    write(path, ["frequency", "v(out)"], np.column_stack([frequency, 1j * frequency]), plotname="AC Analysis", binary=False)
    plots = rawfile.read(path)
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
    assert plots[1]["v(out)"][3] == pytest.approx(1e3j)
    assert rawfile.read_plot(path, "AC").complex


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="No such file"):
        rawfile.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(tmp_path, binary):
    path = tmp_path / "cut.raw"
    write(path, ["time", "v(a)", "v(b)"], ramp(), binary=binary)
    blob = path.read_bytes()
    path.write_bytes(blob[:-40])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_header_only_fails(tmp_path):
    path = tmp_path / "header.raw"
    write(path, ["time", "v(a)"], ramp()[:, :2])
    path.write_bytes(path.read_bytes().split(b"Binary:")[0])
    with pytest.raises(rawfile.RawFileError, match="header ends"):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    write(path, ["time", "v(a)"], ramp()[:, :2])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 50", b"No. Points: fifty"))
    with pytest.raises(rawfile.RawFileError, match="no. points"):
        rawfile.read(path)


def test_garbled_ascii_number_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    write(path, ["time", "v(a)"], ramp()[:, :2], binary=False)
    text = path.read_text().split("\n")
    text[-3] = "\t1.0e-0x3"
    path.write_text("\n".join(text))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("Circuit: something\nDoing analysis at TEMP = 27\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_vector_is_named(tmp_path):
    path = tmp_path / "ramp.raw"
    write(path, ["time", "v(a)"], ramp()[:, :2])
    with pytest.raises(KeyError, match="v\\(zz\\)"):
        rawfile.read_plot(path)["v(zz)"]
