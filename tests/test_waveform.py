import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Interpolation(unittest.TestCase):

    def test_value_between_points(self):
        self.assertAlmostEqual(waveform.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], 1.5), 4.0)

    def test_outside_the_record_fails(self):
        with self.assertRaises(ValueError):
            waveform.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


class Crossing(unittest.TestCase):

    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]

    def test_rising_and_falling_edges(self):
        self.assertAlmostEqual(waveform.crossing(self.times, self.values, 0.5, rising=True), 0.5)
        self.assertAlmostEqual(waveform.crossing(self.times, self.values, 0.5, rising=False), 1.5)

    def test_after_skips_earlier_edges(self):
        self.assertAlmostEqual(waveform.crossing(self.times, self.values, 0.25, rising=True, after=1.0), 2.25)

    def test_no_edge_gives_none(self):
        self.assertIsNone(waveform.crossing(self.times, self.values, 2.0, rising=True))


class Files(unittest.TestCase):

    def test_reads_columns(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("time v(a)\n0 0.5\n1e-9 0.7\n")
        scale, columns = waveform.read_wrdata(handle.name)
        self.assertEqual(scale, "time")
        self.assertEqual(columns["v(a)"], [0.5, 0.7])

    def test_garbled_file_fails(self):
        with self.assertRaises(ValueError):
            waveform.read_wrdata(str(CASES / "dc_codes_garbled.txt"))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            waveform.read_wrdata(str(CASES / "no_such_waveform.txt"))


if __name__ == "__main__":
    unittest.main()
