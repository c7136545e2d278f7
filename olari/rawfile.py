"""Reader for ngspice raw files, binary or ASCII."""

import dataclasses
import re

import numpy as np


class RawFileError(ValueError):
    """The file is missing, truncated or not a raw file that we can read."""


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: np.ndarray  # points x variables

    def __getitem__(self, name):
        lowered = [variable.lower() for variable in self.variables]
        try:
            return self.data[:, lowered.index(name.lower())]
        except ValueError:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.variables)}") from None

    def __contains__(self, name):
        return name.lower() in (variable.lower() for variable in self.variables)

    @property
    def scale(self):
        return self.data[:, 0]


def read(path):
    """Every plot in the file, in order."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    plots, position = [], 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file")
    return plots


def read_plot(path, name=None):
    """The one plot of the file, or the last whose plot name starts with name (such as 'Transient')."""
    plots = read(path)
    chosen = [plot for plot in plots if name is None or plot.name.lower().startswith(name.lower())]
    if not chosen:
        raise RawFileError(f"{path}: no plot named {name!r}; there are {', '.join(plot.name for plot in plots)}")
    return chosen[-1]


def _read_plot(blob, position, path):
    header = {}
    variables = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _integer(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: the list of variables is cut off")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise RawFileError(f"{path}: garbled variable line {' '.join(words)!r}")
                variables.append(words[1])
            continue
        if not line.strip():
            continue
        if key not in ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option", "offset"):
            raise RawFileError(f"{path}: unexpected header line {line[:60]!r}")
        header[key] = value.strip()
    count, points = _integer(header, "no. variables", path), _integer(header, "no. points", path)
    if len(variables) != count or count < 1:
        raise RawFileError(f"{path}: {count} variables announced, {len(variables)} listed")
    flags = header.get("flags", "real").lower().split()
    is_complex = "complex" in flags
    if key == "binary":
        width = (16 if is_complex else 8) * count
        size = width * points
        if len(blob) - position < size:
            raise RawFileError(f"{path}: truncated, {len(blob) - position} of {size} data bytes")
        raw = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
        data = raw.view(np.complex128).reshape(points, count) if is_complex else raw.reshape(points, count).copy()
        position += size
    else:
        data, position = _ascii_values(blob, position, points, count, is_complex, path)
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: data hold values that are not finite")
    return Plot(header.get("title", ""), header.get("plotname", ""), is_complex, variables, data), position


def _integer(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid {key!r}") from None


def _ascii_values(blob, position, points, count, is_complex, path):
    text_end = blob.find(b"\nTitle:", position)
    text = blob[position:text_end + 1 if text_end >= 0 else len(blob)].decode("latin-1")
    words = text.split()
    numbers = []
    index = 0
    for point in range(points):
        if index >= len(words) or words[index] != str(point):
            raise RawFileError(f"{path}: point {point} is missing or out of order")
        index += 1
        for _ in range(count):
            if index >= len(words):
                raise RawFileError(f"{path}: truncated in point {point}")
            numbers.append(_number(words[index], is_complex, path))
            index += 1
    if index != len(words):
        raise RawFileError(f"{path}: {len(words) - index} words after the last point")
    data = np.array(numbers, dtype=complex if is_complex else float).reshape(points, count)
    return data, text_end + 1 if text_end >= 0 else len(blob)


def _number(word, is_complex, path):
    try:
        if is_complex:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"{path}: garbled number {word!r}") from None
