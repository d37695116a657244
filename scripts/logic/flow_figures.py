#!/usr/bin/env python3
"""Sign-off figures of the logic flow from its timing report and route metrics."""

import argparse
import json
import sys

CORNERS = ("slow", "fast")
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "switch_delay_ns")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowReportError(Exception):
    pass


def read_timing(lines):
    corners = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "corner":
            continue
        if len(fields) != 2 + 2 * len(TIMING_KEYS):
            raise FlowReportError(f"garbled corner line: {line.strip()}")
        name = fields[1]
        pairs = dict(zip(fields[2::2], fields[3::2]))
        if set(pairs) != set(TIMING_KEYS):
            raise FlowReportError(f"corner line lacks a figure: {line.strip()}")
        try:
            corners[name] = {key: float(value) for key, value in pairs.items()}
        except ValueError as error:
            raise FlowReportError(f"garbled number in: {line.strip()}") from error
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowReportError(f"no timing for corner {', '.join(missing)}")
    return corners


def read_route(metrics):
    missing = [key for key in ROUTE_KEYS if key not in metrics]
    if missing:
        raise FlowReportError(f"route metrics lack {', '.join(missing)}")
    counts = [metrics[key] for key in ROUTE_KEYS]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise FlowReportError(f"route metrics are not counts: {counts}")
    return sum(counts)


def figures(timing_lines, route_metrics):
    corners = read_timing(timing_lines)
    result = {
        "setup_slack_ns": min(corners[c]["setup_slack_ns"] for c in CORNERS),
        "hold_slack_ns": min(corners[c]["hold_slack_ns"] for c in CORNERS),
        "route_violations": read_route(route_metrics),
    }
    for corner in CORNERS:
        result[f"switch_delay_{corner}_ns"] = corners[corner]["switch_delay_ns"]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("timing", help="output of flow_report.tcl")
    parser.add_argument("route", help="metrics of the detailed route step (JSON)")
    args = parser.parse_args()
    try:
        with open(args.timing) as handle:
            timing_lines = handle.readlines()
        with open(args.route) as handle:
            route_metrics = json.load(handle)
        result = figures(timing_lines, route_metrics)
    except (OSError, ValueError, FlowReportError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
