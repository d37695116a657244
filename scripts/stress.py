"""Largest terminal voltages of every MOS in a transient, against the process specification's limits."""

import array
import operator
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import connectivity  # noqa: E402

# SG13G2 Process Specification, Rev. 1.2, sections 2.1, 2.2 (thin oxide) and 2.4, 2.5 (thick oxide):
# VGS at most 1.65 V, drain breakdown at least 2.0 V for the 0.13 um NMOS; VGS at most 3.3 V for the
# thick-oxide devices at their drawn lengths
GATE_LIMIT_V = {"sg13_lv_nmos": 1.65, "sg13_lv_pmos": 1.65, "sg13_hv_nmos": 3.3, "sg13_hv_pmos": 3.3}
KIT_MODELS = "libs.tech/ngspice/models"


def deck_hierarchy(deck):
    """The circuit of a deck and of every file it includes, less the kit's device models."""
    circuit = connectivity.Hierarchy()
    pending = [Path(deck)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        text = path.read_text()
        circuit.read(text)
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include" and KIT_MODELS not in fields[1]:
                target = Path(fields[1].strip("'\""))
                pending.append(target if target.is_absolute() else path.parent / target)
    return circuit


def read_binary_raw(path):
    """Vector names and point-major values of an ngspice binary raw file of real data."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin1").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError(f"{path}: header not understood") from error
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise ValueError(f"{path}: complex data")
    names = [header[start + index].split()[1].lower() for index in range(count)]
    values = array.array("d")
    values.frombytes(data[marker + len(b"Binary:\n"):marker + len(b"Binary:\n") + 8 * count * points])
    if len(values) != count * points or points == 0:
        raise ValueError(f"{path}: {len(values)} values, expected {count * points}")
    return names, values


def node_columns(names):
    columns = {}
    for index, name in enumerate(names):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        columns[node] = index
    return columns


def terminal_stress(devices, names, values):
    """For each device the largest gate-to-channel, drain-to-source and junction voltage, with the time."""
    count = len(names)
    columns = node_columns(names)
    time = values[0::count]
    cache = {}

    def waveform(node):
        if node == "0":
            return None
        if node not in columns:
            raise ValueError(f"node {node} was not saved")
        if node not in cache:
            cache[node] = values[columns[node]::count]
        return cache[node]

    zero = array.array("d", bytes(8 * len(time)))

    def largest(first, second):
        a, b = waveform(first) or zero, waveform(second) or zero
        return max(map(abs, map(operator.sub, a, b)))

    def instant(first, second, level):
        a, b = waveform(first) or zero, waveform(second) or zero
        return next(t for t, x, y in zip(time, a, b) if abs(x - y) >= level)

    results = []
    for path, model, (drain, gate, source, bulk) in devices:
        # an inverted channel shields the oxide from the bulk, so VGB is reported apart
        gate_v, other = max((largest(gate, other), other) for other in (source, drain))
        results.append({
            "device": path, "model": model,
            "gate_v": gate_v, "gate_at": instant(gate, other, gate_v),
            "drain_source_v": largest(drain, source),
            "junction_v": max(largest(drain, bulk), largest(source, bulk)),
            "gate_bulk_v": largest(gate, bulk),
        })
    return results


def summary(results):
    """Worst device of each model, and how many exceed their gate limit."""
    worst = {}
    for result in results:
        model = result["model"]
        if model not in worst or result["gate_v"] > worst[model]["gate_v"]:
            worst[model] = result
    over = [r for r in results if r["gate_v"] > GATE_LIMIT_V[r["model"]]]
    return worst, over


def largest_terminal(results):
    """The device with the largest gate-to-source, gate-to-drain or drain-to-source voltage, and that voltage."""
    if not results:
        raise ValueError("no MOS devices in the run")
    device, voltage = None, -1.0
    for result in results:
        terminal = max(result["gate_v"], result["drain_source_v"])
        if terminal > voltage:
            device, voltage = result["device"], terminal
    return device, voltage


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(sys.argv) != 3:
        raise SystemExit("usage: stress.py DECK RAW")
    devices = connectivity.flatten(deck_hierarchy(folder / sys.argv[1]))
    names, values = read_binary_raw(folder / sys.argv[2])
    results = terminal_stress(devices, names, values)
    worst, over = summary(results)
    for result in over:
        print(f"over {result['device']} {result['model']} {result['gate_v']:.3f} V at {result['gate_at'] * 1e9:.1f} ns")
    for model, result in sorted(worst.items()):
        drain = max(r["drain_source_v"] for r in results if r["model"] == model)
        junction = max(r["junction_v"] for r in results if r["model"] == model)
        gate_bulk = max(r["gate_bulk_v"] for r in results if r["model"] == model)
        print(f"worst {model} {result['device']} gate {result['gate_v']:.3f} V at {result['gate_at'] * 1e9:.1f} ns")
        print(f"{model}_gate_v = {result['gate_v']:.4f}")
        print(f"{model}_drain_source_v = {drain:.4f}")
        print(f"{model}_junction_v = {junction:.4f}")
        print(f"{model}_gate_bulk_v = {gate_bulk:.4f}")
    device, voltage = largest_terminal(results)
    print(f"largest terminal voltage on {device}")
    print(f"terminal_max_v = {voltage:.4f}")
    print(f"devices_over_gate_limit = {len(over)}")
    print(f"devices_checked = {len(results)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
