import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def constraint_max_ns(text):
    match = re.search(r"^set switch_delay_max ([0-9.]+)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError("no switch_delay_max in the logic constraints")
    return float(match.group(1))


def cosim_delay_ns(text):
    match = re.search(r"d_cosim\s*\([^)]*\bdelay=([0-9.]+)p\b", text)
    if not match:
        raise ValueError("no d_cosim delay in picoseconds in the cosimulation template")
    return float(match.group(1)) / 1000.0


class CosimDelay(unittest.TestCase):

    def test_model_delay_equals_the_constraint(self):
        sdc = (ROOT / "flow" / "sar_logic" / "constraint.sdc").read_text()
        deck = (ROOT / "cells" / "sar_logic_cosim.spice.in").read_text()
        self.assertAlmostEqual(cosim_delay_ns(deck), constraint_max_ns(sdc), places=4)

    def test_readers_on_known_text(self):
        self.assertAlmostEqual(constraint_max_ns("set switch_delay_max 0.54\n"), 0.54)
        self.assertAlmostEqual(cosim_delay_ns('.model core d_cosim (simulation="x.so" delay=540p)'), 0.54)

    def test_missing_values_fail(self):
        with self.assertRaises(ValueError):
            constraint_max_ns("set clock_period 16.7\n")
        with self.assertRaises(ValueError):
            cosim_delay_ns('.model core d_cosim (simulation="x.so")')


if __name__ == "__main__":
    unittest.main()
