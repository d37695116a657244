import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wakeup  # noqa: E402

VDD = 1.2


def waveform(pd_fall_ns, ready_rise_ns, first_code, settled_code, stop_ns=3000.0, vref_start=0.59):
    """PD, READY, SAMPLE falling 30 ns into every 200 ns frame, VREF1 rising to 0.6 V by 1.7 us."""
    times = [float(t) for t in range(int(stop_ns) + 1)]
    columns = {"v(pd)": [], "v(ready)": [], wakeup.SAMPLE: [], wakeup.VREF1: []}
    for name in wakeup.BITS:
        columns[name] = []
    for t in times:
        columns["v(pd)"].append(VDD if t < pd_fall_ns else 0.0)
        ready = ready_rise_ns is not None and t >= ready_rise_ns
        columns["v(ready)"].append(VDD if ready else 0.0)
        columns[wakeup.SAMPLE].append(VDD if (t - 50.0) % 200.0 < 30.0 else 0.0)
        columns[wakeup.VREF1].append(vref_start + (0.6 - vref_start) * min(t / 1700.0, 1.0))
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
        times, columns = waveform(300.0, 2600.0, 992, 992, stop_ns=3700.0)
        self.assertAlmostEqual(wakeup.wakeup_figures(times, columns, VDD)["wakeup_us"], 2.3, delta=0.002)

    def test_reference_error_at_the_ready_frame(self):
        # READY at 1850 ns shows the frame sampled at 1679.5 ns, VREF1 then 0.12 mV low (0.6 V at 1.7 us)
        times, columns = waveform(300.0, 1850.0, 992, 992)
        figures = wakeup.wakeup_figures(times, columns, VDD)
        self.assertAlmostEqual(figures["vref_ready_mv"], 599.8794, delta=0.001)
        self.assertAlmostEqual(figures["vref_error_lsb"], 480.5 * 0.12059e-3 / 0.6, delta=0.002)

    def test_reference_error_of_either_sign(self):
        times, columns = waveform(300.0, 1850.0, 992, 992, vref_start=0.61)
        self.assertAlmostEqual(wakeup.wakeup_figures(times, columns, VDD)["vref_error_lsb"],
                               480.5 * 0.12059e-3 / 0.6, delta=0.002)

    def test_settled_code_a_microsecond_after_ready(self):
        times, columns = waveform(300.0, 1850.0, 990, 992, stop_ns=2700.0)
        with self.assertRaises(ValueError):
            wakeup.wakeup_figures(times, columns, VDD)

    def test_missing_reference_fails(self):
        times, columns = waveform(300.0, 1850.0, 992, 992)
        del columns[wakeup.VREF1]
        with self.assertRaises(ValueError):
            wakeup.wakeup_figures(times, columns, VDD)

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
