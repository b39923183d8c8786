#!/usr/bin/env python3
"""Settling of the differential output after a 1 V step at tt, from the settle bench."""
import argparse

import figure
from bench_table import read_table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", metavar="LOAD=FILE")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    steps = []
    for run in arguments.runs:
        load, _, path = run.partition("=")
        steps.append((load, read_table(path, ["time", "vout", "band_high", "band_low"], increasing="time")))

    drawing, (step_axes, error_axes) = figure.new(rows=2)
    for load, table in steps:
        time_ns = table["time"] * 1e9
        final = (table["band_high"] + table["band_low"]) / 2
        line, = step_axes.plot(time_ns, table["vout"], linewidth=1.2, label=f"{load.removesuffix('p')} pF on each output")
        error_axes.plot(time_ns, (table["vout"] - final) * 1e3, color=line.get_color(), linewidth=1.2)
        for edge in ("band_high", "band_low"):
            error_axes.plot(time_ns, (table[edge] - final) * 1e3, color=line.get_color(), linewidth=0.8, linestyle="--")

    step_axes.set_ylabel("vout (V)")
    step_axes.set_title("Differential output after a 1 V step at 200 ns, dashed lines the 0.1 % band", fontsize=10)
    step_axes.legend(fontsize=8, loc="lower right")
    step_axes.grid(True, linewidth=0.3)
    error_axes.set_ylabel("vout minus final (mV)")
    error_axes.set_ylim(-5, 5)
    error_axes.set_xlabel("time (ns)")
    error_axes.set_xlim(150, 600)
    error_axes.grid(True, linewidth=0.3)
    figure.save(drawing, arguments.output,
                f"Corner {arguments.corner}, nominal devices, {figure.SOURCE} (settle bench)", "plot_settle.py")


if __name__ == "__main__":
    figure.run(main)
