import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import connectivity  # noqa: E402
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

# a stack node (net1), a gate (y), a node that reaches only a capacitor and a diffusion (mid),
# and one that reaches a block's port (hold)
NETLIST = """
.subckt nand Y A B VDD VSS
xp0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
xp1 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
xn0 Y A net1 VSS sg13_lv_nmos w=1u l=0.13u
xn1 net1 B mid VSS sg13_lv_nmos w=1u l=0.13u
xc mid VSS cparasitic c=1f
.ends
.subckt top A B Z VDD VSS
xnand y A B VDD VSS nand
xm1 Z y VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold q hold B VDD VSS nand
.ends
xtop a b z vdd 0 top
.control
tran 1n 10n
rusage all
.endc
"""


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


class Classes(unittest.TestCase):

    def circuit(self):
        circuit = connectivity.Hierarchy()
        circuit.read(NETLIST)
        return circuit

    def test_gate_port_and_stack_nodes(self):
        counted, stack = pd_current.classify(
            ["xtop.xnand.net1", "xtop.y", "xtop.hold", "xtop.xnand.mid"], self.circuit())
        self.assertEqual(counted, [("xtop.y", "gate"), ("xtop.hold", "port")])
        self.assertEqual(stack, ["xtop.xnand.net1", "xtop.xnand.mid"])

    def test_order_of_the_nodes_is_kept(self):
        counted, stack = pd_current.classify(["xtop.hold", "xtop.y"], self.circuit())
        self.assertEqual([node for node, _ in counted], ["xtop.hold", "xtop.y"])

    def test_node_inside_a_device_model_is_left_out(self):
        self.assertEqual(pd_current.classify(["xtop.xm1.di"], self.circuit()), ([], []))

    def test_unknown_instance_fails(self):
        with self.assertRaises(ValueError):
            pd_current.classify(["xtop.xnone.net1"], self.circuit())


class Supply(unittest.TestCase):

    def test_sum_of_both_rails(self):
        log = "supply_vdd = -1.500000e-06\nsupply_vdda = -2.000000e-07\n"
        self.assertAlmostEqual(pd_current.supply_current(log), 1.7e-6)

    def test_missing_rail_fails(self):
        with self.assertRaises(ValueError):
            pd_current.supply_current("supply_vdd = -1.5e-06\n")


if __name__ == "__main__":
    unittest.main()
