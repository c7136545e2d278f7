import pytest

from olari import supply


def controller():
    """A controller-shaped module: every port, one flop from clk into row[0], an inverter into row[1]."""
    inputs = (("clk", 2), ("rst_n", 3), ("cal", 4), ("dec", 5), ("load", 6), ("sdi", 7))
    ports = {name: {"direction": "input", "bits": [bit]} for name, bit in inputs}
    ports["row"] = {"direction": "output", "bits": [10, 11, 12, 13]}
    ports["code"] = {"direction": "output", "bits": [14, 15, 16, 17, 18, 19]}
    for bit, name in enumerate(("round", "reset", "strobe", "row_en", "done", "limit", "sdo"), 20):
        ports[name] = {"direction": "output", "bits": [bit]}
    cells = {
        "$flop": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [40], "RESET_B": [3], "Q": [10]}},
        "$inv": {"type": "sg13g2_inv_1", "connections": {"A": [10], "Y": [40]}},
    }
    return {"ports": ports, "cells": cells}


def test_gate_verilog_names_as_the_spice_netlist():
    text = supply.gate_verilog(controller(), "gates")
    assert "sg13g2_dfrbpq_1 x1 (.CLK(clk), .D(n40), .RESET_B(rst_n), .Q(row[0]));" in text
    assert "sg13g2_inv_1 x2 (.A(row[0]), .Y(n40));" in text
    assert "wire n40;" in text
    assert supply.flops(controller()) == ["x1"]


def test_flops_refuse_other_storage_cells():
    module = controller()
    module["cells"]["$latch"] = {"type": "sg13g2_dlhq_1", "connections": {}}
    with pytest.raises(supply.SupplyError, match="dlhq"):
        supply.flops(module)


SLOT0 = "slot 0 at 386000000 row 0 code 32 round 1 reset 1 strobe 0 row_en 1"
SLOT1 = "slot 1 at 516000000 row 1 code 32 round 1 reset 1 strobe 0 row_en 1"


def test_presets_read_each_slot():
    text = "\n".join([SLOT0, "x1 1", "x2 0", SLOT1, "x1 0", "x2 1"])
    found = supply.parse_presets(text, ["x1", "x2"], 2)
    assert [states for _, states in found] == [{"x1": 1, "x2": 0}, {"x1": 0, "x2": 1}]
    assert found[1][0] == SLOT1


@pytest.mark.parametrize("text, message", [
    ("\n".join([SLOT0, "x1 x", "x2 0", SLOT1, "x1 0", "x2 1"]), "x1 is x"),
    ("\n".join([SLOT0, "x1 1", SLOT1, "x1 0", "x2 1"]), "states of 2 flops at slot 0"),
    ("\n".join([SLOT0, "x1 1", "x2 0"]), "at 2 slots, read 1"),
    ("", "read 0"),
])
def test_presets_refuse_unknown_or_missing_states(text, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.parse_presets(text, ["x1", "x2"], 2)


LOG = """tran1.current_ua = 2.4
tran1.controller_ua = 0.6
strobe_at = 1.190002e-04
reset_open = 1.900004e-05
row_en_low = 1.19
dec_at_sample = 1.2
const.logic_half = 6.0000000000e-01
"""


def test_check_slot_reads_a_good_slot():
    values = supply.check_slot(LOG, 0)
    assert values["current_ua"] == 2.4 and values["controller_ua"] == 0.6


@pytest.mark.parametrize("old, new, message", [
    ("strobe_at = 1.190002e-04", "strobe_at = 1.290002e-04", "strobe rose at 129.00"),
    ("reset_open = 1.900004e-05", "reset_open = 9.00004e-06", "reset opened at 9.00"),
    ("row_en_low = 1.19", "row_en_low = 0.01", "row_en fell"),
    ("dec_at_sample = 1.2", "dec_at_sample = 0.0", "decision was low"),
    ("tran1.current_ua = 2.4\n", "", "printed no current_ua"),
    ("tran1.current_ua = 2.4", "tran1.current_ua = nan(ind)", "current_ua = nan"),
])
def test_check_slot_refuses_a_slot_off_its_schedule(old, new, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.check_slot(LOG.replace(old, new), 1)


LIBRARY = """\
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN8 net4 net6 VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP8 net4 net6 VDD VDD sg13_lv_pmos w=1.000u l=130.00n
.ends
"""


def test_preset_netlist_gives_each_flop_the_copy_of_its_state(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    controller = tmp_path / "column_ctrl.spice"
    controller.write_text(".subckt column_ctrl clk q1 q2 vdd vss\nx1 q1 clk d rst_n vdd vss sg13g2_dfrbpq_1\n"
                          "x2 q2 clk d rst_n vdd vss sg13g2_dfrbpq_1\nx3 d q1 vdd vss sg13g2_inv_1\n.ends\n")
    text = supply.preset_netlist(controller, {"x1": 1, "x2": 0}, library)
    assert "x1 q1 clk d rst_n vdd vss sg13g2_dfrbpq_1_preset1" in text
    assert "x2 q2 clk d rst_n vdd vss sg13g2_dfrbpq_1_preset0" in text
    assert "x3 d q1 vdd vss sg13g2_inv_1" in text
    one = text[text.index(".subckt sg13g2_dfrbpq_1_preset1"):]
    zero = text[text.index(".subckt sg13g2_dfrbpq_1_preset0"):]
    assert f"ipreset 0 net4 {supply.PRESET_CURRENT}" in one.split(".ends")[0]
    assert f"ipreset 0 net6 {supply.PRESET_CURRENT}" in zero.split(".ends")[0]
    with pytest.raises(supply.SupplyError, match="no state for flop x2"):
        supply.preset_netlist(controller, {"x1": 1}, library)
    with pytest.raises(supply.SupplyError, match="x9 are not in"):
        supply.preset_netlist(controller, {"x1": 1, "x2": 0, "x9": 1}, library)
    library.write_text(LIBRARY.replace("sg13g2_dfrbpq_1", "sg13g2_dfrbp_2"))
    with pytest.raises(supply.SupplyError, match="no subcircuit sg13g2_dfrbpq_1"):
        supply.preset_netlist(controller, {"x1": 1, "x2": 0}, library)
    with pytest.raises(supply.SupplyError, match="No such file"):
        supply.preset_netlist(controller, {"x1": 1, "x2": 0}, tmp_path / "missing.spice")


def test_preset_bench_holds_the_code_port_low():
    text = supply.preset_bench(["x1", "x2"], 2)
    assert "load = 1'b0, sdi = 1'b0;" in text
    assert ".load(load), .sdi(sdi)" in text and ".sdo(sdo)" in text
    assert '$display("x2 %b", gates.x2.Q);' in text
