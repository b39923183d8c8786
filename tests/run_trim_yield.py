#!/usr/bin/env python3
"""Known-answer runs of the trim yield script."""
import math
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/datasheet/trim_yield.py"
sys.path.insert(0, str(ROOT / "benches/datasheet"))

from trim_yield import SAMPLES, trim  # noqa: E402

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


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures


def normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


# single offsets, noiseless, step 200 uV (codes at odd multiples of 100 uV)
offsets = numpy.array([30.0, -30.0, 250.0, -250.0, 6400.0, -7000.0, 180.0, 220.0])
expected = numpy.array([32, 31, 33, 30, 63, 0, 32, 33])
codes = trim(offsets, 0.0, 200.0, numpy.random.default_rng(1))
check("nearest code for offsets of both signs and beyond the span", numpy.array_equal(codes, expected),
      f"codes {codes.tolist()}, expected {expected.tolist()}")

# noiseless, every part inside the span, limit above half a step
status, figures = run("0", "730", "230")
check("noiseless trim at a limit above half a step keeps every part",
      status == 0 and figures.get("yield") == 1.0, f"exit {status}, {figures}")
check("step, sigmas and limit are printed as given",
      figures.get("trim_step_uv") == 230 and figures.get("pre_trim_sigma_uv") == 730
      and figures.get("decision_noise_uv") == 0 and figures.get("limit_uv") == 250, f"{figures}")

# noiseless, limit of 80 uV below half of a 230 uV step: sum over the codes of the Gaussian's
# mass within 80 uV of each
unit = 115.0
known = sum(normal_cdf(((2 * k - 63) * unit + 80) / 730) - normal_cdf(((2 * k - 63) * unit - 80) / 730)
            for k in range(64))
status, figures = run("0", "730", "230", "--limit", "80")
spread = 4 * math.sqrt(known * (1 - known) / SAMPLES)
check("noiseless trim at a limit below half a step gives the Gaussian fraction",
      status == 0 and abs(figures.get("yield", -1) - known) < spread,
      f"exit {status}, yield {figures.get('yield')}, expected {known:.4f}")

# decision noise far above the step leaves codes at random
status, figures = run("20000", "730", "230")
check("noise far above the step gives a low yield", status == 0 and figures.get("yield", 1) < 0.1,
      f"exit {status}, {figures}")

# more noise never helps, and a fixed seed repeats
_, low = run("30", "730", "230")
_, high = run("150", "730", "230")
_, again = run("150", "730", "230")
check("yield falls with decision noise", low.get("yield", 0) > high.get("yield", 1), f"{low} {high}")
check("a fixed seed repeats its yield", high.get("yield") == again.get("yield"), f"{high} {again}")

# missing or garbled arguments
for arguments in [("730", "230"), (), ("abc", "730", "230"), ("30", "-730", "230"), ("30", "730", "0"),
                  ("nan", "730", "230"), ("30", "730", "inf"), ("30", "730", "230", "--limit", "x")]:
    status, figures = run(*arguments)
    check(f"arguments {' '.join(arguments) or '(none)'} are refused", status != 0 and "yield" not in figures,
          f"exit {status}")

print(f"trim yield checks: {checks}, misses: {misses}")
sys.exit(1 if misses else 0)
