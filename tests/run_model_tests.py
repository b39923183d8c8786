#!/usr/bin/env python3
"""Known-answer runs of the model's fit, its figures and the model itself."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import thd  # noqa: E402

# A network close to the amplifier's at tt, per side
NETWORK = {
    "gm1": -3.66e-4, "gm2": -3.48e-3, "gm3": 1.33e-3,
    "ga": 2.9e-6, "gb": 5.8e-5, "go": 2.4e-5,
    "ca": 1.33e-12, "cb": 4.69e-12, "co": 0.44e-12,
    "cab": 6.0e-14, "cbo": 2.0e-14, "cao": 1.0e-15,
    "tau2": 1.0e-10, "tau3": 3.4e-10, "cin1": 3.1e-13,
    "cm1": 2.47e-12, "rz1": 2338.0, "cm2": 2.61e-12, "rz2": 1206.0,
}
MODEL_FILE = dict(NETWORK, i1max=1.8e-4, noise_density=13e-9, trim_unit=-1.16e-4, out_cm=0.9,
                  out_max=1.72, out_min=-1.72, h2=0.0, h3=0.0, h4=0.0, h5=0.0, h6=0.0, h7=0.0,
                  b_low=-0.3, b_high=0.3, rin=1.0e4, rf=1.0e4, rsource=50.0)


def stage_admittance(values, frequency):
    """Per-side admittance matrix of the uncompensated stages and the drive current."""
    s = 2j * math.pi * frequency
    cab, cbo, cao = values["cab"], values["cbo"], values["cao"]
    y = np.array([
        [values["ga"] + s * (values["ca"] + cab + cao), -s * cab, -s * cao],
        [-values["gm2"] * (1 - s * values["tau2"]) - s * cab, values["gb"] + s * (values["cb"] + cab + cbo), -s * cbo],
        [-s * cao, -values["gm3"] * (1 - s * values["tau3"]) - s * cbo, values["go"] + s * (values["co"] + cbo + cao)],
    ])
    return y, np.array([values["gm1"] + s * values["cin1"], 0, 0])


def closed_loop(values, frequency):
    """The model's gain -1 loop at one frequency: the node voltages per volt of source, and the
    output per ampere pushed into the output node."""
    s = 2j * math.pi * frequency
    load = 1.0 / values["rf"]
    series = values["rin"] + values["rsource"]
    source_share = values["rf"] / (series + values["rf"])
    output_share = series / (series + values["rf"])
    outer = 1.0 / (values["rz1"] + 1.0 / (s * values["cm1"]))
    inner = 1.0 / (values["rz2"] + 1.0 / (s * values["cm2"]))
    cab, cbo, cao = values["cab"], values["cbo"], values["cao"]
    matrix = np.array([
        [values["ga"] + s * (values["ca"] + cab + cao) + outer + inner, -s * cab - inner, -s * cao - outer],
        [-values["gm2"] * (1 - s * values["tau2"]) - s * cab - inner,
         values["gb"] + s * (values["cb"] + cab + cbo) + inner, -s * cbo],
        [-s * cao - outer, -values["gm3"] * (1 - s * values["tau3"]) - s * cbo,
         values["go"] + load + s * (values["co"] + 2e-12 + cbo + cao) + outer],
    ], dtype=complex)
    # The summing node is source_share * source + output_share * vo. Stage 1 sees minus
    # that, and the output's resistor pushes load times that into the output.
    feed = -np.array([values["gm1"] + s * values["cin1"], 0, 0]) + np.array([0, 0, load])
    closed = matrix.copy()
    closed[:, 2] -= feed * output_share
    return np.linalg.solve(closed, feed * source_share), np.linalg.solve(closed, np.array([0, 0, 1.0]))[2]


def write_parameters(path, values):
    with open(path, "w") as handle:
        handle.write("# test parameters\n")
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")


class Crossing(unittest.TestCase):
    def test_single_pole(self):
        # 1e4 / (1 + j f / 5 kHz) crosses 1 at 49.9975 MHz
        frequency = np.logspace(3, 9, 121)
        magnitude = 1e4 / np.sqrt(1 + (frequency / 5e3) ** 2)
        self.assertAlmostEqual(fit.crossing(frequency, magnitude) / 49.9975e6, 1.0, delta=0.005)

    def test_never_falls(self):
        with self.assertRaises(fit.FitError):
            fit.crossing(np.array([1e6, 1e7, 1e8]), np.array([10.0, 5.0, 2.0]))

    def test_error_both_orders(self):
        self.assertAlmostEqual(fit.ugb_error_pct(55e6, 50e6), 10.0)
        self.assertAlmostEqual(fit.ugb_error_pct(45e6, 50e6), 10.0)
        with self.assertRaises(fit.FitError):
            fit.ugb_error_pct(45e6, 0.0)


class Distortion(unittest.TestCase):
    def record(self, periods=4, step=10e-9, hd2=-70.0, hd3=-80.0):
        time = np.arange(int(round(periods / 100e3 / step))) * step
        angle = 2 * math.pi * 100e3 * time
        output = 0.5 * (np.sin(angle) + 10 ** (hd2 / 20) * np.sin(2 * angle + 0.3)
                        + 10 ** (hd3 / 20) * np.sin(3 * angle + 1.1)) + 0.01
        return time, output

    def test_known_thd(self):
        time, output = self.record()
        expected = 10 * math.log10(10 ** (-7.0) + 10 ** (-8.0))
        self.assertAlmostEqual(fit.thd_dbc(time, output, 100e3), expected, delta=0.05)

    def test_third_dominant(self):
        time, output = self.record(hd2=-100.0, hd3=-60.0)
        self.assertAlmostEqual(fit.thd_dbc(time, output, 100e3), -60.0, delta=0.05)

    def test_partial_period(self):
        time, output = self.record()
        with self.assertRaises(fit.FitError):
            fit.thd_dbc(time[:-37], output[:-37], 100e3)

    def test_garbled_record(self):
        with self.assertRaises(fit.FitError):
            fit.read_plain(CASES / "model_tone_garbled.txt", 2)
        with self.assertRaises(fit.FitError):
            fit.read_plain(CASES / "model_tone_absent.txt", 2)

    def test_record_from_file(self):
        table = fit.read_plain(CASES / "model_tone.txt", 2)
        self.assertEqual(table.shape, (4, 2))
        self.assertEqual(list(table[:, 1]), [0.0, 0.5, 0.0, -0.5])


class StageNetwork(unittest.TestCase):
    def test_known_network(self):
        frequency = np.logspace(3, 9, 121)
        impedances = [[np.empty(len(frequency), dtype=complex) for _ in range(3)] for _ in range(3)]
        responses = {node: np.empty(len(frequency), dtype=complex) for node in fit.NODES}
        for k, point in enumerate(frequency):
            y, drive = stage_admittance(NETWORK, point)
            z = 2.0 * np.linalg.inv(y)
            for row in range(3):
                for column in range(3):
                    impedances[row][column][k] = z[row, column]
            voltages = np.linalg.solve(y, drive)
            for index, node in enumerate(fit.NODES):
                responses[node][k] = voltages[index]
        found = fit.stage_network(frequency, responses, impedances, 5e6, 150e6)
        for name, value in found.items():
            self.assertAlmostEqual(value / NETWORK[name], 1.0, delta=0.01, msg=name)

    def test_negative_node(self):
        frequency = np.logspace(3, 9, 61)
        values = dict(NETWORK, cb=-1e-12)
        impedances = [[np.empty(len(frequency), dtype=complex) for _ in range(3)] for _ in range(3)]
        for k, point in enumerate(frequency):
            z = 2.0 * np.linalg.inv(stage_admittance(values, point)[0])
            for row in range(3):
                for column in range(3):
                    impedances[row][column][k] = z[row, column]
        responses = {node: np.ones(len(frequency), dtype=complex) for node in fit.NODES}
        with self.assertRaises(fit.FitError):
            fit.stage_network(frequency, responses, impedances, 5e6, 150e6)


class Curves(unittest.TestCase):
    # i3 = gm3 (u + h2 u^2 + h3 u^3 + h5 u^5 + h7 u^7), u = vb - 2 mV, as a closed-loop dc sweep gives it
    CURVE = {"h2": 0.04, "h3": -0.6, "h4": 0.0, "h5": -20.0, "h6": 0.0, "h7": -2400.0}
    GO, LOAD, GM3, ZERO = 2.6e-5, 2.0e-4, 1.59e-3, 2e-3

    def sweep(self, curve=None):
        curve = curve or self.CURVE
        stage_b = np.linspace(-0.17, 0.17, 13) + self.ZERO
        u = stage_b - self.ZERO
        current = self.GM3 * (u + sum(curve[f"h{power}"] * u ** power for power in range(2, 8)))
        summing = 1.1e-4 - 2e-5 * u
        output = (current - self.LOAD * summing) / (self.GO + self.LOAD)
        return stage_b, output, summing

    def test_stage3_curve(self):
        found = fit.stage3_curve(*self.sweep(), self.GO, self.LOAD, self.GM3)
        self.assertAlmostEqual(found["gm3_dc"] / self.GM3, 1.0, delta=1e-6)
        self.assertAlmostEqual(found["h2"], 0.04, delta=1e-5)
        self.assertAlmostEqual(found["h3"], -0.6, delta=1e-4)
        self.assertAlmostEqual(found["h5"], -20.0, delta=0.01)
        self.assertAlmostEqual(found["h7"], -2400.0, delta=1.0)
        self.assertAlmostEqual(found["b_low"], -0.17, delta=1e-9)
        self.assertAlmostEqual(found["b_high"], 0.17, delta=1e-9)

    def test_stage3_curve_sign(self):
        found = fit.stage3_curve(*self.sweep(dict(self.CURVE, h2=-0.04)), self.GO, self.LOAD, self.GM3)
        self.assertAlmostEqual(found["h2"], -0.04, delta=1e-5)
        with self.assertRaises(fit.FitError):
            fit.stage3_curve(*self.sweep(), self.GO, self.LOAD, -self.GM3)

    def test_stage3_curve_turns_back(self):
        with self.assertRaises(fit.FitError):
            fit.stage3_curve(*self.sweep(dict(self.CURVE, h3=-60.0)), self.GO, self.LOAD, self.GM3)

    def test_stage3_curve_bad_sweep(self):
        stage_b, output, summing = self.sweep()
        with self.assertRaises(fit.FitError):
            fit.stage3_curve(stage_b[:8], output[:8], summing[:8], self.GO, self.LOAD, self.GM3)
        output[4] = float("nan")
        with self.assertRaises(fit.FitError):
            fit.stage3_curve(stage_b, output, summing, self.GO, self.LOAD, self.GM3)

    def test_limits_both_orders(self):
        high, low = fit.output_limits(np.array([-2.0, -1.8]), np.array([1.715, 1.72]),
                                      np.array([1.8, 2.0]), np.array([-1.73, -1.725]))
        self.assertEqual((high, low), (1.72, -1.73))
        high, low = fit.output_limits(np.array([-2.0, -1.8]), np.array([1.72, 1.715]),
                                      np.array([1.8, 2.0]), np.array([-1.725, -1.73]))
        self.assertEqual((high, low), (1.72, -1.73))

    def test_limits_not_reached(self):
        with self.assertRaises(fit.FitError):
            fit.output_limits(np.array([-2.0, -1.8]), np.array([1.9, 1.7]),
                              np.array([1.8, 2.0]), np.array([-1.72, -1.72]))

    def test_slew_falling(self):
        time = np.linspace(0, 100e-9, 2001)
        output = np.clip(1.0 - 2.0e8 * np.maximum(time - 20e-9, 0), -1.0, 1.0)
        self.assertAlmostEqual(fit.slew_rate(time, output, 1e-9) / 2.0e8, 1.0, delta=0.01)

    def test_trim_step(self):
        self.assertAlmostEqual(fit.trim_step(7.33e-3, -7.33e-3), -1.16349e-4, delta=1e-8)
        self.assertAlmostEqual(fit.trim_step(-7.33e-3, 7.33e-3), 1.16349e-4, delta=1e-8)

    def test_density(self):
        frequency = np.array([1e4, 1e5, 1e6])
        density = np.array([30e-9, 13e-9, 12e-9])
        self.assertAlmostEqual(fit.density_at(frequency, density, 1e5), 13e-9)
        with self.assertRaises(fit.FitError):
            fit.density_at(frequency, density, 1e7)


class Files(unittest.TestCase):
    def test_columns(self):
        table = fit.read_columns(CASES / "model_columns.dat", ["frequency", "real(h)"])
        self.assertEqual(list(table["real(h)"]), [2.0, 3.0, 4.0])

    def test_bad_columns(self):
        for name in ("model_columns_garbled.dat", "model_columns_short.dat", "model_tone_absent.txt"):
            with self.assertRaises(fit.FitError, msg=name):
                fit.read_columns(CASES / name, ["frequency", "real(h)"])
        with self.assertRaises(fit.FitError):
            fit.read_columns(CASES / "model_columns.dat", ["frequency", "imag(g)"])

    def test_figures(self):
        found = fit.read_figures(CASES / "model_figures.log", ["offset0", "offset63"])
        self.assertEqual(found, {"offset0": 0.00733, "offset63": -0.00733})
        with self.assertRaises(fit.FitError):
            fit.read_figures(CASES / "model_figures.log", ["offset32"])


class Model(unittest.TestCase):
    """The Icarus model against the closed form of the same node equations."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"),
                                "-o", str(cls.work / "model.vvp"),
                                str(ROOT / "model/amp_model.sv"), str(ROOT / "model/model_tb.sv")],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise RuntimeError(build.stderr)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, values, *arguments):
        path = self.work / "parameters.txt"
        write_parameters(path, values)
        return subprocess.run(["vvp", "-n", str(self.work / "model.vvp"), f"+model_parameters={path}"]
                              + list(arguments), capture_output=True, text=True)

    def test_open_loop_gain(self):
        result = self.run_model(MODEL_FILE, "+mode=openloop", "+first_hz=1e7", "+last_hz=1e8", "+points=3")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        rows = [line.split() for line in result.stdout.splitlines() if line.startswith("gain ")]
        self.assertEqual(len(rows), 3)
        load = 1.0 / (MODEL_FILE["rf"] + MODEL_FILE["rin"] + MODEL_FILE["rsource"])
        for row in rows:
            frequency, magnitude = float(row[1]), float(row[2])
            expected = abs(fit.model_response(MODEL_FILE, [frequency], load, 2e-12)[0])
            self.assertAlmostEqual(magnitude / expected, 1.0, delta=0.01, msg=f"{frequency:.3g} Hz")

    def tone(self, values, amplitude):
        record = self.work / "tone.dat"
        record.unlink(missing_ok=True)
        result = self.run_model(values, "+mode=thd", f"+amplitude={amplitude}", f"+record={record}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return fit.read_plain(record, 2)

    def test_linear_tone(self):
        table = self.tone(MODEL_FILE, 1.0)
        self.assertAlmostEqual(np.ptp(table[:, 1]) / 2, 1.0, delta=0.01)
        self.assertLess(fit.thd_dbc(table[:, 0] * 1e-9, table[:, 1], 100e3), -140.0)

    def test_curve_in_loop(self):
        # A cubic stage-3 curve inside the loop. The third harmonic that the loop lets
        # through is Z(3f) gm3 h3 Vb^3 / 4, with Vb the phasor of vb and Z the output's
        # closed-loop impedance. The curve's own fundamental, 3/4 h3 |Vb|^2 of gm3,
        # makes vb that much larger for the same output.
        values = dict(MODEL_FILE, h3=-1.0)
        table = self.tone(values, 1.0)
        spectrum = np.fft.rfft(table[:, 1]) / (len(table) / 2)
        periods = 4
        found = spectrum[3 * periods] / spectrum[periods] ** 3
        nodes, _ = closed_loop(values, 100e3)
        _, impedance = closed_loop(values, 300e3)
        compression = 1 + 0.75 * values["h3"] * abs(nodes[1]) ** 2
        expected = impedance * values["gm3"] * values["h3"] * (nodes[1] / nodes[2] / compression) ** 3 / 4
        self.assertLess(abs(found / expected - 1), 0.01, f"{found} against {expected}")
        self.assertAlmostEqual(fit.thd_dbc(table[:, 0] * 1e-9, table[:, 1], 100e3),
                               20 * math.log10(abs(expected * spectrum[periods] ** 2)), delta=0.1)

    def test_tone_amplitude_missing(self):
        result = self.run_model(MODEL_FILE, "+mode=thd", f"+record={self.work / 'tone.dat'}")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_parameter(self):
        values = dict(MODEL_FILE)
        del values["cm1"]
        result = self.run_model(values, "+mode=openloop", "+first_hz=1e7", "+last_hz=1e8", "+points=3")
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_parameter(self):
        path = self.work / "garbled.txt"
        write_parameters(path, MODEL_FILE)
        with open(path, "a") as handle:
            handle.write("gm1 fast\n")
        result = subprocess.run(["vvp", "-n", str(self.work / "model.vvp"), f"+model_parameters={path}",
                                 "+mode=openloop", "+first_hz=1e7", "+last_hz=1e8", "+points=3"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class ThdBench(unittest.TestCase):
    def write_record(self, path, hd3=-90.0, floor_hd3=-200.0, step=10e-9, periods=2, extra=1):
        time = 10e-6 + np.arange(int(round(periods / 100e3 / step)) + extra) * step
        angle = 2 * math.pi * 100e3 * time
        output = np.sin(angle) + 10 ** (hd3 / 20) * np.sin(3 * angle + 0.4)
        floor = np.sin(angle + 0.01) + 10 ** (floor_hd3 / 20) * np.sin(3 * angle)
        with open(path, "w") as handle:
            handle.write(" time output floor\n")
            for row in zip(time, output, floor):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")

    def test_record(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.dat"
            self.write_record(path, hd3=-89.0, floor_hd3=-150.0)
            driver, floor = thd.record_thd(path)
        self.assertAlmostEqual(driver, -89.0, delta=0.05)
        self.assertAlmostEqual(floor, -150.0, delta=0.5)

    def test_record_partial(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.dat"
            self.write_record(path, extra=-37)
            with self.assertRaises(fit.FitError):
                thd.record_thd(path)

    def test_bad_records(self):
        for name in ("thd_record_garbled.dat", "thd_record_no_floor.dat", "thd_record_absent.dat"):
            with self.assertRaises(fit.FitError, msg=name):
                thd.record_thd(CASES / name)

    def test_comparison_both_orders(self):
        first = thd.comparison(-86.0, -89.5, -150.0)
        second = thd.comparison(-89.5, -86.0, -150.0)
        self.assertAlmostEqual(first["difference_db"], 3.5)
        self.assertAlmostEqual(second["difference_db"], 3.5)
        self.assertAlmostEqual(first["floor_margin_db"], 60.5)
        self.assertAlmostEqual(second["floor_margin_db"], 64.0)
        # a floor above the driver's figure leaves a negative margin, which the row fails
        self.assertAlmostEqual(thd.comparison(-90.0, -100.0, -95.0)["floor_margin_db"], -5.0)
        with self.assertRaises(fit.FitError):
            thd.comparison(-90.0, float("nan"), -150.0)

    def test_kit_cells(self):
        library = CASES / "thd_kit.spice"
        text = thd.kit_cells(library, ["sky130_fd_sc_hd__buf_2"])
        self.assertTrue(text.startswith(".subckt sky130_fd_sc_hd__buf_2 "))
        self.assertTrue(text.rstrip().endswith(".ends"))
        self.assertNotIn("inv_2", text)
        with self.assertRaises(fit.FitError):
            thd.kit_cells(library, ["sky130_fd_sc_hd__buf_4"])

    def test_deck_filled(self):
        deck = thd.transistor_deck("header.spice", "cells.spice", "kit.spice", Path("/tmp/run"), 1.0)
        self.assertNotIn("@", deck)
        self.assertIn("sin(0.6 0.5 100k)", deck)
        self.assertIn("sin(0.6 -0.5 100k)", deck)
        self.assertIn("tran 1e-08 3e-05 1e-05 1e-08", deck)


if __name__ == "__main__":
    unittest.main(verbosity=1)
