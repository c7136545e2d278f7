"""Supply bench: two slots of frame 1 with the controller on the kit's standard cells."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .model import ModelError, ngspice
from .netlist import NetlistError, port_nets, read_module

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("clk", "rst_n", "cal", "dec", "load", "sdi", "row", "code", "round", "reset", "strobe", "row_en", "done",
         "limit", "sdo")
FLOP = "sg13g2_dfrbpq_1"
STDCELL = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
STDCELL_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"


# bench schedule of the channel benches: clock edges at 5 us + k 10 us, rst_n at 20 us, cal at 40 us
CLOCK_PERIOD_NS = 10000
FIRST_EDGE_NS = 5000
RESET_RELEASE_NS = 20000
CAL_NS = 40000
SETTLE_CLOCKS = 96
SLOT_CLOCKS = 13


class SupplyError(RuntimeError):
    """The supply bench could not run or measure."""


def gate_verilog(module, name):
    """The gate netlist as structural Verilog, with instance and net names as olari.netlist gives them."""
    names, _, _ = port_nets(module, PORTS)
    ports = module["ports"]
    lines = [f"module {name} ("]
    declarations = []
    for port, entry in ports.items():
        width = len(entry["bits"])
        bus = f" [{width - 1}:0]" if width > 1 else ""
        declarations.append(f"  {entry['direction']} wire{bus} {port}")
    lines.append(",\n".join(declarations))
    lines.append(");")
    nets = set()
    body = []
    for index, (label, cell) in enumerate(module["cells"].items(), 1):
        pins = []
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise SupplyError(f"cell {label} pin {pin} is tied to {bits!r}")
            bit = bits[0]
            if bit in names:
                net = _port_bit(ports, bit)
            else:
                net = f"n{bit}"
                nets.add(net)
            pins.append(f".{pin}({net})")
        body.append(f"  {cell['type']} x{index} ({', '.join(pins)});")
    lines += [f"  wire {net};" for net in sorted(nets)] + body + ["endmodule", ""]
    return "\n".join(lines)


def _port_bit(ports, bit):
    for port, entry in ports.items():
        if bit in entry["bits"]:
            position = entry["bits"].index(bit)
            return port if len(entry["bits"]) == 1 else f"{port}[{position}]"
    raise SupplyError(f"net {bit} is on no port")


def flops(module):
    """Instance names of the storage cells, which the presets must cover."""
    kinds = {cell["type"] for cell in module["cells"].values()}
    stateful = {kind for kind in kinds if re.match(r"sg13g2_(df|dl|sdf|lat)", kind)}
    if stateful - {FLOP}:
        raise SupplyError(f"storage cells other than {FLOP}: {' '.join(sorted(stateful - {FLOP}))}")
    return [f"x{index}" for index, cell in enumerate(module["cells"].values(), 1) if cell["type"] == FLOP]


def preset_bench(names, slots):
    """An Icarus testbench that runs the gate netlist on the bench schedule with dec high and load and sdi low, and
    prints every flop's state 1 us after the first edge of each of the first slots of frame 1."""
    lines = [
        "`timescale 1ns / 1ps",
        "module preset;",
        "  reg clk = 1'b0, rst_n = 1'b0, cal = 1'b0, dec = 1'b1, load = 1'b0, sdi = 1'b0;",
        "  wire [3:0] row;",
        "  wire [5:0] code;",
        "  wire round, reset, strobe, row_en, done, limit, sdo;",
        "  column_ctrl_gates gates (.clk(clk), .rst_n(rst_n), .cal(cal), .dec(dec), .load(load), .sdi(sdi), .row(row),",
        "    .code(code), .round(round), .reset(reset), .strobe(strobe), .row_en(row_en), .done(done), .limit(limit),",
        "    .sdo(sdo));",
        "",
        f"  initial #{RESET_RELEASE_NS} rst_n = 1'b1;",
        f"  initial #{CAL_NS} cal = 1'b1;",
        f"  initial begin #{FIRST_EDGE_NS}; forever begin clk = 1'b1; #{CLOCK_PERIOD_NS // 2}; clk = 1'b0; #{CLOCK_PERIOD_NS // 2}; end end",
        "",
        "  integer slot;",
        "  initial begin",
        "    @(posedge row_en);",
        f"    for (slot = 0; slot < {slots}; slot = slot + 1) begin",
        "      #1000;",
        '      $display("slot %0d at %0t row %0d code %0d round %b reset %b strobe %b row_en %b", slot, $time, row, code, round, reset, strobe, row_en);',
    ]
    for name in names:
        lines.append(f'      $display("{name} %b", gates.{name}.Q);')
    lines += [
        f"      repeat ({SLOT_CLOCKS}) @(posedge clk);",
        "    end",
        "    $finish;",
        "  end",
        "",
        f"  initial begin #{(SETTLE_CLOCKS + 20 + SLOT_CLOCKS * (slots + 1)) * CLOCK_PERIOD_NS}; "
        '$display("no scan within the expected clocks"); $fatal(1); end',
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def presets(module, folder, slots=2):
    """Flop states 1 us into each of the first slots of frame 1, from Icarus on the gate netlist and the kit's
    Verilog cell models: [(schedule line, {instance: 0 or 1})]."""
    folder = Path(folder)
    names = flops(module)
    (folder / "column_ctrl_gates.v").write_text(gate_verilog(module, "column_ctrl_gates"))
    (folder / "preset.v").write_text(preset_bench(names, slots))
    models = STDCELL / "verilog"
    compiled = folder / "preset.vvp"
    command = ["iverilog", "-g2012", "-gno-specify", "-o", str(compiled), str(folder / "preset.v"),
               str(folder / "column_ctrl_gates.v"), str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")]
    result = subprocess.run(command, capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
    if result.returncode != 0 or not compiled.exists():
        raise SupplyError("iverilog failed on the gate netlist: " + " | ".join(errors[:3]))
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=600)
    (folder / "preset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SupplyError("the gate netlist never reached frame 1, see preset.log")
    return parse_presets(result.stdout, names, slots)


def parse_presets(text, names, slots):
    """[(schedule line, {flop: state})] for each slot, from the testbench's log."""
    found = []
    for line in text.splitlines():
        if line.startswith("slot "):
            found.append((line, {}))
            continue
        words = line.split()
        if len(words) != 2 or not found or words[0] not in names:
            continue
        if words[1] not in ("0", "1"):
            raise SupplyError(f"flop {words[0]} is {words[1]} at {found[-1][0]}")
        found[-1][1][words[0]] = int(words[1])
    for line, states in found:
        if set(states) != set(names):
            raise SupplyError(f"expected the states of {len(names)} flops at {line}")
    if len(found) != slots:
        raise SupplyError(f"expected the states at {slots} slots, read {len(found)}")
    return found


# preset currents: into the master's high node while the supply ramps, off once it has settled
PRESET_CURRENT = "pwl(0 0 0.1u 300n 12u 300n 13u 0)"
PRESET_NODE = {1: "net4", 0: "net6"}


def preset_cells(library):
    """Two copies of the kit's flop, each with a bench-only current into one master node at power-up, so that
    it starts at 1 or at 0."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise SupplyError(f"{library}: {error.strerror}") from None
    match = re.search(rf"^\.subckt {FLOP} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SupplyError(f"{library}: no subcircuit {FLOP}")
    body = match.group(0).splitlines()
    if not all(re.search(rf"\b{node}\b", match.group(0)) for node in PRESET_NODE.values()):
        raise SupplyError(f"{library}: {FLOP} has no nodes {' and '.join(PRESET_NODE.values())}")
    copies = []
    for state, node in PRESET_NODE.items():
        copy = [body[0].replace(FLOP, f"{FLOP}_preset{state}", 1)] + body[1:-1]
        copy += [f"ipreset 0 {node} {PRESET_CURRENT}", body[-1]]
        copies += copy + [""]
    return "\n".join(copies)


def preset_netlist(controller, states, library):
    """The controller's netlist with each flop replaced by the copy that starts at its state."""
    try:
        lines = Path(controller).read_text().splitlines()
    except OSError as error:
        raise SupplyError(f"{controller}: {error.strerror}") from None
    seen = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[-1] == FLOP:
            if words[0] not in states:
                raise SupplyError(f"no state for flop {words[0]}")
            lines[index] = " ".join(words[:-1] + [f"{FLOP}_preset{states[words[0]]}"])
            seen.add(words[0])
    if seen != set(states):
        raise SupplyError(f"flops {' '.join(sorted(set(states) - seen))} are not in {controller}")
    return "\n".join(lines + [preset_cells(library)]) + "\n"


def run_slot(folder, slot, preset, controller, header, netlist):
    """One slot, from the channel's operating point and the controller's preset start; returns the run's log."""
    _, states = preset
    folder = Path(folder) / f"slot{slot}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "column_ctrl_preset.spice"
    cells.write_text(preset_netlist(controller, states, STDCELL_SPICE))
    extra = [f".include {cells.resolve()}", f".param t_frame_start = {{t_window - {1 + 130 * slot}u}}"]
    return ngspice(ROOT / "benches" / "supply_slot.sp", folder, "supply_slot", header, netlist, [], extra)


def figure(log, name):
    """The value that a run's print line gave for name; a missing or non-numeric one is an error."""
    found = re.findall(rf"^(?:\w+\.)?{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SupplyError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SupplyError(f"the run printed {name} = {found[-1]}") from None


def check_slot(log, slot):
    """The slot's schedule on the standard cells: reset opens 19 us into the window, the strobe rises at 119 us,
    the pixel stays biased, and the decision is high, as the presets of the next slot assume."""
    values = {name: figure(log, name) for name in
              ("current_ua", "controller_ua", "reset_open", "strobe_at", "row_en_low", "dec_at_sample", "logic_half")}
    half = values["logic_half"]
    faults = []
    if abs(values["reset_open"] - 19e-6) > 0.5e-6:
        faults.append(f"reset opened at {values['reset_open'] * 1e6:.2f} us, not 19 us")
    if abs(values["strobe_at"] - 119e-6) > 0.5e-6:
        faults.append(f"the strobe rose at {values['strobe_at'] * 1e6:.2f} us, not 119 us")
    if values["row_en_low"] < half:
        faults.append("row_en fell during the slot")
    if values["dec_at_sample"] < half:
        faults.append("the decision was low, where the gate netlist's presets took it high")
    if faults:
        raise SupplyError(f"slot {slot}: " + "; ".join(faults))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slots", type=int, default=2)
    parser.add_argument("--synthesis", default=str(ROOT / "build/rtl/column_ctrl.synth.json"))
    parser.add_argument("--controller", default=str(ROOT / "build/rtl/column_ctrl.spice"))
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"Error: the supply bench runs under signoff, which sets SIGNOFF_DIR, _HEADER and _NETLIST ({error})",
              file=sys.stderr)
        return 2
    # The two slots are the longest runs of the column configuration, so they run ahead of the other benches in
    # the scheduler where the system allows it, and at the default priority where it does not.
    try:
        os.setpriority(os.PRIO_PROCESS, 0, -5)
    except OSError:
        print("note: the slots run at the default priority")
    try:
        module = read_module(options.synthesis, "column_ctrl")
        found = presets(module, folder, options.slots)
        with ThreadPoolExecutor(options.slots) as pool:
            logs = list(pool.map(lambda slot: run_slot(folder, slot, found[slot], options.controller, header,
                                                       netlist), range(options.slots)))
        slots = [check_slot(log, slot) for slot, log in enumerate(logs)]
    except (SupplyError, NetlistError, ModelError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for slot, values in enumerate(slots):
        print(f"slot {slot}: {values['current_ua']:.4f} uA, controller {values['controller_ua']:.4f} uA")
    current = sum(values["current_ua"] for values in slots) / len(slots)
    controller = sum(values["controller_ua"] for values in slots) / len(slots)
    print(f"current_ua = {current:.4f}")
    print(f"controller_ua = {controller:.4f}")
    print(f"analog_ua = {current - controller:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
