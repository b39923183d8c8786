#!/usr/bin/env python3
"""Model testbench: fit the amplifier model at one corner and compare it with the transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Instances of ip/amp.spice that the model carries in its own equations
COMPENSATION = {"cm1": "XCM1P", "rz1": "XRZ1P", "cm2": "XCM2P", "rz2": "XRZ2P"}
LIFTED = ("XCM1P", "XCM1N", "XCM2P", "XCM2N", "XRZ1P", "XRZ1N", "XRZ2P", "XRZ2N")
BRANCH_NODES = ("z1p", "z1n", "z2p", "z2n")
# Each feedback resistor is a square array of equal units, so one unit has its value.
NETWORK = {"rin": "xrinp_1_1", "rf": "xrfp_1_1"}

NOISE_POINT = 100e3
SWEEP = (5e6, 500e6, 31)            # model's open-loop sweep: first, last, points
SOURCE_RESISTANCE = 50.0
TONE = 100e3
TONE_AMPLITUDE = 0.5                # differential peak of the stretch row's tone, V
CURVE_AGREEMENT = 0.05              # largest relative gap between stage 3's dc slope and its ac gm3


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    sys.exit(1)


def subckt_lines(text, name):
    """The logical lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    inside, body = False, []
    for line in joined:
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        if inside:
            body.append(line)
        if inside and fields[:1] == [".ends"]:
            return body
    raise fit.FitError(f"no subcircuit {name}")


def instance(lines, name):
    for line in lines:
        if line.split()[:1] == [name]:
            return line
    raise fit.FitError(f"no instance {name}")


def open_amplifier(amp_text):
    """ip/amp.spice with its Miller branches taken out and the stage outputs brought to pins."""
    body = subckt_lines(amp_text, "amp")
    kept, lifted = [], 0
    for line in body:
        fields = line.split()
        if fields and fields[0] in LIFTED:
            lifted += 1
            continue
        if fields and fields[0].upper().startswith("C") and any(node in fields[1:3] for node in BRANCH_NODES):
            continue
        kept.append(line)
    if lifted != len(LIFTED):
        raise fit.FitError(f"found {lifted} of the {len(LIFTED)} Miller branch instances in amp")
    kept[0] = kept[0].replace(".subckt amp ", ".subckt amp_open ", 1) + " a1 a2 b1 b2"
    kept[-1] = ".ends amp_open"
    return "* amp with its Miller branches taken out, written by model/bench.py\n" + "\n".join(kept) + "\n"


def parts_deck(amp_text, netlist_text, header, netlist):
    """A deck that drives each compensation and feedback part alone with 1 V ac."""
    amp = subckt_lines(amp_text, "amp")
    network = subckt_lines(netlist_text, "feedback")
    lines = [
        "adc_driver model: compensation and feedback parts alone",
        ".options num_threads=1",
        f".include {header}",
        f".include {netlist}",
    ]
    probes = []
    for label, name in list(COMPENSATION.items()) + list(NETWORK.items()):
        source = amp if name in COMPENSATION.values() else network
        fields = instance(source, name).split()
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        sizes = " ".join(field for field in fields if "=" in field)
        terminals = f"t{label} 0 0" if model.startswith("sky130_fd_pr__res") else f"t{label} 0"
        lines.append(f"X{label} {terminals} {model} {sizes}")
        lines.append(f"v{label} t{label} 0 dc 0 ac 1")
        probes.append(label)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 1 1meg 1meg",
    ]
    for label in probes:
        lines.append(f"let {label} = -i(v{label})")
    columns = " ".join(f"real({label}) imag({label})" for label in probes)
    lines += [f"wrdata parts.dat {columns}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def fill(template, values):
    text = template.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    return text


def ngspice(deck, work):
    log = work / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=open(log, "w"),
                            stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^(Error|ERROR)|singular matrix|simulation\(s\) aborted",
                                           text, re.MULTILINE):
        fail(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    return log


def vvp(work, arguments):
    result = subprocess.run(["vvp", "-n", str(work / "model.vvp")] + arguments, cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        fail(f"the model run failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return result.stdout


def environment():
    """Header, netlist and work folder that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        fail(f"{error.args[0]} is not set")


def fit_model(header, netlist, work):
    """Run the block simulations in work and write the model's parameter file there."""
    amp_text = (ROOT / "ip/amp.spice").read_text()
    netlist_text = Path(netlist).read_text()
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "DIR": work}

    # block simulations
    (work / "amp_open.spice").write_text(open_amplifier(amp_text))
    for name in ("stages", "closed"):
        (work / f"{name}.sp").write_text(fill(ROOT / f"benches/model/{name}.sp", values))
    deck, probes = parts_deck(amp_text, netlist_text, header, netlist)
    (work / "parts.sp").write_text(deck)

    ngspice(work / "stages.sp", work)
    ngspice(work / "closed.sp", work)
    ngspice(work / "parts.sp", work)

    parameters, transistor_ugb = fit_parameters(work, probes)
    with open(work / "model_parameters.txt", "w") as handle:
        handle.write("# fitted by model/bench.py at corner "
                     f"{os.environ.get('SIGNOFF_CORNER', 'unnamed')}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9e}\n")
    return parameters, transistor_ugb


def main(parameters_only):
    header, netlist, work = environment()
    parameters, transistor_ugb = fit_model(header, netlist, work)
    if parameters_only:
        return

    build_model(work)
    model_ugb = model_bandwidth(work)
    thd = model_thd(work, TONE_AMPLITUDE)
    print(f"ugb_transistor_mhz = {transistor_ugb / 1e6:.3f}")
    print(f"ugb_model_mhz = {model_ugb / 1e6:.3f}")
    print(f"ugb_error_pct = {fit.ugb_error_pct(model_ugb, transistor_ugb):.3f}")
    print(f"thd_dbc = {thd:.2f}")


def fit_parameters(work, probes):
    """Model parameters from the block simulations in work, and the transistors' unity-gain bandwidth."""
    stages_log, closed_log = work / "stages.log", work / "closed.log"
    drive = fit.read_columns(work / "drive.dat", ["frequency"] + [f"{part}({name})" for name in
                             ("whole", "input_a", "input_b", "input_o") for part in ("real", "imag")])
    pairs = [row + column for column in fit.NODES for row in fit.NODES]
    nodes = fit.read_columns(work / "nodes.dat", ["frequency"] + [f"{part}({name})" for name in pairs
                             for part in ("real", "imag")])
    noise = fit.read_columns(work / "noise.dat", ["frequency", "inoise_spectrum"])
    transfer = fit.read_columns(work / "transfer.dat", ["v-sweep", "output", "stage_b", "summing"])
    limit_low = fit.read_columns(work / "limit_low.dat", ["v-sweep", "output"], minimum_rows=2)
    limit_high = fit.read_columns(work / "limit_high.dat", ["v-sweep", "output"], minimum_rows=2)
    step = fit.read_columns(work / "step.dat", ["time", "output"])
    parts = fit.read_columns(work / "parts.dat", ["frequency"] + [f"{part}({name})" for name in probes
                             for part in ("real", "imag")], minimum_rows=1)
    operating = fit.read_figures(stages_log, ["out_cm"])
    offsets = fit.read_figures(closed_log, ["offset0", "offset32", "offset63"])

    frequency = drive["frequency"]
    transistor_ugb = fit.crossing(frequency, abs(fit.complex_column(drive, "whole")))
    low, high = transistor_ugb / 10, transistor_ugb * 3

    responses = {node: fit.complex_column(drive, f"input_{node}") for node in fit.NODES}
    impedances = [[fit.complex_column(nodes, row + column) for column in fit.NODES] for row in fit.NODES]
    parameters = fit.stage_network(frequency, responses, impedances, low, high)

    part = {}
    for label in probes:
        part_c, part_r = fit.part_values(parts["frequency"], fit.complex_column(parts, label))
        part[label] = part_c[0] if label.startswith("c") else part_r[0]
        if part[label] <= 0:
            fail(f"{label} of the parts deck is {part[label]:.3g}")
    for label in COMPENSATION:
        parameters[label] = part[label]

    parameters["noise_density"] = fit.density_at(noise["frequency"], noise["inoise_spectrum"], NOISE_POINT)
    parameters["i1max"] = fit.slew_rate(step["time"], step["output"], 1e-9) * parameters["cm1"]
    parameters["trim_unit"] = fit.trim_step(offsets["offset0"], offsets["offset63"])
    parameters["out_cm"] = operating["out_cm"]
    parameters["out_max"], parameters["out_min"] = fit.output_limits(
        limit_low["v-sweep"], limit_low["output"], limit_high["v-sweep"], limit_high["output"])
    parameters["rin"] = part["rin"]
    parameters["rf"] = part["rf"]
    parameters.update(fit.stage3_curve(transfer["stage_b"], transfer["output"], transfer["summing"],
                                       parameters["go"], 1.0 / part["rf"], parameters["gm3"]))
    if abs(parameters["gm3_dc"] / parameters["gm3"] - 1.0) > CURVE_AGREEMENT:
        fail(f"stage 3's dc slope {parameters['gm3_dc']:.4g} S is far from its ac gm3 {parameters['gm3']:.4g} S")
    parameters["rsource"] = SOURCE_RESISTANCE
    return parameters, transistor_ugb


def build_model(work):
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-o", str(work / "model.vvp"),
                            str(ROOT / "model/amp_model.sv"), str(ROOT / "model/model_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog failed: {build.stderr[-400:]}")


def model_bandwidth(work):
    """Unity-gain bandwidth of the model, from its open-loop sweep."""
    common = [f"+model_parameters={work / 'model_parameters.txt'}"]
    sweep = vvp(work, common + ["+mode=openloop", f"+first_hz={SWEEP[0]:.6e}",
                                f"+last_hz={SWEEP[1]:.6e}", f"+points={SWEEP[2]}"])
    model_frequency, model_magnitude = [], []
    for line in sweep.splitlines():
        fields = line.split()
        if fields[:1] == ["gain"]:
            model_frequency.append(float(fields[1]))
            model_magnitude.append(float(fields[2]))
    if len(model_frequency) != SWEEP[2]:
        fail(f"the model sweep gave {len(model_frequency)} of {SWEEP[2]} points")
    return fit.crossing(model_frequency, model_magnitude)


def model_thd(work, amplitude):
    """THD of the model's closed-loop tone at a differential peak amplitude, noise off."""
    record = work / f"tone_{amplitude:g}.dat"
    vvp(work, [f"+model_parameters={work / 'model_parameters.txt'}", "+mode=thd",
               f"+amplitude={amplitude:.6e}", f"+record={record}"])
    tone = fit.read_plain(record, 2)
    return fit.thd_dbc(tone[:, 0] * 1e-9, tone[:, 1], TONE)


if __name__ == "__main__":
    try:
        main("--parameters-only" in sys.argv[1:])
    except fit.FitError as error:
        fail(str(error))
