#!/usr/bin/env python3
"""Noise spectra of the amplifier and of the closed-loop driver at tt, from the noise_sweep bench."""
import argparse

from matplotlib import ticker

import figure
from bench_table import read_table, value_at

MARK_HZ = 100e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("table")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    table = read_table(arguments.table, ["frequency", "amp_nv", "closed_loop_nv"], increasing="frequency")
    curves = [("amp_nv", "amplifier, output noise over the noise gain of 2"),
              ("closed_loop_nv", "closed-loop driver at its output, resistors included")]
    marks = {name: value_at(table["frequency"], table[name], MARK_HZ) for name, _ in curves}

    drawing, (axes,) = figure.new()
    for name, label in curves:
        line, = axes.loglog(table["frequency"], table[name], linewidth=1.2,
                            label=f"{label}, {marks[name]:.1f} nV/rtHz at 100 kHz")
        axes.plot(MARK_HZ, marks[name], "o", color=line.get_color(), markersize=5)
    axes.axvline(MARK_HZ, color="0.4", linewidth=0.8)
    axes.set_xlim(10, 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_yticks([1, 2, 5, 10, 20, 50, 100, 200, 500])
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_title("Differential noise density, trim at mid-code", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, which="both", linewidth=0.3)
    figure.save(drawing, arguments.output,
                f"Corner {arguments.corner}, nominal devices, {figure.SOURCE} (noise_sweep bench)", "plot_noise.py")


if __name__ == "__main__":
    figure.run(main)
