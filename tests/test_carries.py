import math
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import carries  # noqa: E402
import dccodes  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ideal_codes(inputs, gain=1.0):
    return [math.floor(gain * v / dccodes.LSB_V + 512) for v in inputs]


class Window(unittest.TestCase):

    def test_ideal_line_puts_the_carry_on_its_ideal_input(self):
        with mock.patch.dict(carries.CODE_LINES, {"ideal": (0.0, 0.0)}):
            self.assertAlmostEqual(carries.transition_lsb(768, "ideal"), 256.0)
            self.assertAlmostEqual(carries.transition_lsb(256, "ideal"), -256.0)
            inputs = carries.inputs_v(768, "ideal")
        self.assertEqual(len(inputs), 25)
        self.assertAlmostEqual(inputs[0] / dccodes.LSB_V, 253.0)
        self.assertAlmostEqual(inputs[-1] / dccodes.LSB_V, 259.0)

    def test_gain_and_offset_move_the_carry(self):
        with mock.patch.dict(carries.CODE_LINES, {"low": (-50.0, 2.0)}):
            self.assertAlmostEqual(carries.transition_lsb(768, "low"), 508.0)
            self.assertAlmostEqual(carries.transition_lsb(256, "low"), -516.0)

    def test_typical_windows_hold_the_reviewed_inputs(self):
        # -0.25928 V lies on the 255/256 carry at tt
        low = carries.inputs_v(256, "tt")
        self.assertLess(low[0], -0.25928 < low[-1])
        high = carries.inputs_v(768, "tt")
        self.assertAlmostEqual(high[1] - high[0], 0.25 / 1024)
        self.assertGreater(high[0], 0)

    def test_unknown_corner_and_carry_fail(self):
        with self.assertRaises(carries.SweepError):
            carries.inputs_v(768, "ss_hot_low")
        with self.assertRaises(carries.SweepError):
            carries.inputs_v(640, "tt")


class Sweep(unittest.TestCase):

    def setUp(self):
        with mock.patch.dict(carries.CODE_LINES, {"ideal": (0.0, 0.0)}):
            self.inputs = carries.inputs_v(768, "ideal")

    def test_ideal_sweep(self):
        summary = carries.sweep(self.inputs, ideal_codes(self.inputs))
        self.assertEqual(summary["seen"], [765, 766, 767, 768, 769, 770, 771])
        self.assertEqual(summary["missing"], [])
        for code in range(766, 771):
            self.assertAlmostEqual(summary["widths"][code], 1.0)
        self.assertEqual(summary["partial"], {765, 771})
        self.assertTrue(carries.window_covers(summary, 768))

    def test_half_gain_doubles_the_widths(self):
        summary = carries.sweep(self.inputs, ideal_codes(self.inputs, gain=0.5))
        self.assertAlmostEqual(summary["widths"][639], 2.0)
        self.assertFalse(carries.window_covers(summary, 768))

    def test_missing_code_is_caught(self):
        codes = [766] * 8 + [768] * 8 + [769] * 4 + [770] * 5
        summary = carries.sweep(self.inputs, codes)
        self.assertEqual(summary["missing"], [767])
        self.assertAlmostEqual(summary["widths"][768], 2.0)
        self.assertAlmostEqual(summary["widths"][769], 1.0)
        lines = carries.describe(summary, 768, "transistors")
        self.assertIn("transistors T(768) missing 767", lines)
        self.assertIn("transistors T(768) code 767 width 0.00 LSB", lines)
        self.assertIn("transistors T(768) code 766 width 2.00 LSB or more, at the window's end", lines)

    def test_falling_code_is_counted(self):
        codes = ideal_codes(self.inputs)
        codes[12] += 1
        summary = carries.sweep(self.inputs, codes)
        self.assertEqual(summary["backward"], 1)

    def test_garbled_sweeps_are_refused(self):
        codes = ideal_codes(self.inputs)
        with self.assertRaises(carries.SweepError):
            carries.sweep(self.inputs[:-1], codes)
        with self.assertRaises(carries.SweepError):
            carries.sweep(list(reversed(self.inputs)), codes)
        uneven = list(self.inputs)
        uneven[5] += 0.1 * dccodes.LSB_V
        with self.assertRaises(carries.SweepError):
            carries.sweep(uneven, codes)
        with self.assertRaises(carries.SweepError):
            carries.sweep(self.inputs, codes[:-1] + [1024])
        with self.assertRaises(carries.SweepError):
            carries.sweep(self.inputs, codes[:-1] + [768.5])
        with self.assertRaises(carries.SweepError):
            carries.sweep(self.inputs[:2], codes[:2])


class Reading(unittest.TestCase):

    def test_codes_read_back_show_the_missing_code(self):
        inputs = carries.inputs_v(256, "tt")
        codes = [254] * 6 + [255] * 9 + [257] * 4 + [258] * 6
        path = code_waveform.write(self, codes)
        summary = carries.sweep(inputs, dccodes.codes_from_waveform(path, 1.2, inputs))
        self.assertEqual(summary["missing"], [256])
        self.assertAlmostEqual(summary["widths"][255], 2.25)

    def test_short_and_garbled_waveforms_fail(self):
        inputs = carries.inputs_v(256, "tt")
        with self.assertRaises(ValueError):
            dccodes.codes_from_waveform(str(CASES / "dc_codes_short.txt"), 1.2, inputs)
        with self.assertRaises(ValueError):
            dccodes.codes_from_waveform(str(CASES / "dc_codes_garbled.txt"), 1.2, inputs)


if __name__ == "__main__":
    unittest.main()
