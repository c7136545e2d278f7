"""Shutterless hold bench: codes found at 27 C, shifted out, loaded back at the corner's other temperature."""

import argparse
import concurrent.futures
import os
from pathlib import Path

import numpy as np

from . import channel, decks, post, rawfile

ROOT = Path(__file__).resolve().parent.parent
PIXELS = channel.PIXELS
BITS = 6
CHAIN = PIXELS * BITS
T0 = 27.0
CLOCK = 10e-6
LOAD_START = 30e-6  # hold_read.sp's t_load
WINDOW_MV = 40.0


class HoldError(ValueError):
    """A run failed or its waveforms do not show the expected sequence."""


def read_temperatures(temp):
    """The corner's other temperature: its own when it is not 27 C, both ends of 0 to 70 C when it is."""
    return [0.0, 70.0] if temp == T0 else [temp]


def chain_bits(codes):
    """The 96 bits in the order that sdo gives them: pixel 0's bit 5 first, pixel 15's bit 0 last."""
    if len(codes) != PIXELS or any(not 0 <= code < 2**BITS for code in codes):
        raise HoldError(f"need {PIXELS} codes of {BITS} bits, got {codes}")
    return [(code >> bit) & 1 for code in codes for bit in range(BITS - 1, -1, -1)]


def chain_codes(bits):
    """The 16 codes from 96 bits in sdo order."""
    if len(bits) != CHAIN:
        raise HoldError(f"{len(bits)} bits shifted out, not {CHAIN}")
    return [int("".join(str(bit) for bit in bits[pixel * BITS:(pixel + 1) * BITS]), 2) for pixel in range(PIXELS)]


def shifted_out(plot, vdd):
    """The bit on sdo half a clock before each rising clock edge at which load is high, that is, on the
    falling edge before each shift, where a reader samples it."""
    time = channel.transient_time(plot)
    half = vdd / 2
    rising = channel.rising_edges(time, plot["v(clk)"].real, half)
    if len(rising) < 2:
        raise HoldError("the clock has fewer than two rising edges")
    period = float(np.median(np.diff(rising)))
    shifts = rising[channel.at(time, plot["v(load)"].real, rising) > half]
    return [int(bit) for bit in channel.at(time, plot["v(sdo)"].real, shifts - period / 2) > half]


def sdi_source(bits, start=LOAD_START, clock=CLOCK):
    """A PWL source for sdi that presents bit k from start + k clocks, so that it changes on falling clock
    edges, with 2 ns edges and four points a line."""
    high = "{vddd}"
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            edge = start + index * clock
            points += [f"{edge:.9g} {high if level else 0}", f"{edge + 2e-9:.9g} {high if bit else 0}"]
            level = bit
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "vsdi sdi_source 0 pwl(" + "\n+ ".join(lines) + ")"


def write_codes(path, codes):
    Path(path).write_text("# pixel code\n" + "".join(f"{pixel} {code}\n" for pixel, code in enumerate(codes)))


def read_codes(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            words = line.split()
            if len(words) != 2:
                raise HoldError(f"{path}: garbled line {line!r}")
            rows.append((int(words[0]), int(words[1])))
    if [pixel for pixel, _ in rows] != list(range(PIXELS)):
        raise HoldError(f"{path}: pixels must run 0 to {PIXELS - 1} once each")
    return [code for _, code in rows]


def readout(plot, vdd, after):
    """Codes and out - vmid (mV) at the 16 strobes of the first readout frame after the given time."""
    found = channel.decisions(plot, vdd, start=after)
    if len(found) < PIXELS:
        raise HoldError(f"{len(found)} strobes after {after * 1e3:.3f} ms, fewer than {PIXELS}")
    frame = found[:PIXELS]
    return [decision.code for decision in frame], [decision.residual_mv for decision in frame]


REFERENCES = {"track": "hold_track.spice", "bench": "hold_bench_iref.spice"}


def run(folder, header, netlist, deck, temp, reference, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    run_header = decks.header_at(header, folder / "header.spice", temp=temp)
    controller = ROOT / "build" / "rtl" / "column_ctrl.vvp"
    if not controller.exists():
        raise HoldError(f"{controller} is missing; make rtl builds it")
    model = f'.model column_ctrl d_cosim simulation="ivlng" sim_args=["{controller}"]'
    source = f".include {ROOT / 'benches' / REFERENCES[reference]}"
    decks.ngspice(ROOT / "benches" / deck, folder, Path(deck).stem, run_header, netlist, ["hold.raw"],
                  [model, source, *extra], error=HoldError)
    return rawfile.read_plot(folder / "hold.raw", "Transient")


def calibrate(folder, header, netlist, vdd, reference):
    plot = run(folder / "calibration", header, netlist, "hold_calibrate.sp", T0, reference)
    codes = chain_codes(shifted_out(plot, vdd))
    found = channel.decisions(plot, vdd)
    if len(found) < 7 * PIXELS:
        raise HoldError(f"the calibration made {len(found)} decisions, fewer than 7 frames")
    applied = [decision.code for decision in found[6 * PIXELS:7 * PIXELS]]
    if applied != codes:
        raise HoldError(f"sdo gave {codes}, but frame 7 applied {applied}")
    return codes, [decision.residual_mv for decision in found[6 * PIXELS:7 * PIXELS]]


def read(folder, header, netlist, vdd, temp, codes, reference):
    plot = run(folder / f"read_{temp:g}C", header, netlist, "hold_read.sp", temp, reference,
               [sdi_source(chain_bits(codes))])
    applied, residuals = readout(plot, vdd, LOAD_START + (CHAIN + 0.5) * CLOCK)
    if applied != list(codes):
        raise HoldError(f"the readout frame at {temp:g} C applied {applied}, not the loaded {list(codes)}")
    return residuals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", choices=sorted(REFERENCES), default="track",
                        help="the DAC's reference: the tracking reference, or the bench's fixed iref for the record")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    codes, calibrated = calibrate(folder, header, netlist, vdd, options.reference)
    write_codes(folder / "codes.txt", codes)
    loaded = read_codes(folder / "codes.txt")
    temperatures = read_temperatures(temp)
    with concurrent.futures.ThreadPoolExecutor(len(temperatures)) as pool:
        reads = list(pool.map(lambda read_temp: read(folder, header, netlist, vdd, read_temp, loaded,
                                                     options.reference), temperatures))

    print(f"{'pixel':>5} {'code':>5} {'27 C mV':>8} " + " ".join(f"{t:>5g} C mV" for t in temperatures))
    for pixel in range(PIXELS):
        print(f"{pixel:5d} {codes[pixel]:5d} {calibrated[pixel]:8.2f} "
              + " ".join(f"{residuals[pixel]:10.2f}" for residuals in reads))
    print(f"calibrated_mv = {max(abs(value) for value in calibrated):.3f}")
    print(f"calibrated_ok = {sum(abs(value) <= WINDOW_MV for value in calibrated)}")
    for read_temp, residuals in zip(temperatures, reads):
        print(f"residual_{read_temp:g}C_mv = {max(abs(value) for value in residuals):.3f}")
    print(f"residual_mv = {max(abs(value) for residuals in reads for value in residuals):.3f}")


if __name__ == "__main__":
    post.run(main)
