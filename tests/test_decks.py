import pytest

from olari import decks

HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vmid=0.6
.param vddd=1.2
"""


def test_compose_makes_includes_absolute(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("Title line\n.include power_up.spice\n.include /abs/x.spice\nr1 a 0 1k\n.end\n")
    decks.compose(deck, "/h.spice", "/n.spice", tmp_path / "run.sp", [".param err0 = 1"])
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[:3] == ["Title line", ".include /h.spice", ".include /n.spice"]
    assert lines[3] == f".include {tmp_path / 'benches' / 'power_up.spice'}"
    assert lines[4] == ".include /abs/x.spice"
    assert lines[-2:] == [".param err0 = 1", ".end"]


def test_header_at_another_temperature_keeps_the_supply(tmp_path):
    (tmp_path / "h.spice").write_text(HEADER)
    text = decks.header_at(tmp_path / "h.spice", tmp_path / "h70.spice", temp=70).read_text()
    assert ".temp 70\n" in text and ".temp 27" not in text
    assert ".param vdd=1.2\n" in text and ".param vmid=0.6\n" in text
    assert ".lib /kit/cornerMOSlv.lib mos_tt" in text


def test_header_at_another_supply_moves_vmid_and_vddd(tmp_path):
    (tmp_path / "h.spice").write_text(HEADER)
    text = decks.header_at(tmp_path / "h.spice", tmp_path / "h108.spice", vdd=1.08).read_text()
    assert ".param vdd=1.08\n" in text and ".param vmid=0.54\n" in text and ".param vddd=1.08\n" in text
    assert ".temp 27\n" in text


@pytest.mark.parametrize("drop", [".temp 27\n", ".param vmid=0.6\n"])
def test_header_without_the_line_fails(tmp_path, drop):
    (tmp_path / "h.spice").write_text(HEADER.replace(drop, ""))
    with pytest.raises(decks.SimulationError, match="expected one"):
        decks.header_at(tmp_path / "h.spice", tmp_path / "x.spice", temp=0, vdd=1.32)


def test_missing_header_fails(tmp_path):
    with pytest.raises(OSError):
        decks.header_at(tmp_path / "none.spice", tmp_path / "x.spice", temp=0)
