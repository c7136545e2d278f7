"""Writes small ngspice raw files for the tests."""

import numpy as np


def write(path, variables, data, plotname="Transient Analysis", binary=True, flags=None):
    data = np.asarray(data)
    is_complex = np.iscomplexobj(data)
    flags = flags or ("complex" if is_complex else "real")
    kinds = ["time"] + ["voltage"] * (len(variables) - 1)
    header = [
        "Title: test deck",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(variables)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ] + [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(variables, kinds))]
    if binary:
        body = np.ascontiguousarray(data, dtype=np.complex128 if is_complex else "<f8").tobytes()
        blob = ("\n".join(header) + "\nBinary:\n").encode() + body
    else:
        lines = []
        for index, row in enumerate(data):
            words = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}" for value in row]
            lines.append(f"{index}\t{words[0]}")
            lines += [f"\t{word}" for word in words[1:]]
        blob = ("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n").encode()
    with open(path, "ab") as stream:
        stream.write(blob)
