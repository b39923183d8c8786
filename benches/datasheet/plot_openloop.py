#!/usr/bin/env python3
"""Open-loop gain and phase of the amplifier at the sign-off corners, from the openloop bench."""
import argparse

import figure
from bench_table import at_row, falling_crossing, read_table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FILE")
    arguments = parser.parse_args()

    # read every corner before drawing any
    curves = []
    for run in arguments.runs:
        corner, _, path = run.partition("=")
        table = read_table(path, ["frequency", "gain", "phase"], increasing="frequency")
        ugb, row = falling_crossing(table["frequency"], table["gain"])
        curves.append((corner, table, ugb, at_row(table["phase"], row)))

    drawing, (gain_axes, phase_axes) = figure.new(rows=2)
    for corner, table, ugb, phase in curves:
        label = f"{corner}, {ugb / 1e6:.1f} MHz, {phase:.0f} deg at 0 dB"
        line, = gain_axes.semilogx(table["frequency"], table["gain"], label=label, linewidth=1.2)
        phase_axes.semilogx(table["frequency"], table["phase"], color=line.get_color(), linewidth=1.2)
        gain_axes.plot(ugb, 0, "o", color=line.get_color(), markersize=4)
        phase_axes.plot(ugb, phase, "o", color=line.get_color(), markersize=4)

    gain_axes.axhline(0, color="0.4", linewidth=0.8)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_ylim(-40, 120)
    gain_axes.legend(fontsize=8, loc="lower left")
    gain_axes.grid(True, which="both", linewidth=0.3)
    gain_axes.set_title("Open-loop gain and phase, feedback network and 2 pF as load", fontsize=10)
    phase_axes.axhline(-180, color="0.4", linewidth=0.8)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_ylim(-360, 20)
    phase_axes.set_yticks(range(-360, 1, 90))
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(1, 1e9)
    phase_axes.grid(True, which="both", linewidth=0.3)
    figure.save(drawing, arguments.output,
                f"Corners {', '.join(curve[0] for curve in curves)}, nominal devices, {figure.SOURCE} (openloop bench)",
                "plot_openloop.py")


if __name__ == "__main__":
    figure.run(main)
