#!/usr/bin/env python3
"""Known-answer runs of the noise split behind the outnoise testbench, and of the decision noise's comparator share."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/noise_split.py"
DECK = ROOT / "tests/cases/noise_split_deck.sp"
SHARE = ROOT / "benches/decision_share.py"
SHARE_DECK = ROOT / "tests/cases/decision_share_deck.sp"

K_BOLTZMANN = 1.380649e-23
misses = 0
checks = 0


def check(name, passed, detail=""):
    global misses, checks
    checks += 1
    if passed:
        print(f"pass  {name}")
    else:
        misses += 1
        print(f"MISS  {name} {detail}")


def run(directory, script=SCRIPT):
    result = subprocess.run([sys.executable, str(script), str(directory)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout


def run_deck(deck, directory):
    """ngspice on a copy of a case deck in its own folder, its output in run.log as signoff keeps it."""
    directory.mkdir()
    shutil.copy(deck, directory / "deck.sp")
    with open(directory / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    return directory, result.returncode == 0


def close(value, expected, tolerance):
    return value is not None and abs(value - expected) <= tolerance * abs(expected)


# Loop gains with known edges

def three_pole_loop(frequency):
    """1e4 through a pole at 1 kHz and a double pole at 50 MHz.

    |T| falls through 1 at 9.641 MHz, and the phase reaches -180 deg at 50.00 MHz.
    """
    s = 1j * frequency
    return 1e4 / (1 + s / 1e3) / (1 + s / 50e6) ** 2


def write_loop(path, gain_of, rows=None):
    frequency = np.logspace(1, 9, 321)
    gain = gain_of(frequency)
    lines = [" frequency         loop_re           loop_im"]
    for f, g in zip(frequency, gain):
        lines.append(f" {f:.10e} {g.real:.10e} {g.imag:.10e}")
    Path(path).write_text("\n".join(lines[:rows] if rows else lines) + "\n")


# Synthetic raw files

def write_raw(path, names, columns, binary=True):
    points = len(columns[0])
    header = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    table = np.array(columns).T
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                handle.write(f" {index}".encode() + b"".join(f"\t{value:.15e}\n".encode() for value in row))


def flat_case(directory, binary=True, extra=None, spectrum_scale=1.0, total=None):
    """Flat shares: stage 1 at 10 nV/rtHz as 8 and 6 in two sources, the network at 20, rsp at 5."""
    frequency = np.logspace(1, 9, 161)
    flat = np.ones_like(frequency)
    columns = {
        "frequency": frequency,
        "inoise_spectrum": flat,
        "onoise.m.xamp.xs1.x7.msky130_fd_pr__pfet_01v8_lvt": 10e-9 * flat,
        "onoise.m.xamp.xs1.x7.msky130_fd_pr__pfet_01v8_lvt.id": 8e-9 * flat,
        "onoise.m.xamp.xs1.x7.msky130_fd_pr__pfet_01v8_lvt.1overf": 6e-9 * flat,
        "onoise_r.xfb.xrinp_1_1.rbody": 20e-9 * flat,
        "onoise_r.xfb.xrinp_1_1.rbody_thermal": 20e-9 * flat,
        "onoise_rsp": 5e-9 * flat,
        "onoise_rsp_thermal": 5e-9 * flat,
    }
    columns.update(extra or {})
    shares = [value for name, value in columns.items() if name.startswith("onoise")
              and not any(other != name and other.startswith(name + sep) for other in columns for sep in "._")]
    columns["onoise_spectrum"] = spectrum_scale * np.sqrt(sum(share ** 2 for share in shares))
    write_raw(directory / "split.raw", list(columns), list(columns.values()), binary)
    write_loop(directory / "loop.dat", three_pole_loop)
    whole = 1e6 * math.sqrt(np.mean(columns["onoise_spectrum"] ** 2) * (1e9 - 10))
    (directory / "run.log").write_text(f"total_uv = {whole if total is None else total:.4f}\n")


def flat_expected(edges):
    """Band figures in uV of a flat density of power p over the four bands."""
    bounds = (10.0, 1e6) + tuple(edges) + (1e9,)
    return [1e6 * math.sqrt(bounds[i + 1] - bounds[i]) for i in range(4)]


with tempfile.TemporaryDirectory() as scratch:
    scratch = Path(scratch)

    # flat shares, binary and ascii raw files
    for binary in (True, False):
        label = "binary" if binary else "ascii"
        directory = scratch / f"flat_{label}"
        directory.mkdir()
        flat_case(directory, binary)
        status, figures, output = run(directory)
        check(f"flat {label}: exit 0", status == 0, output[-300:])
        check(f"flat {label}: crossover 9.641 MHz", close(figures.get("crossover_mhz"), 9.641, 0.005),
              figures.get("crossover_mhz"))
        check(f"flat {label}: -180 deg at 50.0 MHz", close(figures.get("pole_pair_mhz"), 50.0, 0.005),
              figures.get("pole_pair_mhz"))
        unit = flat_expected((9.641e6, 50e6))
        # stage 1 counts its two sources once, 10 nV/rtHz
        check(f"flat {label}: stage 1 over the band, 316.2 uV", close(figures.get("stage1_uv"), 316.2, 0.005),
              figures.get("stage1_uv"))
        check(f"flat {label}: network 632.5 uV", close(figures.get("feedback_uv"), 632.5, 0.005),
              figures.get("feedback_uv"))
        check(f"flat {label}: source resistors under other, 158.1 uV",
              close(figures.get("other_uv"), 158.1, 0.005), figures.get("other_uv"))
        check(f"flat {label}: no share in stage 2", figures.get("stage2_uv") == 0.0, figures.get("stage2_uv"))
        density = math.sqrt(10e-9 ** 2 + 20e-9 ** 2 + 5e-9 ** 2)
        for band, expected in zip(("below_1mhz", "to_crossover", "to_pole_pair", "above_pole_pair"), unit):
            check(f"flat {label}: band {band}", close(figures.get(f"{band}_uv"), density * expected, 0.005),
                  f"{figures.get(band + '_uv')} against {density * expected:.2f}")

    # the circuit deck: kT/C of 1 pF on 1 kOhm, half the power from the source resistor
    directory, ran = run_deck(DECK, scratch / "deck")
    check("deck: ngspice runs", ran)
    write_loop(directory / "loop.dat", three_pole_loop)
    status, figures, output = run(directory)
    check("deck: exit 0", status == 0, output[-300:])
    kt_c = math.sqrt(K_BOLTZMANN * 300.15 / 1e-12)
    corner = 1 / (2 * math.pi * 1e3 * 1e-12)
    bounds = (10.0, 1e6, 9.641e6, 50e6, 1e9)
    fractions = [2 / math.pi * (math.atan(bounds[i + 1] / corner) - math.atan(bounds[i] / corner)) for i in range(4)]
    whole = 1e6 * kt_c * math.sqrt(sum(fractions))
    check("deck: each 4 kOhm resistor gives a quarter of the power",
          close(figures.get("stage1_uv"), whole / 2, 0.01) and close(figures.get("feedback_uv"), whole / 2, 0.01),
          f"{figures.get('stage1_uv')} and {figures.get('feedback_uv')} against {whole / 2:.2f}")
    check("deck: the 2 kOhm source gives half", close(figures.get("other_uv"), whole / math.sqrt(2), 0.01),
          f"{figures.get('other_uv')} against {whole / math.sqrt(2):.2f}")
    for band, fraction in zip(("below_1mhz", "to_crossover", "to_pole_pair", "above_pole_pair"), fractions):
        expected = 1e6 * kt_c * math.sqrt(fraction)
        check(f"deck: band {band}, {expected:.2f} uV", close(figures.get(f"{band}_uv"), expected, 0.01),
              figures.get(f"{band}_uv"))

    # void and garbled inputs
    def void(label, prepare, reason):
        directory = scratch / f"void_{label}"
        directory.mkdir()
        flat_case(directory)
        prepare(directory)
        status, figures, output = run(directory)
        check(f"void {label}: fails", status != 0 and "crossover_mhz" not in figures and reason in output,
              output[-200:])

    def loop_of(gain_of):
        return lambda directory: write_loop(directory / "loop.dat", gain_of)

    def cut_short(directory):
        raw = directory / "split.raw"
        raw.write_bytes(raw.read_bytes()[:900])

    void("no raw file", lambda d: (d / "split.raw").unlink(), "cannot read")
    void("no loop file", lambda d: (d / "loop.dat").unlink(), "loop gain")
    void("no total in the log", lambda d: (d / "run.log").write_text("no figure\n"), "total_uv lines")
    void("raw cut short", cut_short, "ends")
    void("loop table garbled", lambda d: (d / "loop.dat").write_text(" frequency a b\n 1e3 x 0\n"), "loop gain")
    void("loop never crosses", loop_of(lambda f: 0.5 / (1 + 1j * f / 1e3)), "never falls")
    void("loop crosses below 1 MHz", loop_of(lambda f: 1e2 / (1 + 1j * f / 1e3) / (1 + 1j * f / 50e6) ** 2),
         "below the 1 MHz")
    void("phase never reaches -180", loop_of(lambda f: 1e4 / (1 + 1j * f / 1e3)), "never reaches")
    void("integral off the deck's figure", lambda d: flat_case(d, total=100.0), "integrates to")

    def unknown(directory):
        flat_case(directory, extra={"onoise_r.xstray.r1": np.full(161, 1e-9)})

    void("a source in no block", unknown, "no block")

    def lost_share(directory):
        flat_case(directory, spectrum_scale=1.05)

    void("shares short of the total", lost_share, "miss the total")

    # comparator share: a quarter of the latch noise's power, counted a second time
    directory, ran = run_deck(SHARE_DECK, scratch / "share")
    check("share deck: ngspice runs", ran)
    once = None
    for line in (directory / "run.log").read_text().splitlines():
        if line.startswith("once_uv = "):
            once = float(line.split(" = ")[1])
    status, figures, output = run(directory, SHARE)
    check("share deck: exit 0", status == 0 and once is not None, output[-300:])
    if once is not None:
        check("share deck: comparator half the figure in amplitude",
              close(figures.get("comparator_uv"), once / 2, 0.002), f"{figures.get('comparator_uv')} against {once}")
        check("share deck: noise 1.118 times the single sample",
              close(figures.get("noise_uv"), once * math.sqrt(1.25), 0.002), figures.get("noise_uv"))

    def share_void(label, prepare, reason):
        target = scratch / f"share_void_{label}"
        shutil.copytree(directory, target)
        prepare(target)
        status, figures, output = run(target, SHARE)
        check(f"share void {label}: fails", status != 0 and "noise_uv" not in figures and reason in output,
              output[-200:])

    share_void("no raw file", lambda d: (d / "decision.raw").unlink(), "cannot read")
    share_void("no single figure", lambda d: (d / "run.log").write_text("once_uv = 1\nonce_uv = 2\n"), "not one")
    share_void("raw file cut short", lambda d: (d / "decision.raw").write_bytes((d / "decision.raw").read_bytes()[:700]),
               "ends")

    def no_comparator(target):
        raw = target / "decision.raw"
        raw.write_bytes(raw.read_bytes().replace(b"xdut.xcmp.", b"xdut.xcmq."))

    share_void("no comparator in the run", no_comparator, "no share")

# no run folder at all
for script in (SCRIPT, SHARE):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env=environment,
                            cwd=ROOT / "tests/cases")
    check(f"{script.name} with no run folder: fails", result.returncode != 0 and "SIGNOFF_DIR" in result.stdout,
          result.stdout[-200:])

print(f"noise split cases: {checks} checks, {misses} misses")
sys.exit(1 if misses else 0)
