#!/usr/bin/env python3
"""Input-referred offset against trim code at tt, from the trim_sweep bench."""
import argparse

import figure
from bench_table import read_codes

CODES = 64


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("table")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    table = read_codes(arguments.table, "offset_uv", CODES)
    offset_mv = table["offset_uv"] / 1e3

    drawing, (axes,) = figure.new()
    axes.plot(table["code"], offset_mv, "o-", markersize=3, linewidth=0.8)
    # labels clear of the line, which falls to the right
    for code, shift, align in ((0, (8, 0), "left"), (31, (-8, -10), "right"), (32, (8, 10), "left"), (63, (-8, 0), "right")):
        axes.annotate(f"code {code}, {offset_mv[code]:+.3f} mV", (code, offset_mv[code]), fontsize=8,
                      xytext=shift, textcoords="offset points", ha=align, va="center")
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xlim(-2, CODES + 1)
    axes.set_xticks(range(0, CODES, 8))
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset referred to the input (mV)")
    axes.set_title("Offset added by the trim DAC, inputs at 0.6 V", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.save(drawing, arguments.output,
                f"Corner {arguments.corner}, nominal devices, {figure.SOURCE} (trim_sweep bench)", "plot_trim.py")


if __name__ == "__main__":
    figure.run(main)
