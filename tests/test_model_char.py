import math
import subprocess
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dc_codes_bench  # noqa: E402
import model_char  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def synthetic_steps(unit=0.0145, slope=0.002, coupling=0.008):
    """Steps of the weight frames for plates whose weight grows with level by 'slope' per volt."""
    steps = []
    for level_p, level_n, order in model_char.WEIGHT_FRAMES:
        plates = {"p": level_p, "n": level_n}
        for side, group in order:
            reference = 0.6 if group >= 4 else 0.6 / 2 ** (4 - group)
            nominal = unit * model_char.UNITS[group] * reference
            step = nominal * (1 + slope * (plates[side] - nominal / 2 - 0.8))
            mid = plates[side] - step / 2
            plates[side] -= step
            steps.append((side, group, step, reference, mid, coupling * step))
    return steps


class Weights(unittest.TestCase):

    def test_known_weights_recovered(self):
        parameters = model_char.fit_weights(synthetic_steps())
        for side in ("p", "n"):
            self.assertAlmostEqual(parameters[f"weight_slope_{side}"], 0.002, delta=1e-4)
            for group in range(1, 10):
                self.assertAlmostEqual(parameters[f"weight_{side}_{group}"] / (0.0145 * model_char.UNITS[group]),
                                       1.0, delta=1e-5)
                self.assertAlmostEqual(parameters[f"coupling_{side}_{group}"], 0.008, delta=1e-9)

    def test_slope_sign_kept(self):
        rising = model_char.fit_weights(synthetic_steps(slope=0.01))["weight_slope_p"]
        falling = model_char.fit_weights(synthetic_steps(slope=-0.01))["weight_slope_p"]
        self.assertAlmostEqual(rising, 0.01, delta=2e-4)
        self.assertAlmostEqual(falling, -0.01, delta=2e-4)

    def test_heavy_group_recovered(self):
        steps = [(s, g, 1.1 * step if g == 5 else step, r, m, o) for s, g, step, r, m, o in synthetic_steps()]
        parameters = model_char.fit_weights(steps)
        self.assertAlmostEqual(parameters["weight_p_5"] / parameters["weight_p_4"], 2.2, delta=1e-3)

    def test_doubled_group_refused(self):
        steps = [(s, g, 2 * step if g == 5 else step, r, m, o) for s, g, step, r, m, o in synthetic_steps()]
        with self.assertRaisesRegex(ValueError, "far from its units"):
            model_char.fit_weights(steps)

    def test_negative_coupling_refused(self):
        with self.assertRaisesRegex(ValueError, "coupling"):
            model_char.fit_weights(synthetic_steps(coupling=-0.008))

    def test_missing_group_refused(self):
        steps = [step for step in synthetic_steps() if not (step[0] == "n" and step[1] == 3)]
        with self.assertRaisesRegex(ValueError, "group 3"):
            model_char.fit_weights(steps)


class Fits(unittest.TestCase):

    def test_polynomial(self):
        points = [(x, 0.1 - 0.5 * x + 2.0 * x * x) for x in (-1.0, 0.0, 0.5, 2.0)]
        for found, expected in zip(model_char.fit_polynomial(points, 2), (0.1, -0.5, 2.0)):
            self.assertAlmostEqual(found, expected, places=9)

    def test_polynomial_needs_points(self):
        with self.assertRaises(ValueError):
            model_char.fit_polynomial([(0.0, 1.0), (1.0, 2.0)], 2)


class Outputs(unittest.TestCase):

    def test_printed_value(self):
        self.assertEqual(model_char.printed_value("x\noffset_mv = -1.5e-01\n", "offset_mv"), -0.15)

    def test_missing_value_refused(self):
        with self.assertRaisesRegex(ValueError, "0 times"):
            model_char.printed_value("noise_uv = 100\n", "offset_mv")

    def test_doubled_value_refused(self):
        with self.assertRaisesRegex(ValueError, "2 times"):
            model_char.printed_value("noise_uv = 100\nnoise_uv = 120\n", "noise_uv")

    def test_garbled_value_refused(self):
        with self.assertRaises(ValueError):
            model_char.printed_value("noise_uv = abc\n", "noise_uv")
        with self.assertRaises(ValueError):
            model_char.printed_value("noise_uv = nan\n", "noise_uv")

    def test_parameter_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_char.write_parameters(path, {"vref1_ratio": 0.9997, "comparator_offset": -1.6e-4})
            self.assertEqual(path.read_text(), "comparator_offset -0.00016\nvref1_ratio 0.9997\n")
            with self.assertRaises(ValueError):
                model_char.write_parameters(path, {"vref1_ratio": math.nan})

    def test_unit_capacitance(self):
        self.assertAlmostEqual(model_char.unit_capacitance(CASES / "model_array.spice"),
                               1.5e-15 * 3.6 * 3.6 + 0.04e-15 * 4 * 3.6, delta=1e-20)

    def test_array_without_units_refused(self):
        with self.assertRaises(ValueError):
            model_char.unit_capacitance(CASES / "model_codes_short.txt")

    def test_tree_deck_includes_header_and_netlist(self):
        text = model_char.tree_deck("comparator_offset", "/run/header.spice", "/run/cells.spice")
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("comparator offset"))
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])


    def test_defines_reach_ngspice(self):
        calls = []

        def fake_run(command, **options):
            calls.append(command)
            return subprocess.CompletedProcess(command, 0, "kickback_ideal_lsb = 0.014\n", "")

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(model_char.subprocess, "run", fake_run):
            output, _ = model_char.simulate(folder, "kickback", "kickback\n.end\n", defines=["ideal_only"])
            model_char.simulate(folder, "plain", "plain\n.end\n")
        self.assertEqual(calls[0], ["ngspice", "-b", "-D", "ideal_only", "kickback.sp"])
        self.assertEqual(calls[1], ["ngspice", "-b", "plain.sp"])
        self.assertEqual(model_char.printed_value(output, "kickback_ideal_lsb"), 0.014)

    def test_failed_run_raises(self):
        def fake_run(command, **options):
            return subprocess.CompletedProcess(command, 1, "", "Error: no such vector\n")

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(model_char.subprocess, "run", fake_run):
            with self.assertRaises(model_char.SimulationError):
                model_char.simulate(folder, "kickback", "kickback\n.end\n", defines=["ideal_only"])


class Memory(unittest.TestCase):

    def test_leaning_towards_last_decision_is_positive(self):
        self.assertAlmostEqual(model_char.memory_from_thresholds(-0.02, 0.01), 15e-6)

    def test_leaning_away_is_negative(self):
        self.assertAlmostEqual(model_char.memory_from_thresholds(0.01, -0.02), -15e-6)

    def test_threshold_outside_window_refused(self):
        with self.assertRaises(ValueError):
            model_char.memory_from_thresholds(0.0, 45.0)
        with self.assertRaises(ValueError):
            model_char.memory_from_thresholds(math.nan, 0.0)


class Agreement(unittest.TestCase):

    def test_largest_difference_in_both_orders(self):
        self.assertEqual(dc_codes_bench.model_error([541, 482, 947], [540, 482, 949]), 2)
        self.assertEqual(dc_codes_bench.model_error([540, 482, 949], [541, 482, 947]), 2)

    def test_unequal_lengths_refused(self):
        with self.assertRaises(ValueError):
            dc_codes_bench.model_error([541, 482], [541])
        with self.assertRaises(ValueError):
            dc_codes_bench.model_error([], [])


if __name__ == "__main__":
    unittest.main()
