import copy
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts", "logic"))
import gates_to_spice  # noqa: E402

KIT = """\
.subckt cell_inv Y A VDD VSS
.ends
.subckt cell_dff Q Q_N CLK D
+ RESET_B VDD VSS
.ends
.subckt cell_tiehi L_HI VDD VSS
.ends
"""

TEMPLATE = """\
.subckt top CLK IN OUT1 OUT0
+ VDD VSS
.ends top
"""

# IN -> inverter -> flop -> OUT[1], OUT[0] from a second inverter, reset tied high
NETLIST = {
    "modules": {
        "top": {
            "ports": {
                "CLK": {"direction": "input", "bits": [2]},
                "IN": {"direction": "input", "bits": [3]},
                "OUT": {"direction": "output", "bits": [5, 6]},
            },
            "cells": {
                "inverter_a": {"type": "cell_inv", "port_directions": {"A": "input", "Y": "output"},
                               "connections": {"A": [3], "Y": [4]}},
                "flop": {"type": "cell_dff",
                         "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input",
                                             "Q": "output"},
                         "connections": {"D": [4], "RESET_B": [7], "CLK": [2], "Q": [6]}},
                "inverter_b": {"type": "cell_inv", "port_directions": {"A": "input", "Y": "output"},
                               "connections": {"A": [6], "Y": [5]}},
                "tie": {"type": "cell_tiehi", "port_directions": {"L_HI": "output"},
                        "connections": {"L_HI": [7]}},
            },
            "netnames": {"data": {"hide_name": 0, "bits": [4]},
                         "$auto$1": {"hide_name": 1, "bits": [7]}},
        }
    }
}


class ConvertTest(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.kit = os.path.join(self.directory.name, "kit.spice")
        self.template = os.path.join(self.directory.name, "template.spice")
        with open(self.kit, "w") as handle:
            handle.write(KIT)
        with open(self.template, "w") as handle:
            handle.write(TEMPLATE)

    def tearDown(self):
        self.directory.cleanup()

    def convert(self, netlist):
        return gates_to_spice.convert(netlist, self.kit, self.template, "top")

    def test_pin_order_and_names(self):
        text, cells = self.convert(NETLIST)
        lines = text.splitlines()
        self.assertEqual(cells, 4)
        self.assertEqual(lines[1:3], [".subckt top CLK IN OUT1 OUT0", "+ VDD VSS"])
        self.assertIn("xg1 data IN VDD VSS cell_inv", lines)
        self.assertIn("xg2 OUT1 nc_xg2_q_n CLK data n7 VDD VSS cell_dff", lines)
        self.assertIn("xg3 OUT0 OUT1 VDD VSS cell_inv", lines)
        self.assertIn("xg4 n7 VDD VSS cell_tiehi", lines)

    def test_constant_fails(self):
        netlist = copy.deepcopy(NETLIST)
        netlist["modules"]["top"]["cells"]["flop"]["connections"]["RESET_B"] = ["1"]
        with self.assertRaisesRegex(ValueError, "constant"):
            self.convert(netlist)

    def test_second_driver_fails(self):
        netlist = copy.deepcopy(NETLIST)
        netlist["modules"]["top"]["cells"]["inverter_c"] = {
            "type": "cell_inv", "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [3], "Y": [6]}}
        with self.assertRaisesRegex(ValueError, "2 drivers"):
            self.convert(netlist)

    def test_undriven_net_fails(self):
        netlist = copy.deepcopy(NETLIST)
        del netlist["modules"]["top"]["cells"]["tie"]
        with self.assertRaisesRegex(ValueError, "0 drivers"):
            self.convert(netlist)

    def test_port_mismatch_fails(self):
        netlist = copy.deepcopy(NETLIST)
        netlist["modules"]["top"]["ports"]["IN"]["bits"] = [3, 8]
        with self.assertRaisesRegex(ValueError, "ports differ"):
            self.convert(netlist)

    def test_unknown_cell_fails(self):
        netlist = copy.deepcopy(NETLIST)
        netlist["modules"]["top"]["cells"]["tie"]["type"] = "cell_missing"
        with self.assertRaisesRegex(ValueError, "not in"):
            self.convert(netlist)

    def test_missing_template_fails(self):
        os.remove(self.template)
        with self.assertRaises(OSError):
            self.convert(NETLIST)


if __name__ == "__main__":
    unittest.main()
