"""Power-down current and floating nodes of the whole macro with the gate-level logic."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import connectivity  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETTLE_NS = 500.0
# supply current averaged over one bit-clock period
WINDOW_NS = 200.0 / 12
FLOAT_LIMIT_V = 0.1
START_LOW = 0.3
START_HIGH = 0.7
PIN_NODES = {"vdd", "vdda", "vinp", "vinn", "vrefin", "clks", "clkb", "pd", "reset",
             "clkb_source", "clks_source", "inp_source", "inn_source", "refin_source",
             "pd_source", "reset_source"}


def bench(header, netlist, initial_lines, uic):
    return "\n".join([
        "sar_adc power-down",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/build/logic/stdcells.spice",
        f".include {ROOT}/build/logic/sar_logic_gates.spice",
        f".include {ROOT}/cells/ref_buffer.spice",
        f".include {ROOT}/cells/sar_adc.spice",
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdda}",
        "vclkb clkb_source 0 pulse(0 {vdd} 8.3333n 100p 100p 8.2333n 16.6667n)",
        "rclkb clkb_source clkb 50",
        "vclks clks_source 0 pulse(0 {vdd} 50n 100p 100p 99.9n 200n)",
        "rclks clks_source clks 50",
        "xwclkb clkb 0 cparasitic c=10f",
        "xwclks clks 0 cparasitic c=10f",
        "vpd pd_source 0 {vdd}",
        "rpd pd_source pd 1k",
        "vreset reset_source 0 {vdd}",
        "rreset reset_source reset 1k",
        "vrefin refin_source 0 0.6",
        "rrefin refin_source vrefin 1k",
        "vinp inp_source 0 0.8",
        "rinp inp_source vinp 1k",
        "vinn inn_source 0 0.8",
        "rinn inn_source vinn 1k",
        "xadc vinp vinn vrefin clks clkb pd reset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ready vdd vdda 0 sar_adc",
        *initial_lines,
        "* levels and an average current need no more than the default reltol",
        ".option reltol=1e-3",
        ".control",
        "set filetype=ascii",
        f"tran 1n {SETTLE_NS}n {SETTLE_NS - WINDOW_NS}n{' uic' if uic else ''}",
        f"meas tran supply_vdd avg i(vdd) from={SETTLE_NS - WINDOW_NS}n to={SETTLE_NS}n",
        f"meas tran supply_vdda avg i(vdda) from={SETTLE_NS - WINDOW_NS}n to={SETTLE_NS}n",
        "print supply_vdd supply_vdda",
        "write final.raw all",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def read_ascii_raw(path):
    """Names and last values of the vectors of an ascii raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        first_value = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError(f"{path}: not an ascii raw file") from error
    names = [lines[start + index].split()[1] for index in range(count)]
    points = []
    for line in lines[first_value:]:
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) == 2 and int(fields[0]) == len(points):
                points.append([float(fields[1])])
            elif len(fields) == 1 and points and len(points[-1]) < count:
                points[-1].append(float(fields[0]))
            else:
                raise ValueError
        except ValueError as error:
            raise ValueError(f"{path}: unexpected line '{line.strip()}'") from error
    if not points or len(points[-1]) != count:
        raise ValueError(f"{path}: no complete point")
    return dict(zip(names, points[-1]))


def node_voltages(vectors):
    nodes = {}
    for name, value in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node.lower() in PIN_NODES:
            continue
        nodes[node] = value
    return nodes


def floating_nodes(runs, rails, limit=FLOAT_LIMIT_V):
    """Nodes whose final level follows their start and is not a rail.

    A latch that settles into another state from another start still sits on a rail and is held;
    a node left at an intermediate level that moves with its start has nothing holding it.
    """
    if len(runs) < 2:
        raise ValueError("need at least two runs")
    common = set(runs[0])
    for run in runs[1:]:
        if set(run) != common:
            raise ValueError("runs do not hold the same nodes")
    if not common:
        raise ValueError("no nodes")

    def at_rail(value):
        return any(abs(value - rail) <= limit for rail in rails)

    floating = []
    for node in sorted(common):
        levels = [run[node] for run in runs]
        if max(levels) - min(levels) > limit and not all(at_rail(level) for level in levels):
            floating.append(node)
    return floating


def hierarchy(netlist, deck_text):
    """The macro's subcircuits as simulated, with the kit cells and the gate-level logic."""
    stdcells = ROOT / "build" / "logic" / "stdcells.spice"
    kit = [line.split(None, 1)[1].strip() for line in stdcells.read_text().splitlines()
           if line.lower().startswith(".include")]
    if not kit:
        raise ValueError(f"{stdcells}: no kit cell library included")
    circuit = connectivity.Hierarchy()
    circuit.read_files([netlist, *kit, ROOT / "build" / "logic" / "sar_logic_gates.spice",
                        ROOT / "cells" / "ref_buffer.spice", ROOT / "cells" / "sar_adc.spice"])
    circuit.read(deck_text)
    return circuit


def classify(nodes, circuit):
    """Floating nodes that reach a gate or a block port, and those that reach only diffusions."""
    counted, stack = [], []
    for node in nodes:
        reach = circuit.reach(node)
        if reach in (connectivity.GATE, connectivity.PORT):
            counted.append((node, reach))
        elif reach == connectivity.DIFFUSION:
            stack.append(node)
    return counted, stack


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise RuntimeError(f"ngspice failed on {deck}, see {name}.log")
    raw = folder / "final.raw"
    target = folder / f"{name}.raw"
    raw.replace(target)
    return result.stdout, read_ascii_raw(target)


def supply_current(log):
    values = {}
    for line in log.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0] in ("supply_vdd", "supply_vdda"):
            values[fields[0]] = float(fields[1])
    if set(values) != {"supply_vdd", "supply_vdda"}:
        raise ValueError("supply currents were not printed")
    return -(values["supply_vdd"] + values["supply_vdda"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    log, first = simulate(folder, "from_operating_point", bench(header, netlist, [], False))
    nodes = node_voltages(first)
    runs = [nodes]
    for name, level in (("from_low", START_LOW * vdd), ("from_high", START_HIGH * vdd)):
        initial = [f".ic v({node})={level}" for node in sorted(nodes)]
        runs.append(node_voltages(simulate(folder, name, bench(header, netlist, initial, True))[1]))

    floating = floating_nodes(runs, (0.0, vdd, float(os.environ["SIGNOFF_VDDA"])))
    counted, stack = classify(floating, hierarchy(netlist, bench(header, netlist, [], False)))

    def levels(node):
        return " ".join(f"{run[node]:.3f}" for run in runs)

    for node, reach in counted:
        print(f"floating {node} reaches a {reach}: {levels(node)}")
    for node in stack:
        print(f"stack {node} reaches only diffusions of off devices: {levels(node)}")
    print(f"pd_current_ua = {supply_current(log) * 1e6:.4f}")
    print(f"floating_nodes = {len(counted)}")
    print(f"stack_nodes = {len(stack)}")
    print(f"checked_nodes = {len(nodes)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"pd_current: {error}", file=sys.stderr)
        sys.exit(1)
