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
                  out_max=1.72, out_min=-1.72, k2=0.0, k3=-0.011, k4=0.0, k5=-0.014,
                  rin=1.0e4, rf=1.0e4, rsource=50.0)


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
    def test_polynomial(self):
        # output = x - 0.02 x^3 + 0.005 x^2 with x = -650 va
        stage_a = np.linspace(-1.4e-3, 1.4e-3, 13)
        linear = -650.0 * stage_a
        output = linear + 0.005 * linear ** 2 - 0.02 * linear ** 3
        found = fit.output_polynomial(output, stage_a, 1.0)
        self.assertAlmostEqual(found["k2"], 0.005, delta=1e-5)
        self.assertAlmostEqual(found["k3"], -0.02, delta=1e-5)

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

    def test_tone(self):
        record = self.work / "tone.dat"
        result = self.run_model(MODEL_FILE, "+mode=thd", f"+record={record}")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        table = fit.read_plain(record, 2)
        self.assertAlmostEqual(np.ptp(table[:, 1]) / 2, 0.5, delta=0.005)
        self.assertLess(fit.thd_dbc(table[:, 0] * 1e-9, table[:, 1], 100e3), -60.0)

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


if __name__ == "__main__":
    unittest.main(verbosity=1)
