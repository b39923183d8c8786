#!/usr/bin/env python3
"""Integrated output noise of the outnoise testbench, split by band and by block."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# Blocks by instance path, first match wins
BLOCKS = (
    ("stage1", ("xamp.xs1.",)),
    ("stage2", ("xamp.xs2.",)),
    ("sinks", ("xamp.xs3.xmn",)),
    ("drivers", ("xamp.xs3.xmp",)),
    ("nulling", ("xamp.xrz",)),
    ("feedback", ("xfb.",)),
    ("dda", ("xamp.xcm3.",)),
    ("other", ("xamp.xcm1.", "xbias.", "xcmp.", "rsp", "rsn")),
)
BANDS = ("below_1mhz", "to_crossover", "to_pole_pair", "above_pole_pair")
LOW_EDGE = 1e6


class SplitError(Exception):
    pass


# Readers

def read_raw(path, minimum_points=2):
    """Names and values of a real ngspice raw file, binary or ascii."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error.strerror}")
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SplitError(f"{path} ends inside its header")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise SplitError(f"{path} ends inside its list of variables")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise SplitError(f"{path} has a garbled variable line")
                # an integrated plot has no scale, and ngspice writes its names as v(NAME)
                name = fields[1]
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    if header.get("Flags") != "real":
        raise SplitError(f"{path} is not a real-valued plot")
    points = int(header.get("No. Points", "0"))
    if not names or points < minimum_points:
        raise SplitError(f"{path} holds no sweep")
    if kind == "Binary":
        if len(data) - position < 8 * points * len(names):
            raise SplitError(f"{path} ends before its {points} points")
        values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
    else:
        tokens = data[position:].decode("latin-1").split()
        try:
            values = np.array([float(token) for index, token in enumerate(tokens)
                               if index % (len(names) + 1) != 0])
        except ValueError:
            raise SplitError(f"{path} has a garbled value")
        if values.size != points * len(names):
            raise SplitError(f"{path} holds {values.size} values, not {points * len(names)}")
    return names, values.reshape(points, len(names)).T.copy()


def read_loop(path):
    """Frequency and complex loop gain from the deck's wrdata file."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
        table = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise SplitError(f"cannot read the loop gain in {path}: {error}")
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 3:
        raise SplitError(f"{path} is not a table of frequency and loop gain")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_figure(path, name):
    """One figure that the deck printed once as "name = value" in its log."""
    try:
        found = re.findall(rf"^{name} = (\S+)", Path(path).read_text(errors="replace"), re.MULTILINE)
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error.strerror}")
    if len(found) != 1:
        raise SplitError(f"{path} holds {len(found)} {name} lines, not one")
    return float(found[0])


# Loop edges

def crossover(frequency, gain):
    """First fall of |T| through 1, interpolated on log scales."""
    magnitude = np.abs(gain)
    for i in range(1, len(frequency)):
        if magnitude[i - 1] >= 1.0 > magnitude[i]:
            f0, f1 = math.log(frequency[i - 1]), math.log(frequency[i])
            m0, m1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
            return math.exp(f0 - m0 * (f1 - f0) / (m1 - m0))
    raise SplitError("the loop gain never falls through 1")


def phase_crossing(frequency, gain, start):
    """First frequency above start where the loop's phase, unwrapped from dc, reaches -180 deg."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise SplitError(f"the loop gain starts at {phase[0]:.0f} deg, not near 0")
    for i in range(1, len(frequency)):
        if frequency[i] > start and phase[i - 1] > -180.0 >= phase[i]:
            f0, f1 = math.log(frequency[i - 1]), math.log(frequency[i])
            return math.exp(f0 + (-180.0 - phase[i - 1]) * (f1 - f0) / (phase[i] - phase[i - 1]))
    raise SplitError("the loop's phase never reaches -180 deg above its crossover")


# Integration

def band_power(frequency, power, low, high):
    """Integral of a power density from low to high, each interval taken as a power law."""
    total = 0.0
    for i in range(1, len(frequency)):
        f0, f1 = frequency[i - 1], frequency[i]
        a, b = max(f0, low), min(f1, high)
        if a >= b:
            continue
        p0, p1 = power[i - 1], power[i]
        if p0 <= 0 or p1 <= 0:
            # straight line where a share is zero at one end
            slope = (p1 - p0) / (f1 - f0)
            pa, pb = p0 + slope * (a - f0), p0 + slope * (b - f0)
            total += (pa + pb) / 2 * (b - a)
            continue
        exponent = math.log(p1 / p0) / math.log(f1 / f0)
        pa = p0 * (a / f0) ** exponent
        if abs(exponent + 1) < 1e-9:
            total += pa * a * math.log(b / a)
        else:
            total += pa * a / (exponent + 1) * ((b / a) ** (exponent + 1) - 1)
    return total


# Devices to blocks

def device_path(name, prefix="onoise"):
    """Instance path of a per-device noise vector, without its device letter."""
    rest = name[len(prefix) + 1:]
    return rest.split(".", 1)[1] if "." in rest else rest


def block_of(path):
    for block, prefixes in BLOCKS:
        if any(path.startswith(prefix) for prefix in prefixes):
            return block
    raise SplitError(f"no block holds the noise source {path}")


def leaves(names):
    """Per-source vectors: those that no other vector extends by '.' or '_'."""
    parents = set()
    for name in names:
        for index, character in enumerate(name):
            if character in "._":
                parents.add(name[:index])
    return [name for name in names if name not in parents]


# Split

def split(directory):
    names, values = read_raw(directory / "split.raw")
    column = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in column:
            raise SplitError(f"split.raw has no {needed}")
    frequency = values[column["frequency"]]
    total_power = values[column["onoise_spectrum"]] ** 2

    sources = [name for name in leaves(names)
               if name.startswith("onoise") and name != "onoise_spectrum"]
    if not sources:
        raise SplitError("split.raw holds no device's share; run the noise with a summary every point")
    block_power = {block: np.zeros_like(frequency) for block, _ in BLOCKS}
    for name in sources:
        block_power[block_of(device_path(name))] += values[column[name]] ** 2
    summed = sum(block_power.values())
    mismatch = np.max(np.abs(summed - total_power) / total_power)
    if mismatch > 1e-3:
        raise SplitError(f"the devices' shares miss the total by up to {100 * mismatch:.2f} %")

    loop_frequency, loop_gain = read_loop(directory / "loop.dat")
    edge_crossover = crossover(loop_frequency, loop_gain)
    edge_pole_pair = phase_crossing(loop_frequency, loop_gain, edge_crossover)
    if edge_crossover <= LOW_EDGE:
        raise SplitError(f"the loop crosses over at {edge_crossover:.3g} Hz, below the 1 MHz edge")
    edges = (frequency[0], LOW_EDGE, edge_crossover, edge_pole_pair, frequency[-1])

    deck_total = read_figure(directory / "run.log", "total_uv")
    whole = 1e6 * math.sqrt(band_power(frequency, total_power, frequency[0], frequency[-1]))
    if abs(whole - deck_total) > 0.01 * deck_total:
        raise SplitError(f"the spectrum integrates to {whole:.2f} uV, the deck to {deck_total:.2f} uV")

    table = {}
    for block, _ in BLOCKS:
        table[block] = [1e6 * math.sqrt(band_power(frequency, block_power[block], edges[i], edges[i + 1]))
                        for i in range(len(BANDS))]
    bands = [1e6 * math.sqrt(band_power(frequency, total_power, edges[i], edges[i + 1]))
             for i in range(len(BANDS))]
    return edge_crossover, edge_pole_pair, bands, table


def run_folder():
    """The run folder: the first argument, or the one that signoff names in SIGNOFF_DIR."""
    given = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not given:
        raise SplitError("no run folder given and SIGNOFF_DIR is not set")
    return Path(given)


def main():
    try:
        directory = run_folder()
        edge_crossover, edge_pole_pair, bands, table = split(directory)
    except SplitError as error:
        print(f"Error: {error}")
        return 1

    print(f"crossover_mhz = {edge_crossover / 1e6:.3f}")
    print(f"pole_pair_mhz = {edge_pole_pair / 1e6:.3f}")
    for band, value in zip(BANDS, bands):
        print(f"{band}_uv = {value:.2f}")
    for block, row in table.items():
        print(f"{block}_uv = {math.sqrt(sum(value ** 2 for value in row)):.2f}")
    print("split, uV rms: block, " + ", ".join(BANDS))
    for block, row in table.items():
        print(f"split {block:9s}" + "".join(f"{value:9.2f}" for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
