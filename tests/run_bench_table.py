#!/usr/bin/env python3
"""Known-answer runs of the bench table reader behind the datasheet plots."""
import math
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/datasheet"))

from bench_table import TableError, at_row, falling_crossing, read_codes, read_table, value_at  # noqa: E402

OPENLOOP = ["frequency", "gain", "phase"]
NOISE = ["frequency", "amp_nv", "closed_loop_nv"]


def openloop(name):
    table = read_table(CASES / name, OPENLOOP, increasing="frequency")
    ugb, row = falling_crossing(table["frequency"], table["gain"])
    return ugb, at_row(table["phase"], row)


def noise(name):
    table = read_table(CASES / name, NOISE, increasing="frequency")
    return value_at(table["frequency"], table["amp_nv"], 100e3), value_at(table["frequency"], table["closed_loop_nv"], 100e3)


def settle(name):
    # asked in another order than the file's, so each column must be found by its name
    table = read_table(CASES / name, ["band_low", "vout", "band_high", "time"], increasing="time")
    return table["band_low"][0], table["band_high"][0], table["vout"][2], table["time"][1]


def trim(name):
    return tuple(read_codes(CASES / name, "offset_uv", 4)["offset_uv"])


def single_pole():
    # 60 dB and a pole at 10 kHz, sampled as the openloop bench samples, cross 0 dB near 10 MHz at -89.94 deg
    frequency = numpy.logspace(0, 9, 181)
    response = 1000 / (1 + 1j * frequency / 10e3)
    ugb, row = falling_crossing(frequency, 20 * numpy.log10(abs(response)))
    return ugb, at_row(numpy.degrees(numpy.angle(response)), row)


def expect(answer, known, tolerance):
    return all(math.isclose(value, target, rel_tol=tolerance) for value, target in zip(answer, known, strict=True))


# the rising crossing at 280 kHz comes first, the falling one a quarter of the way from 2 to 4 MHz
KNOWN = [
    ("openloop", lambda: openloop("table_openloop.dat"), (2.5e6, -100), 1e-9),
    ("single_pole", single_pole, (10e6, -89.94), 1e-2),
    ("noise", lambda: noise("table_noise.dat"), (12.5, 37.5), 1e-9),
    ("settle", lambda: settle("table_settle.dat"), (0.499, 0.501, 0.5004, 1e-7), 1e-9),
    ("trim", lambda: trim("table_trim.dat"), (300, 100, -100, -300), 1e-9),
]

VOID = [
    ("missing", lambda: openloop("table_void_missing.dat")),
    ("empty", lambda: openloop("table_void_empty.dat")),
    ("header_only", lambda: openloop("table_void_header_only.dat")),
    ("garbled", lambda: openloop("table_void_garbled.dat")),
    ("short_row", lambda: openloop("table_void_short_row.dat")),
    ("nan", lambda: openloop("table_void_nan.dat")),
    ("no_column", lambda: openloop("table_void_no_column.dat")),
    ("order", lambda: openloop("table_void_order.dat")),
    ("never_falls", lambda: openloop("table_void_never_falls.dat")),
    ("no_100k", lambda: noise("table_void_no_100k.dat")),
    ("codes", lambda: trim("table_void_codes.dat")),
    ("too_few_codes", lambda: read_codes(CASES / "table_trim.dat", "offset_uv", 64)),
]

misses = 0
for name, case, known, tolerance in KNOWN:
    try:
        answer = case()
    except TableError as error:
        answer = error
    if isinstance(answer, tuple) and expect(answer, known, tolerance):
        print(f"pass  table_{name}")
    else:
        print(f"MISS  table_{name}: {answer}, expected {known}")
        misses += 1

for name, case in VOID:
    try:
        answer = case()
    except TableError as error:
        print(f"pass  table_void_{name} ({error})")
    else:
        print(f"MISS  table_void_{name} gave {answer} from a void input")
        misses += 1

print(f"table cases: {len(KNOWN) + len(VOID)}, misses: {misses}")
sys.exit(1 if misses else 0)
