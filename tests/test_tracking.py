import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import tracking  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def record(third=0.0, second=0.0, amplitude=0.47, count=64, cycles=31):
    values = []
    for n in range(count):
        phase = 2 * math.pi * cycles * n / count + 0.3
        values.append(amplitude * math.sin(phase) + second * math.sin(2 * phase) + third * math.sin(3 * phase))
    return values


class Spectrum(unittest.TestCase):

    def test_known_third_harmonic(self):
        figures = tracking.spectrum_figures(record(third=0.47e-3), 31)
        self.assertAlmostEqual(figures["hd3_db"], -60.0, delta=0.1)
        self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.1)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.1)

    def test_factor_of_two(self):
        small = tracking.spectrum_figures(record(third=0.47e-3), 31)["sndr_db"]
        large = tracking.spectrum_figures(record(third=0.94e-3), 31)["sndr_db"]
        self.assertAlmostEqual(small - large, 6.02, delta=0.05)

    def test_worst_spur_in_both_orders(self):
        first = tracking.spectrum_figures(record(second=0.94e-3, third=0.47e-3), 31)
        second = tracking.spectrum_figures(record(second=0.47e-3, third=0.94e-3), 31)
        self.assertAlmostEqual(first["sfdr_db"], 54.0, delta=0.1)
        self.assertAlmostEqual(second["sfdr_db"], 54.0, delta=0.1)
        self.assertAlmostEqual(first["hd3_db"] - second["hd3_db"], -6.02, delta=0.05)

    def test_sign_of_input_does_not_matter(self):
        plus = tracking.spectrum_figures(record(third=0.47e-3), 31)["sndr_db"]
        minus = tracking.spectrum_figures([-x for x in record(third=0.47e-3)], 31)["sndr_db"]
        self.assertAlmostEqual(plus, minus, delta=1e-6)

    def test_incoherent_record_fails(self):
        with self.assertRaises(ValueError):
            tracking.spectrum_figures(record(cycles=16), 16)

    def test_empty_signal_fails(self):
        with self.assertRaises(ValueError):
            tracking.spectrum_figures([0.0] * 64, 31)

    def test_missing_column_fails(self):
        with self.assertRaises(ValueError):
            tracking.held_samples(str(CASES / "dc_codes_short.txt"))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            tracking.held_samples(str(CASES / "no_such_tracking.txt"))


if __name__ == "__main__":
    unittest.main()
