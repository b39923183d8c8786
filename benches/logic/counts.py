#!/usr/bin/env python3
"""Reads one count from a bench log and prints it as a figure."""

import re
import sys


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    sys.exit(1)


def read_count(path, name):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    # Any line that starts with the name and an equals sign claims to be the
    # count, so a malformed one is an error rather than skipped.
    claims = [line for line in lines if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not claims:
        fail(f"{path} has no {name} count")
    if len(claims) > 1:
        fail(f"{path} has {len(claims)} {name} counts")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", claims[0].strip())
    if not match:
        fail(f"{path} has an unreadable {name} count: {claims[0].strip()}")
    return int(match.group(1))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: counts.py LOG NAME")
    print(f"{sys.argv[2]} = {read_count(sys.argv[1], sys.argv[2])}")
