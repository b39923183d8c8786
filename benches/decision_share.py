#!/usr/bin/env python3
"""Decision noise with the comparator's own share counted at sample and again at strobe."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from noise_split import SplitError, device_path, leaves, read_figure, read_raw, run_folder  # noqa: E402

COMPARATOR = "xdut.xcmp."


def comparator_fraction(path):
    """The comparator's share of the integrated latch noise, in power."""
    names, values = read_integrated(path)
    column = {name: index for index, name in enumerate(names)}
    if "onoise_total" not in column:
        raise SplitError(f"{path} has no onoise_total")
    total = values[column["onoise_total"]] ** 2
    sources = [name for name in leaves(names) if name.startswith("onoise_total") and name != "onoise_total"]
    if not sources:
        raise SplitError(f"{path} holds no device's share; run the noise with a summary every point")
    own = sum(values[column[name]] ** 2 for name in sources if device_path(name, "onoise_total").startswith(COMPARATOR))
    summed = sum(values[column[name]] ** 2 for name in sources)
    if total <= 0 or abs(summed - total) > 1e-3 * total:
        raise SplitError(f"the devices' shares give {summed:.3g} V^2 against a total of {total:.3g} V^2")
    if own <= 0:
        raise SplitError(f"no share of the latch noise comes from {COMPARATOR}")
    return own / total


def read_integrated(path):
    """An integrated noise plot: one point of each vector."""
    names, values = read_raw(path, minimum_points=1)
    return names, values[:, 0]


def main():
    try:
        directory = run_folder()
        once = read_figure(directory / "run.log", "once_uv")
        fraction = comparator_fraction(directory / "decision.raw")
    except SplitError as error:
        print(f"Error: {error}")
        return 1
    comparator = once * math.sqrt(fraction)
    print(f"comparator_uv = {comparator:.3f}")
    print(f"noise_uv = {math.sqrt(once ** 2 + comparator ** 2):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
