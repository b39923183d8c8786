"""Model parameters of the adc_driver amplifier from its block simulations."""

import math
import sys
from pathlib import Path

import numpy as np

# ngspice tables have one reader, the datasheet plots' own
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches/datasheet"))
from bench_table import TableError, read_table  # noqa: E402


class FitError(Exception):
    pass


# Data files

def read_columns(path, names, minimum_rows=3):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        return read_table(path, names, min_rows=minimum_rows)
    except TableError as error:
        raise FitError(str(error)) from error


def read_plain(path, columns, minimum_rows=3):
    """A headerless table of numbers, as the model testbench writes it."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if len(rows) < minimum_rows:
        raise FitError(f"{path} has {len(rows)} rows, fewer than {minimum_rows}")
    try:
        table = np.array([[float(field) for field in row] for row in rows if len(row) == columns])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from error
    if table.shape != (len(rows), columns) or not np.all(np.isfinite(table)):
        raise FitError(f"{path} is not a table of {columns} finite columns")
    return table


def complex_column(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


def read_figures(path, names):
    """Values echoed as 'name = number' in an ngspice log."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 3 and fields[1] == "=" and fields[0] in names:
                    try:
                        found[fields[0]] = float(fields[2])
                    except ValueError as error:
                        raise FitError(f"{path}: {line.strip()} is no number") from error
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise FitError(f"{path} gives no {', '.join(missing)}")
    return found


# Stages

NODES = "abo"


def capacitance(frequency, admittance, low, high):
    """Least-squares C of Im(Y) = 2 pi f C between two frequencies."""
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 3:
        raise FitError(f"fewer than three points between {low:.3g} and {high:.3g} Hz")
    omega = 2 * math.pi * frequency[band]
    return float(np.sum(omega * admittance[band].imag) / np.sum(omega ** 2))


def admittance_matrices(impedances):
    """Per-side nodal admittance matrices from the differential impedance matrices.

    impedances[row][column] is the differential voltage at node row for a
    differential test current of 1 A into node column, one value per frequency.
    A test current flows into one side and out of the other, so the per-side
    admittance is twice the inverse of the differential impedance.
    """
    points = len(impedances[0][0])
    z = np.empty((points, 3, 3), dtype=complex)
    for row in range(3):
        for column in range(3):
            z[:, row, column] = impedances[row][column]
    try:
        return 2.0 * np.linalg.inv(z)
    except np.linalg.LinAlgError as error:
        raise FitError("the impedance matrix of the stage outputs is singular") from error


def stage_network(frequency, responses, impedances, low, high):
    """Transconductances, conductances and capacitances of the uncompensated stages.

    responses are the three node voltages per volt of differential input. The
    admittance matrix gives each node's conductance and capacitance to ground,
    the feedback capacitances between nodes (cab across stage 2, cbo across
    stage 3, cao from stage 1's output to the output), the transconductances of
    stages 2 and 3, and their delays (tau2, tau3), which show as the part of
    the forward capacitance that the feedback capacitance does not explain.
    The current that the measured node voltages need at node a gives stage 1's
    transconductance and the input pair's feedthrough capacitance (cin1).
    Conductances and transconductances are read at the lowest frequency,
    capacitances and delays over the band low to high.
    """
    y = admittance_matrices(impedances)
    a, b, o = 0, 1, 2

    def susceptance(values):
        return capacitance(frequency, values, low, high)

    values = {
        "cab": -susceptance(y[:, a, b]),
        "cbo": -susceptance(y[:, b, o]),
        "cao": -susceptance(y[:, a, o]),
    }
    values["ca"] = susceptance(y[:, a, a]) - values["cab"] - values["cao"]
    values["cb"] = susceptance(y[:, b, b]) - values["cab"] - values["cbo"]
    values["co"] = susceptance(y[:, o, o]) - values["cbo"] - values["cao"]
    values["ga"] = float(y[0, a, a].real)
    values["gb"] = float(y[0, b, b].real)
    values["go"] = float(y[0, o, o].real)
    values["gm2"] = float(-y[0, b, a].real)
    values["gm3"] = float(-y[0, o, b].real)
    values["tau2"] = (susceptance(y[:, b, a]) + values["cab"]) / values["gm2"]
    values["tau3"] = (susceptance(y[:, o, b]) + values["cbo"]) / values["gm3"]

    voltages = np.stack([responses[node] for node in NODES], axis=1)
    currents = np.einsum("kij,kj->ki", y, voltages)
    values["gm1"] = float(currents[0, a].real)
    values["cin1"] = susceptance(currents[:, a])

    for name in ("ca", "cb", "co", "ga", "gb", "go"):
        if values[name] <= 0:
            raise FitError(f"{name} of the stage network is {values[name]:.3g}")
    return values


def model_response(values, frequency, load_conductance, load_capacitance):
    """Small-signal gain of the model's node equations, output over differential input."""
    gain = []
    for point in frequency:
        s = 2j * math.pi * point
        outer = 1.0 / (values["rz1"] + 1.0 / (s * values["cm1"]))
        inner = 1.0 / (values["rz2"] + 1.0 / (s * values["cm2"]))
        cab, cbo, cao = values["cab"], values["cbo"], values["cao"]
        matrix = np.array([
            [values["ga"] + s * (values["ca"] + cab + cao) + outer + inner, -s * cab - inner, -s * cao - outer],
            [-values["gm2"] * (1 - s * values["tau2"]) - s * cab - inner,
             values["gb"] + s * (values["cb"] + cab + cbo) + inner, -s * cbo],
            [-s * cao - outer, -values["gm3"] * (1 - s * values["tau3"]) - s * cbo,
             values["go"] + load_conductance + s * (values["co"] + load_capacitance + cbo + cao) + outer],
        ], dtype=complex)
        drive = np.array([values["gm1"] + s * values["cin1"], 0, 0], dtype=complex)
        gain.append(np.linalg.solve(matrix, drive)[2])
    return np.array(gain)


def crossing(frequency, magnitude):
    """First fall of a magnitude through 1, interpolated on log scales."""
    for i in range(1, len(frequency)):
        if magnitude[i - 1] >= 1.0 > magnitude[i]:
            f0, f1 = math.log(frequency[i - 1]), math.log(frequency[i])
            m0, m1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
            return math.exp(f0 + (0.0 - m0) * (f1 - f0) / (m1 - m0))
    raise FitError("the gain never falls through 1")


def density_at(frequency, density, point):
    """Log-log interpolation of a spectral density at one frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise FitError(f"{point:.3g} Hz lies outside the noise sweep")
    value = np.interp(math.log(point), np.log(frequency), np.log(density))
    return float(math.exp(value))


# Compensation parts

def part_values(frequency, current):
    """Capacitance and resistance of a two-terminal part driven by 1 V ac."""
    admittance = current
    omega = 2 * math.pi * frequency
    return admittance.imag / omega, (1.0 / admittance).real


# Stage-3 curve

CURVE_DEGREE = 7


def stage3_curve(stage_b, output, summing, go, load, gm3, degree=CURVE_DEGREE):
    """Stage 3's current against its input, from the closed loop's dc sweep.

    At dc the stage-3 current balances the output node, so i3 = (go + load) vo
    + load vs, with vs the amplifier's differential input (each output's
    feedback resistor ends at -vs). A polynomial of i3 in vb is taken about
    the point where i3 is zero and scaled by its own slope, which gives
    i3 = gm3 (u + h2 u^2 + ... + h7 u^7) with u the stage-3 input from that
    point. b_low and b_high bound u to the swept range.
    """
    stage_b, output, summing = (np.asarray(column, dtype=float) for column in (stage_b, output, summing))
    if not (len(stage_b) == len(output) == len(summing)) or len(stage_b) < degree + 4:
        raise FitError(f"the stage-3 curve needs at least {degree + 4} points, got {len(stage_b)}")
    if not all(np.all(np.isfinite(column)) for column in (stage_b, output, summing)):
        raise FitError("the stage-3 curve holds a value that is not a number")
    if go <= 0 or load < 0 or gm3 == 0:
        raise FitError("the output node's conductances do not allow a stage-3 curve")
    current = (go + load) * output + load * summing

    scale = float(np.max(np.abs(stage_b)))
    if scale == 0:
        raise FitError("the stage-3 input does not move over the sweep")
    curve = np.polynomial.Polynomial.fit(stage_b / scale, current, degree).convert()

    # the point of zero current, by Newton steps from zero input
    zero = 0.0
    for _ in range(50):
        slope = curve.deriv()(zero)
        if slope == 0:
            break
        zero -= curve(zero) / slope
    if not abs(zero) < 1.0 or abs(curve(zero)) > 1e-9 * float(np.max(np.abs(current))):
        raise FitError("the stage-3 current has no zero inside the sweep")

    shifted = curve(np.polynomial.Polynomial([zero, 1.0])).coef
    shifted = np.concatenate([shifted, np.zeros(degree + 1 - len(shifted))])
    slope = shifted[1]
    if slope == 0 or slope * gm3 < 0:
        raise FitError("the stage-3 curve has no slope of the transconductance's sign at its zero")
    values = {f"h{power}": float(shifted[power] / slope / scale ** (power - 1)) for power in range(2, degree + 1)}
    values["b_low"] = float(stage_b.min() - zero * scale)
    values["b_high"] = float(stage_b.max() - zero * scale)
    values["gm3_dc"] = float(slope / scale)

    # a curve that turns back inside the sweep would make the output two-valued
    inside = np.linspace(stage_b.min(), stage_b.max(), 401) / scale
    if np.any(curve.deriv()(inside) * slope <= 0):
        raise FitError("the stage-3 curve is not monotonic over the sweep")
    return values


def output_limits(low_input, low_output, high_input, high_output):
    """Differential swing limits, from two points at each end of the input range.

    The output must have flattened there (a slope under 0.05 against a gain of 1).
    """
    for inputs, outputs in ((low_input, low_output), (high_input, high_output)):
        if len(inputs) != 2 or inputs[1] == inputs[0]:
            raise FitError("an output limit needs two distinct input points")
        slope = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
        if abs(slope) > 0.05:
            raise FitError(f"the output has not reached its limit (slope {slope:.3f})")
    ends = [float(value) for value in np.concatenate([low_output, high_output])]
    return max(ends), min(ends)


def slew_rate(time, output, window):
    """Largest slope of a step response over a sliding window, V/s."""
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise FitError("the step response has no rising time axis")
    uniform = np.arange(time[0], time[-1], window / 10.0)
    resampled = np.interp(uniform, time, output)
    span = 10
    if len(resampled) <= span:
        raise FitError("the step response is shorter than the slope window")
    slopes = (resampled[span:] - resampled[:-span]) / (uniform[span:] - uniform[:-span])
    return float(np.max(np.abs(slopes)))


def trim_step(offset_low, offset_high):
    """Half the input-referred step of the offset-binary trim, from codes 0 and 63."""
    return (offset_high - offset_low) / 126.0


# Model figures

def ugb_error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise FitError("a unity-gain bandwidth is not positive")
    return 100.0 * abs(model - transistors) / transistors


def thd_dbc(time, output, frequency, harmonics=9):
    """THD of a record of whole periods, from the bins of its harmonics."""
    if len(time) < 64:
        raise FitError("the record is too short for a THD")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise FitError("the record is not evenly sampled")
    duration = (time[-1] - time[0]) + step.mean()
    periods = duration * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise FitError(f"the record holds {periods:.6f} periods, not a whole number")
    periods = int(round(periods))
    if harmonics * periods >= len(output) // 2:
        raise FitError("the record is sampled too slowly for its harmonics")

    spectrum = np.abs(np.fft.rfft(output - output.mean()))
    fundamental = spectrum[periods]
    distortion = sum(spectrum[order * periods] ** 2 for order in range(2, harmonics + 1))
    if fundamental <= 0:
        raise FitError("the record has no fundamental")
    return 10 * math.log10(distortion / fundamental ** 2)
