#!/usr/bin/env python3
"""Trim yield: the fraction of parts within the offset limit after the six-step trim search with noisy decisions."""
import argparse
import math
import sys

import numpy

BITS = 6
MID_CODE = 32
SAMPLES = 200000
SEED = 1


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def not_negative(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text} is not a number at or above zero")
    return value


def trim(offset, noise, step, generator):
    """Final codes of the controller's search for each offset, all in uV at the amplifier input.

    Code k corrects (2k - 63) units of half a step. While the search runs, the search cell takes
    one more unit off, so trial code t is judged at the midpoint between codes t - 1 and t, and
    the bit on trial is kept when the offset left there reads positive.
    """
    unit = step / 2
    code = numpy.full(offset.shape, MID_CODE)
    for bit in range(BITS - 1, -1, -1):
        left = offset - (2 * code - 64) * unit + generator.normal(0.0, noise, offset.shape)
        code = numpy.where(left > 0, code, code - (1 << bit))
        if bit > 0:
            code = code + (1 << (bit - 1))
    return code


def trim_yield(noise, sigma, step, limit, samples=SAMPLES, seed=SEED):
    generator = numpy.random.default_rng(seed)
    offset = generator.normal(0.0, sigma, samples)
    code = trim(offset, noise, step, generator)
    after = offset - (2 * code - 63) * step / 2
    return numpy.count_nonzero(numpy.abs(after) <= limit) / samples


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("noise", type=not_negative, help="decision noise, uV rms at the amplifier input")
    parser.add_argument("sigma", type=positive, help="pre-trim offset sigma, uV")
    parser.add_argument("step", type=positive, help="trim step (one code), uV")
    parser.add_argument("--limit", type=positive, default=250.0, help="offset limit after trim, uV (default 250)")
    args = parser.parse_args()

    result = trim_yield(args.noise, args.sigma, args.step, args.limit)
    print(f"decision_noise_uv = {args.noise:g}")
    print(f"pre_trim_sigma_uv = {args.sigma:g}")
    print(f"trim_step_uv = {args.step:g}")
    print(f"limit_uv = {args.limit:g}")
    print(f"samples = {SAMPLES}")
    print(f"seed = {SEED}")
    print(f"yield = {result:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
