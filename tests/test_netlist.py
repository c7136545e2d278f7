import json

import pytest

from olari import netlist

LIBRARY = """\
* two cells in the kit's layout, outputs first
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
"""


def inverter(a, y):
    return {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"}, "connections": {"A": [a], "Y": [y]}}


def flop(clock, data, reset, q):
    return {
        "type": "sg13g2_dfrbpq_1",
        "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
        "connections": {"D": [data], "RESET_B": [reset], "CLK": [clock], "Q": [q]},
    }


def design():
    """A flop whose output q[1] is inverted into q[0]; bits 2 to 5 are clk, rst_n, d and q."""
    return {
        "ports": {
            "q": {"direction": "output", "bits": [5, 4]},
            "clk": {"direction": "input", "bits": [2]},
            "rst_n": {"direction": "input", "bits": [3]},
            "d": {"direction": "input", "bits": [6]},
        },
        "cells": {"$flop": flop(2, 6, 3, 4), "$inv": inverter(4, 5)},
    }


@pytest.fixture
def ports(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(LIBRARY)
    return netlist.read_cell_ports(path)


def test_library_port_order_with_continuation(ports):
    assert ports["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert ports["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]


def test_pins_follow_the_library_order_not_the_json_order(ports):
    text = netlist.subcircuit(design(), "top", ["clk", "rst_n", "d", "q"], ports)
    lines = text.split("\n")
    assert ".subckt top clk rst_n d q1 q0 vdd vss" in lines
    assert "x1 q1 clk d rst_n vdd vss sg13g2_dfrbpq_1" in lines
    assert "x2 q0 q1 vdd vss sg13g2_inv_1" in lines


def test_bus_bits_run_msb_first_in_either_port_order(ports):
    text = netlist.subcircuit(design(), "top", ["q", "d", "rst_n", "clk"], ports)
    assert ".subckt top q1 q0 d rst_n clk vdd vss" in text.split("\n")


def test_internal_nets_are_numbered(ports):
    module = design()
    module["ports"]["q"]["bits"] = [5, 7]
    module["ports"]["q"]["direction"] = "output"
    module["cells"]["$buffer"] = inverter(4, 7)
    text = netlist.subcircuit(module, "top", ["clk", "rst_n", "d", "q"], ports)
    assert "x1 n4 clk d rst_n vdd vss sg13g2_dfrbpq_1" in text


def test_library_include_comes_first(ports):
    text = netlist.subcircuit(design(), "top", ["clk", "rst_n", "d", "q"], ports, "/kit/cells.spice")
    assert text.split("\n")[1] == ".include /kit/cells.spice"


def test_wrong_port_list_fails(ports):
    with pytest.raises(netlist.NetlistError, match="exactly"):
        netlist.subcircuit(design(), "top", ["clk", "rst_n", "q"], ports)


def test_constant_fails(ports):
    module = design()
    module["cells"]["$flop"]["connections"]["D"] = ["1"]
    with pytest.raises(netlist.NetlistError, match="tie cells"):
        netlist.subcircuit(module, "top", ["clk", "rst_n", "d", "q"], ports)


def test_unknown_cell_fails(ports):
    module = design()
    module["cells"]["$inv"]["type"] = "sg13g2_inv_3"
    with pytest.raises(netlist.NetlistError, match="sg13g2_inv_3"):
        netlist.subcircuit(module, "top", ["clk", "rst_n", "d", "q"], ports)


def test_unknown_pin_fails(ports):
    module = design()
    module["cells"]["$inv"]["connections"]["B"] = [2]
    with pytest.raises(netlist.NetlistError, match="pin B"):
        netlist.subcircuit(module, "top", ["clk", "rst_n", "d", "q"], ports)


def test_unconnected_pin_fails(ports):
    module = design()
    del module["cells"]["$flop"]["connections"]["RESET_B"]
    with pytest.raises(netlist.NetlistError, match="RESET_B unconnected"):
        netlist.subcircuit(module, "top", ["clk", "rst_n", "d", "q"], ports)


def test_undriven_output_fails(ports):
    module = design()
    del module["cells"]["$inv"]
    with pytest.raises(netlist.NetlistError, match="no driver.*q0"):
        netlist.subcircuit(module, "top", ["clk", "rst_n", "d", "q"], ports)


def test_second_driver_fails(ports):
    module = design()
    module["cells"]["$other"] = inverter(2, 5)
    with pytest.raises(netlist.NetlistError, match="second driver"):
        netlist.subcircuit(module, "top", ["clk", "rst_n", "d", "q"], ports)


def test_ports_on_one_net_fail(ports):
    module = design()
    module["ports"]["q"]["bits"] = [5, 6]
    with pytest.raises(netlist.NetlistError, match="share one net"):
        netlist.subcircuit(module, "top", ["clk", "rst_n", "d", "q"], ports)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="No such file"):
        netlist.read_cell_ports(tmp_path / "none.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        netlist.read_cell_ports(tmp_path / "empty.spice")
    (tmp_path / "cut.json").write_text('{"modules": {"top": {"ports"')
    with pytest.raises(netlist.NetlistError, match="not JSON"):
        netlist.read_module(tmp_path / "cut.json", "top")
    (tmp_path / "other.json").write_text(json.dumps({"modules": {"other": design()}}))
    with pytest.raises(netlist.NetlistError, match="no module 'top'"):
        netlist.read_module(tmp_path / "other.json", "top")


def test_command_line(tmp_path):
    (tmp_path / "cells.spice").write_text(LIBRARY)
    (tmp_path / "top.json").write_text(json.dumps({"modules": {"top": design()}}))
    output = tmp_path / "top.spice"
    netlist.main([str(tmp_path / "top.json"), str(tmp_path / "cells.spice"), str(output), "--top", "top", "--ports", "clk", "rst_n", "d", "q"])
    assert ".subckt top clk rst_n d q1 q0 vdd vss" in output.read_text()
    with pytest.raises(SystemExit, match="Error: .*no module 'other'"):
        netlist.main([str(tmp_path / "top.json"), str(tmp_path / "cells.spice"), str(output), "--top", "other", "--ports", "clk"])
