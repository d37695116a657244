import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dccodes  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal_codes(gain=1.0, offset=0.0):
    return [int(512 + gain * v / dccodes.LSB_V + offset) for v in dccodes.INPUTS_V]


class Linearity(unittest.TestCase):

    def test_known_line(self):
        codes = [round(511.5 + 1.0 * v / dccodes.LSB_V + 3.0) for v in dccodes.INPUTS_V]
        figures = dccodes.linearity(dccodes.INPUTS_V, codes)
        self.assertLess(figures["inl_lsb"], 0.51)
        self.assertAlmostEqual(figures["gain_error_pct"], 0.0, delta=0.1)
        self.assertAlmostEqual(figures["offset_lsb"], 3.0, delta=0.51)

    def test_factor_of_two_gain(self):
        codes = [round(511.5 + 0.5 * v / dccodes.LSB_V) for v in dccodes.INPUTS_V]
        figures = dccodes.linearity(dccodes.INPUTS_V, codes)
        self.assertAlmostEqual(figures["gain_error_pct"], -50.0, delta=0.2)
        self.assertLess(figures["inl_lsb"], 0.51)

    def test_swapped_sign(self):
        codes = [round(511.5 - v / dccodes.LSB_V) for v in dccodes.INPUTS_V]
        figures = dccodes.linearity(dccodes.INPUTS_V, codes)
        self.assertAlmostEqual(figures["gain_error_pct"], -200.0, delta=0.2)

    def test_negative_offset(self):
        codes = [round(511.5 + v / dccodes.LSB_V - 7.0) for v in dccodes.INPUTS_V]
        self.assertAlmostEqual(dccodes.linearity(dccodes.INPUTS_V, codes)["offset_lsb"], -7.0, delta=0.51)

    def test_worst_code_in_both_orders(self):
        base = [round(511.5 + v / dccodes.LSB_V) for v in dccodes.INPUTS_V]
        first = list(base)
        first[0] += 5
        first[1] -= 2
        second = list(base)
        second[0] += 2
        second[1] -= 5
        inl_first = dccodes.linearity(dccodes.INPUTS_V, first)["inl_lsb"]
        inl_second = dccodes.linearity(dccodes.INPUTS_V, second)["inl_lsb"]
        self.assertGreater(inl_first, 4.5)
        self.assertGreater(inl_second, 4.5)
        self.assertAlmostEqual(inl_first, inl_second, delta=0.3)

    def test_too_few_points(self):
        with self.assertRaises(ValueError):
            dccodes.linearity([0.1], [600])
        with self.assertRaises(ValueError):
            dccodes.linearity([0.1, 0.2], [600])


class Levels(unittest.TestCase):

    def test_code_msb_first(self):
        levels = [1.2, 0, 0, 0, 0, 0, 0, 0, 0, 1.2]
        self.assertEqual(dccodes.code_from_levels(levels, 1.2), 513)

    def test_undecided_level_fails(self):
        levels = [1.2] + [0.6] + [0] * 8
        with self.assertRaises(ValueError):
            dccodes.code_from_levels(levels, 1.2)

    def test_wrong_bit_count_fails(self):
        with self.assertRaises(ValueError):
            dccodes.code_from_levels([0] * 9, 1.2)


class Waveform(unittest.TestCase):

    def test_reads_codes_back(self):
        codes = ideal_codes()
        path = code_waveform.write(self, codes)
        self.assertEqual(dccodes.codes_from_waveform(path, 1.2), codes)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            dccodes.codes_from_waveform(str(CASES / "no_such_waveform.txt"), 1.2)

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            dccodes.codes_from_waveform(str(CASES / "dc_codes_garbled.txt"), 1.2)

    def test_short_waveform_fails(self):
        with self.assertRaises(ValueError):
            dccodes.codes_from_waveform(str(CASES / "dc_codes_short.txt"), 1.2)


if __name__ == "__main__":
    unittest.main()
