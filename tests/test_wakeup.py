import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wakeup  # noqa: E402

VDD = 1.2


def waveform(pd_fall_ns, ready_rise_ns, first_code, settled_code, stop_ns=3000.0):
    times = [0.0]
    t = 0.0
    while t < stop_ns:
        t += 1.0
        times.append(t)
    columns = {"v(pd)": [], "v(ready)": []}
    for name in wakeup.BITS:
        columns[name] = []
    for t in times:
        columns["v(pd)"].append(VDD if t < pd_fall_ns else 0.0)
        ready = ready_rise_ns is not None and t >= ready_rise_ns
        columns["v(ready)"].append(VDD if ready else 0.0)
        code = settled_code if ready_rise_ns is not None and t >= ready_rise_ns + 150 else first_code
        for index, name in enumerate(wakeup.BITS):
            columns[name].append(VDD if code >> (9 - index) & 1 else 0.0)
    return [t * 1e-9 for t in times], columns


class Wakeup(unittest.TestCase):

    def test_known_wakeup(self):
        times, columns = waveform(300.0, 1800.0, 990, 992)
        figures = wakeup.wakeup_figures(times, columns, VDD)
        self.assertAlmostEqual(figures["wakeup_us"], 1.5, delta=0.002)
        self.assertEqual(figures["ready_error_lsb"], 2)

    def test_error_in_both_orders(self):
        times, columns = waveform(300.0, 1800.0, 994, 992)
        self.assertEqual(wakeup.wakeup_figures(times, columns, VDD)["ready_error_lsb"], 2)

    def test_late_ready_is_not_halved(self):
        times, columns = waveform(300.0, 2600.0, 992, 992, stop_ns=3200.0)
        self.assertAlmostEqual(wakeup.wakeup_figures(times, columns, VDD)["wakeup_us"], 2.3, delta=0.002)

    def test_ready_never_rises_fails(self):
        times, columns = waveform(300.0, None, 992, 992)
        with self.assertRaises(ValueError):
            wakeup.wakeup_figures(times, columns, VDD)

    def test_missing_bit_fails(self):
        times, columns = waveform(300.0, 1800.0, 992, 992)
        del columns["v(d3)"]
        with self.assertRaises(ValueError):
            wakeup.wakeup_figures(times, columns, VDD)

    def test_run_too_short_fails(self):
        times, columns = waveform(300.0, 1800.0, 992, 992, stop_ns=1900.0)
        with self.assertRaises(ValueError):
            wakeup.wakeup_figures(times, columns, VDD)


if __name__ == "__main__":
    unittest.main()
