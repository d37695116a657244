import array
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import connectivity  # noqa: E402
import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """
.subckt pair A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
xp Y A VDD VDD sg13_hv_pmos w=1u l=0.5u
.ends
xone a y vdd 0 pair
"""


def raw_file(names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = array.array("d", [x for row in rows for x in row])
    handle = tempfile.NamedTemporaryFile("wb", suffix=".raw", delete=False)
    handle.write(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
    handle.close()
    return handle.name


def devices():
    circuit = connectivity.Hierarchy()
    circuit.read(NETLIST)
    return connectivity.flatten(circuit)


class Flatten(unittest.TestCase):

    def test_ports_take_the_parent_nets(self):
        self.assertEqual(devices(), [("xone.xn", "sg13_lv_nmos", ["y", "a", "0", "0"]),
                                     ("xone.xp", "sg13_hv_pmos", ["y", "a", "vdd", "vdd"])])


class Stress(unittest.TestCase):

    names = ["time", "v(a)", "v(y)", "v(vdd)"]

    def test_known_gate_voltage_and_its_time(self):
        rows = [(0.0, 0.0, 1.2, 3.3), (1e-9, 1.4, 0.0, 3.3), (2e-9, 0.2, 1.0, 3.3)]
        names, values = stress.read_binary_raw(raw_file(self.names, rows))
        first, second = stress.terminal_stress(devices(), names, values)
        self.assertAlmostEqual(first["gate_v"], 1.4)
        self.assertAlmostEqual(first["gate_at"], 1e-9)
        self.assertAlmostEqual(first["drain_source_v"], 1.2)
        self.assertAlmostEqual(first["gate_bulk_v"], 1.4)
        self.assertAlmostEqual(second["gate_v"], 3.3)
        self.assertAlmostEqual(second["junction_v"], 3.3)
        self.assertAlmostEqual(second["gate_bulk_v"], 3.3)


    def test_negative_gate_counts_as_its_size(self):
        rows = [(0.0, -1.8, 0.0, 0.0), (1e-9, 0.0, 0.0, 0.0)]
        names, values = stress.read_binary_raw(raw_file(self.names, rows))
        self.assertAlmostEqual(stress.terminal_stress(devices(), names, values)[0]["gate_v"], 1.8)

    def test_worst_device_in_both_orders(self):
        low = {"device": "a", "model": "sg13_lv_nmos", "gate_v": 1.0}
        high = {"device": "b", "model": "sg13_lv_nmos", "gate_v": 1.7}
        for results in ([low, high], [high, low]):
            worst, over = stress.summary(results)
            self.assertEqual(worst["sg13_lv_nmos"]["device"], "b")
            self.assertEqual([r["device"] for r in over], ["b"])

    def test_largest_terminal_takes_drain_source_too(self):
        rows = [(0.0, 0.6, 0.0, 1.2), (1e-9, 0.6, 1.5, 1.2), (2e-9, 0.6, 0.0, 1.2)]
        names, values = stress.read_binary_raw(raw_file(self.names, rows))
        results = stress.terminal_stress(devices()[:1], names, values)
        self.assertAlmostEqual(results[0]["gate_v"], 0.9)
        self.assertEqual(stress.largest_terminal(results), ("xone.xn", 1.5))

    def test_largest_terminal_in_both_orders(self):
        gate = {"device": "a", "model": "sg13_lv_nmos", "gate_v": 1.2, "drain_source_v": 0.3}
        drain = {"device": "b", "model": "sg13_lv_nmos", "gate_v": 0.4, "drain_source_v": 1.6}
        for results in ([gate, drain], [drain, gate]):
            self.assertEqual(stress.largest_terminal(results), ("b", 1.6))

    def test_no_devices_fails(self):
        with self.assertRaises(ValueError):
            stress.largest_terminal([])

    def test_unsaved_node_fails(self):
        names, values = stress.read_binary_raw(raw_file(["time", "v(a)"], [(0.0, 0.0)]))
        with self.assertRaises(ValueError):
            stress.terminal_stress(devices(), names, values)

    def test_cut_file_fails(self):
        path = raw_file(self.names, [(0.0, 0.0, 1.2, 3.3)])
        Path(path).write_bytes(Path(path).read_bytes()[:-8])
        with self.assertRaises(ValueError):
            stress.read_binary_raw(path)

    def test_other_file_fails(self):
        with self.assertRaises(ValueError):
            stress.read_binary_raw(CASES / "dc_codes_short.txt")


if __name__ == "__main__":
    unittest.main()
