#!/usr/bin/env python3
"""THD bench: the fitted model's tone against a transistor transient of the whole driver, at one corner."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

AMPLITUDE = 1.0                     # differential peak at the source, V (2 Vpp)
# A 10 ns step gives the driver's THD to 0.01 dB of a 2.5 ns step at ss_cold, for a third of the CPU.
STEP = 10e-9                        # largest time step, and the record's sample spacing, s
SETTLE_PERIODS = 1
RECORD_PERIODS = 2
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)


def kit_cells(library, names):
    """The kit's own subcircuits that adc_driver uses, cut from its library netlist."""
    try:
        text = Path(library).read_text(errors="replace")
    except OSError as error:
        raise fit.FitError(f"cannot read the kit's cell netlist: {error}") from error
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise fit.FitError(f"{library} has no subcircuit {name}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def transistor_deck(header, netlist, kit, work, amplitude):
    period = 1.0 / bench.TONE
    values = {
        "HEADER": header, "NETLIST": netlist, "KIT": kit, "ROOT": ROOT, "DIR": work,
        "PEAK": f"{amplitude / 2:.6g}", "STEP": f"{STEP:.6g}",
        "START": f"{SETTLE_PERIODS * period:.6g}",
        "STOP": f"{(SETTLE_PERIODS + RECORD_PERIODS) * period:.6g}",
    }
    return bench.fill(ROOT / "benches/thd.sp", values)


def record_thd(path, periods=RECORD_PERIODS):
    """THD of the driver's output and of the floor network's, from the transient's record.

    The record runs from the first sample to the stop time inclusive, so its last
    sample repeats the phase of the first and is left out.
    """
    table = fit.read_columns(path, ["time", "output", "floor"])
    time = table["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise fit.FitError(f"{path}: the time axis does not rise")
    step = float(np.mean(np.diff(time)))
    whole = int(round(periods / bench.TONE / step))
    if len(time) != whole + 1:
        raise fit.FitError(f"{path}: {len(time)} samples where {periods} periods need {whole + 1}")
    keep = slice(0, whole)
    return (fit.thd_dbc(time[keep], table["output"][keep], bench.TONE),
            fit.thd_dbc(time[keep], table["floor"][keep], bench.TONE))


def comparison(model, transistor, floor):
    """The row figures: the model's distance from the transistors, and the floor's margin below them."""
    for value in (model, transistor, floor):
        if not np.isfinite(value):
            raise fit.FitError("a THD figure is not a number")
    return {"difference_db": abs(model - transistor), "floor_margin_db": transistor - floor}


def main():
    header, netlist, work = bench.environment()
    if "PDK_ROOT" not in os.environ:
        bench.fail("PDK_ROOT is not set")
    kit = work / "kit_cells.spice"
    kit.write_text(kit_cells(Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY, KIT_CELLS))

    bench.fit_model(header, netlist, work)
    bench.build_model(work)
    thd_model = bench.model_thd(work, AMPLITUDE)

    deck = work / "thd.sp"
    deck.write_text(transistor_deck(header, netlist, kit, work, AMPLITUDE))
    bench.ngspice(deck, work)
    thd_transistor, thd_floor = record_thd(work / "thd_record.dat")

    figures = comparison(thd_model, thd_transistor, thd_floor)
    print(f"thd_model_dbc = {thd_model:.2f}")
    print(f"thd_transistor_dbc = {thd_transistor:.2f}")
    print(f"difference_db = {figures['difference_db']:.2f}")
    print(f"floor_dbc = {thd_floor:.2f}")
    print(f"floor_margin_db = {figures['floor_margin_db']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except fit.FitError as error:
        bench.fail(str(error))
