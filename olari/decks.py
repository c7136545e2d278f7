"""ngspice runs of the command benches: decks composed with signoff's header and cells."""

import re
import resource
import subprocess
from pathlib import Path


class SimulationError(ValueError):
    """An ngspice run failed or wrote no result."""


def compose(deck, header, netlist, target, extra=()):
    """A run deck: the deck's title, the kit's header and the cells, then the deck's lines with its relative
    includes made absolute and the extra lines ahead of .end."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(Path(deck).parent / match.group(1)).resolve()}"
        if line.strip().lower() != ".end":
            body.append(line)
    text = [lines[0], f".include {header}", f".include {netlist}"] + body + list(extra) + [".end"]
    Path(target).write_text("\n".join(text) + "\n")


def ngspice(deck, folder, name, header, netlist, outputs, extra=(), error=SimulationError, cpu=None):
    """Runs a deck in folder and returns its log; a non-zero exit or a missing output raises error. The run's
    CPU seconds go into cpu[name] when a dict is given."""
    run = Path(folder) / f"{name}.sp"
    compose(deck, header, netlist, run, extra)
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if cpu is not None:
        cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise error(f"ngspice failed on {name} (exit {result.returncode}), see {name}.log")
    for output in outputs:
        if not (Path(folder) / output).exists():
            raise error(f"ngspice wrote no {output} for {name}, see {name}.log")
    return log


def header_at(header, target, temp=None, vdd=None):
    """A copy of signoff's header at another temperature or supply; vmid and vddd follow vdd as in the
    corners (vdd/2 and vdd). Every line that it changes must be there once."""
    lines = Path(header).read_text().splitlines()
    changes = {}
    if temp is not None:
        changes[r"\.temp\s"] = f".temp {temp:g}"
    if vdd is not None:
        changes[r"\.param\s+vdd\s*="] = f".param vdd={vdd:g}"
        changes[r"\.param\s+vmid\s*="] = f".param vmid={vdd / 2:g}"
        changes[r"\.param\s+vddd\s*="] = f".param vddd={vdd:g}"
    for pattern, replacement in changes.items():
        found = [index for index, line in enumerate(lines) if re.match(pattern, line.strip(), re.IGNORECASE)]
        if len(found) != 1:
            raise SimulationError(f"{header}: {len(found)} lines match {pattern!r}, expected one")
        lines[found[0]] = replacement
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)
