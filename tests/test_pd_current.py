import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pd_current  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

RAW_HEADER = """Title: rc
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(b)\tvoltage
\t3\ti(v1)\tcurrent
Values:
 0\t0.000000e+00
\t0.000000e+00
\t0.000000e+00
\t0.000000e+00

 1\t2.000000e-13
\t2.000000e-04
"""
RAW_REST = """\t3.999200e-08
\t-1.999600e-07
"""


def raw_file(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
    handle.write(text)
    handle.close()
    return handle.name
RAILS = (0.0, 1.2, 3.3)


class Floating(unittest.TestCase):

    def test_held_node_is_not_floating(self):
        runs = [{"bias": 0.0}, {"bias": 0.0}, {"bias": 0.001}]
        self.assertEqual(pd_current.floating_nodes(runs, RAILS), [])

    def test_node_following_its_start_is_floating(self):
        runs = [{"held": 1.2, "loose": 0.62}, {"held": 1.2, "loose": 0.36}, {"held": 1.2, "loose": 0.84}]
        self.assertEqual(pd_current.floating_nodes(runs, RAILS), ["loose"])

    def test_latch_on_either_rail_is_held(self):
        runs = [{"q": 1.2}, {"q": 0.0}, {"q": 1.2}]
        self.assertEqual(pd_current.floating_nodes(runs, RAILS), [])

    def test_spread_found_in_both_orders(self):
        first = [{"n": 0.36}, {"n": 0.84}]
        second = [{"n": 0.84}, {"n": 0.36}]
        self.assertEqual(pd_current.floating_nodes(first, RAILS), ["n"])
        self.assertEqual(pd_current.floating_nodes(second, RAILS), ["n"])

    def test_limit_is_not_halved(self):
        self.assertEqual(pd_current.floating_nodes([{"n": 0.50}, {"n": 0.58}], RAILS), [])
        self.assertEqual(pd_current.floating_nodes([{"n": 0.50}, {"n": 0.62}], RAILS), ["n"])

    def test_mismatched_runs_fail(self):
        with self.assertRaises(ValueError):
            pd_current.floating_nodes([{"a": 0.0}, {"b": 0.0}], RAILS)
        with self.assertRaises(ValueError):
            pd_current.floating_nodes([{"a": 0.0}], RAILS)


class RawFile(unittest.TestCase):

    def test_last_point(self):
        vectors = pd_current.read_ascii_raw(raw_file(RAW_HEADER + RAW_REST))
        self.assertAlmostEqual(vectors["v(a)"], 2.0e-4)
        self.assertAlmostEqual(vectors["v(b)"], 3.9992e-08)
        self.assertAlmostEqual(vectors["i(v1)"], -1.9996e-07)

    def test_node_names(self):
        nodes = pd_current.node_voltages({"time": 0.0, "v(xadc.topp)": 0.1, "v(vdd)": 1.2,
                                          "i(vdd)": 1e-6, "v(xadc.xm1#dbody)": 0.0})
        self.assertEqual(nodes, {"xadc.topp": 0.1})

    def test_cut_file_fails(self):
        with self.assertRaises(ValueError):
            pd_current.read_ascii_raw(raw_file(RAW_HEADER))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            pd_current.read_ascii_raw(CASES / "no_such.raw")

    def test_other_file_fails(self):
        with self.assertRaises(ValueError):
            pd_current.read_ascii_raw(CASES / "dc_codes_short.txt")


class KitCells(unittest.TestCase):

    def test_node_inside_a_kit_cell(self):
        instances = {"xadc.xlogic.xg7", "xadc.xgateb"}
        self.assertTrue(pd_current.inside_kit_cell("xadc.xlogic.xg7.net3", instances))
        self.assertTrue(pd_current.inside_kit_cell("xadc.xgateb.net1", instances))

    def test_own_node_and_cell_output(self):
        instances = {"xadc.xlogic.xg7"}
        self.assertFalse(pd_current.inside_kit_cell("xadc.xsamplep.mid", instances))
        self.assertFalse(pd_current.inside_kit_cell("xadc.xlogic.n87", instances))
        self.assertFalse(pd_current.inside_kit_cell("xadc.xlogic.xg70.net3", instances))


class Supply(unittest.TestCase):

    def test_sum_of_both_rails(self):
        log = "supply_vdd = -1.500000e-06\nsupply_vdda = -2.000000e-07\n"
        self.assertAlmostEqual(pd_current.supply_current(log), 1.7e-6)

    def test_missing_rail_fails(self):
        with self.assertRaises(ValueError):
            pd_current.supply_current("supply_vdd = -1.5e-06\n")


if __name__ == "__main__":
    unittest.main()
