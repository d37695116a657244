import json
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts" / "logic"))
import flow_figures  # noqa: E402

ROUTE_CLEAN = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


def corner_line(name, setup, hold, delay):
    return f"corner {name} setup_slack_ns {setup} hold_slack_ns {hold} switch_delay_ns {delay}\n"


class FlowFigures(unittest.TestCase):

    def test_known_report(self):
        lines = (CASES / "timing.log").read_text().splitlines()
        route = json.loads((CASES / "route.json").read_text())
        result = flow_figures.figures(lines, route)
        self.assertAlmostEqual(result["setup_slack_ns"], -0.12)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.1245)
        self.assertEqual(result["route_violations"], 3)
        self.assertAlmostEqual(result["switch_delay_slow_ns"], 0.66)
        self.assertAlmostEqual(result["switch_delay_fast_ns"], 0.35)

    def test_worst_in_both_orders(self):
        for slow, fast in ((-0.2, 0.3), (0.3, -0.2)):
            lines = [corner_line("slow", slow, fast, 0.5), corner_line("fast", fast, slow, 0.4)]
            result = flow_figures.figures(lines, ROUTE_CLEAN)
            self.assertAlmostEqual(result["setup_slack_ns"], -0.2)
            self.assertAlmostEqual(result["hold_slack_ns"], -0.2)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(flow_figures.FlowReportError, "fast"):
            flow_figures.figures([corner_line("slow", 0.1, 0.1, 0.5)], ROUTE_CLEAN)

    def test_garbled_number_fails(self):
        lines = (CASES / "timing_garbled.log").read_text().splitlines()
        with self.assertRaises(flow_figures.FlowReportError):
            flow_figures.figures(lines, ROUTE_CLEAN)

    def test_missing_route_count_fails(self):
        lines = [corner_line("slow", 0.1, 0.1, 0.5), corner_line("fast", 0.1, 0.1, 0.3)]
        with self.assertRaisesRegex(flow_figures.FlowReportError, "antenna"):
            flow_figures.figures(lines, {"detailedroute__route__drc_errors": 0})

    def test_command_prints_nothing_on_a_missing_file(self):
        run = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic" / "flow_figures.py"),
                              str(CASES / "timing.log"), str(CASES / "absent.json")],
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main()
