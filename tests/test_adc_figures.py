import bisect
import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import adc_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
POINTS = 4096
CYCLES = 2039


def sine(cycles, points, amplitude=1.0, order=1):
    return [amplitude * math.sin(2 * math.pi * order * cycles * n / points + 0.2 * order) for n in range(points)]


def quantized_sine(amplitude_lsb=512.0, cycles=CYCLES, points=POINTS):
    return [min(1023, max(0, math.floor(512.0 + value))) for value in sine(cycles, points, amplitude_lsb)]


def ramp(widths, per_lsb=100):
    """Codes of a ramp over a converter whose code k is widths[k] LSB wide."""
    edges = [0.0]
    for width in widths:
        edges.append(edges[-1] + width)
    count = int((edges[-1] + 4.0) * per_lsb)
    levels = [-2.0 + index / per_lsb for index in range(count)]
    return [min(len(widths) - 1, max(0, bisect.bisect_right(edges, level) - 1)) for level in levels]


def ones():
    return [1.0] * 1024


class Spectrum(unittest.TestCase):

    def test_ideal_quantizer_at_full_scale(self):
        figures = adc_figures.spectrum_figures(quantized_sine(511.99), CYCLES)
        self.assertAlmostEqual(figures["sndr_db"], 61.96, delta=0.2)

    def test_known_third_harmonic(self):
        samples = [a + b for a, b in zip(sine(31, 1024), sine(31, 1024, 1e-3, 3))]
        figures = adc_figures.spectrum_figures(samples, 31)
        self.assertAlmostEqual(figures["harmonic_db"], -60.0, delta=0.01)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.01)

    def test_third_harmonic_doubled_costs_6_db(self):
        base = sine(31, 1024)
        small = adc_figures.spectrum_figures([a + b for a, b in zip(base, sine(31, 1024, 1e-3, 3))], 31)
        large = adc_figures.spectrum_figures([a + b for a, b in zip(base, sine(31, 1024, 2e-3, 3))], 31)
        small, large = small["sndr_db"], large["sndr_db"]
        self.assertAlmostEqual(small - large, 20 * math.log10(2), delta=0.01)

    def test_harmonic_folds_near_nyquist(self):
        samples = [a + b for a, b in zip(sine(CYCLES, POINTS), sine(CYCLES, POINTS, 1e-3, 3))]
        figures = adc_figures.spectrum_figures(samples, CYCLES)
        self.assertAlmostEqual(figures["harmonic_db"], -60.0, delta=0.01)

    def test_incoherent_record_refused(self):
        with self.assertRaises(ValueError):
            adc_figures.spectrum_figures(quantized_sine(), 2048)

    def test_short_record_refused(self):
        with self.assertRaises(ValueError):
            adc_figures.spectrum_figures([1.0, 2.0, 3.0], 1)

    def test_flat_record_refused(self):
        with self.assertRaises(ValueError):
            adc_figures.spectrum_figures([512] * POINTS, CYCLES)

    def test_length_not_a_power_of_two_refused(self):
        with self.assertRaises(ValueError):
            adc_figures.spectrum_figures(quantized_sine(points=4000, cycles=1999), 1999)

    def test_transform_of_a_known_tone(self):
        spectrum = adc_figures.fft([math.cos(2 * math.pi * 3 * n / 16) for n in range(16)])
        self.assertAlmostEqual(abs(spectrum[3]), 8.0, places=9)
        self.assertAlmostEqual(abs(spectrum[13]), 8.0, places=9)
        self.assertAlmostEqual(sum(abs(spectrum[k]) for k in range(16) if k not in (3, 13)), 0.0, places=9)


class Linearity(unittest.TestCase):

    def test_ideal_converter(self):
        dnl, _ = adc_figures.worst_dnl(ramp(ones()))
        self.assertLess(dnl, 0.02)

    def test_missing_code(self):
        widths = ones()
        widths[300] = 0.0
        widths[301] = 2.0
        dnl, code = adc_figures.worst_dnl(ramp(widths))
        self.assertAlmostEqual(dnl, 1.0, delta=0.02)
        self.assertIn(code, (300, 301))
        self.assertAlmostEqual(adc_figures.code_density(ramp(widths))[299], -1.0, delta=0.02)

    def test_wide_code_in_both_orders(self):
        for wide, narrow in ((200, 700), (700, 200)):
            widths = ones()
            widths[wide] = 1.5
            widths[narrow] = 0.7
            dnl = adc_figures.code_density(ramp(widths))
            self.assertAlmostEqual(dnl[wide - 1], 0.5, delta=0.02)
            self.assertAlmostEqual(dnl[narrow - 1], -0.3, delta=0.02)
            worst, code = adc_figures.worst_dnl(ramp(widths))
            self.assertAlmostEqual(worst, 0.5, delta=0.02)
            self.assertEqual(code, wide)

    def test_double_width_reads_one(self):
        widths = ones()
        widths[512] = 2.0
        self.assertAlmostEqual(adc_figures.worst_dnl(ramp(widths))[0], 1.0, delta=0.02)

    def test_ramp_short_of_an_end_refused(self):
        codes = ramp(ones())
        with self.assertRaises(ValueError):
            adc_figures.code_density([code for code in codes if code < 1023])

    def test_too_few_hits_refused(self):
        with self.assertRaises(ValueError):
            adc_figures.code_density(ramp(ones(), per_lsb=20))


class Reading(unittest.TestCase):

    def test_garbled_file_refused(self):
        with self.assertRaisesRegex(ValueError, "not a code"):
            adc_figures.read_codes(CASES / "model_codes_garbled.txt")

    def test_code_out_of_range_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.txt"
            path.write_text("12\n1024\n")
            with self.assertRaisesRegex(ValueError, "outside"):
                adc_figures.read_codes(path)

    def test_short_file_refused(self):
        with self.assertRaisesRegex(ValueError, "expected 16"):
            adc_figures.read_codes(CASES / "model_codes_short.txt", 16)

    def test_missing_file_refused(self):
        with self.assertRaises(OSError):
            adc_figures.read_codes(CASES / "no_such_file.txt")


if __name__ == "__main__":
    unittest.main()
