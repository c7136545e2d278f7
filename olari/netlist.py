"""Gate netlist from Yosys JSON to a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    """The gate netlist or the cell library can't be turned into a subcircuit."""


def read_cell_ports(path):
    """Port names of every .subckt in a SPICE library, in the order that the library gives them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt line without a name: {line[:60]!r}")
        ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt in the file")
    return ports


def read_module(path, top):
    """The top module of a Yosys JSON netlist."""
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not JSON ({error})") from None
    module = design.get("modules", {}).get(top) if isinstance(design, dict) else None
    if not isinstance(module, dict) or "ports" not in module or "cells" not in module:
        raise NetlistError(f"{path}: no module {top!r} with ports and cells")
    return module


def port_nets(module, order):
    """SPICE names of the module's port bits, bus bits MSB first as name3 name2 ..., in the given port order."""
    ports = module["ports"]
    if sorted(order) != sorted(ports):
        raise NetlistError(f"port order {' '.join(order)} does not name exactly the module's ports {' '.join(ports)}")
    names, directions = {}, {}
    listed = []
    for port in order:
        bits = ports[port]["bits"]
        labels = [port] if len(bits) == 1 else [f"{port}{index}" for index in range(len(bits))]
        for bit, label in reversed(list(zip(bits, labels))):
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {label} is tied to constant {bit!r}; map constants to tie cells")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} share one net; insert a buffer between them")
            if label.upper() in SUPPLIES or re.fullmatch(r"n\d+", label):
                raise NetlistError(f"port name {label} clashes with a supply or an internal net")
            names[bit] = label
            directions[bit] = ports[port]["direction"]
            listed.append(label)
    return names, directions, listed


def subcircuit(module, name, order, cell_ports, library=None):
    """Text of a .subckt NAME whose ports are the module's, in order, then vdd and vss."""
    names, directions, listed = port_nets(module, order)
    driven = {bit for bit, direction in directions.items() if direction == "input"}
    used = set()
    lines = []
    for index, (label, cell) in enumerate(module["cells"].items(), 1):
        kind = cell["type"]
        if kind not in cell_ports:
            raise NetlistError(f"cell {label} is a {kind}, which the SPICE library does not hold")
        connections = cell["connections"]
        pins = cell_ports[kind]
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"cell {label} ({kind}) connects pin {pin}, which the SPICE subcircuit lacks")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(pin.lower())
                continue
            bits = connections.get(pin)
            if bits is None:
                raise NetlistError(f"cell {label} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"cell {label} ({kind}) pin {pin} is tied to {bits!r}; map constants to tie cells")
            bit = bits[0]
            direction = cell.get("port_directions", {}).get(pin)
            if direction == "output":
                if bit in driven:
                    raise NetlistError(f"net of cell {label} ({kind}) pin {pin} has a second driver")
                driven.add(bit)
            elif direction == "input":
                used.add(bit)
            else:
                raise NetlistError(f"cell {label} ({kind}) gives pin {pin} no direction")
            nodes.append(names.get(bit, f"n{bit}"))
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    outputs = {bit for bit, direction in directions.items() if direction == "output"}
    floating = sorted((used | outputs) - driven)
    if floating:
        shown = ", ".join(names.get(bit, f"n{bit}") for bit in floating[:5])
        raise NetlistError(f"{len(floating)} nets have no driver ({shown})")

    header = [f"* {name}: {len(lines)} standard cells, written by olari.netlist"]
    if library:
        header.append(f".include {library}")
    subckt = _wrap(f".subckt {name} {' '.join(listed)} vdd vss")
    return "\n".join(header + [subckt] + lines + [".ends", ""])


def _wrap(line, width=100):
    words, lines = line.split(), []
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    return "\n".join(lines + [current])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olari.netlist", description=__doc__)
    parser.add_argument("design", help="Yosys JSON of the mapped design")
    parser.add_argument("library", help="the kit's standard-cell SPICE")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", nargs="+", required=True, help="the module's ports in subcircuit order")
    arguments = parser.parse_args(argv)
    try:
        library = Path(arguments.library).resolve()
        text = subcircuit(
            read_module(arguments.design, arguments.top),
            arguments.top,
            arguments.ports,
            read_cell_ports(library),
            library,
        )
    except NetlistError as error:
        sys.exit(f"Error: {error}")
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    main()
