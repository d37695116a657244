#!/usr/bin/env python3
"""Write Yosys's JSON netlist of sar_logic as a SPICE subcircuit of kit cells.

The port list is copied from the cosimulation template, so both views of
the block can be swapped in a deck without other edits.
"""

import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def read_logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def kit_pin_orders(path):
    orders = {}
    for line in read_logical_lines(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def subckt_header(path, name):
    """Return the port names and the header lines exactly as written."""
    with open(path) as handle:
        raw = handle.read().splitlines()
    for index, line in enumerate(raw):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            header = [line]
            for follow in raw[index + 1:]:
                if not follow.startswith("+"):
                    break
                header.append(follow)
            words = " ".join(part.lstrip("+") for part in header).split()
            return [word for word in words[2:] if "=" not in word], header
    raise ValueError(f"no .subckt {name} in {path}")


def port_bit_names(port_name, port):
    bits = port["bits"]
    if len(bits) == 1 and "offset" not in port:
        return {bits[0]: port_name}
    offset = port.get("offset", 0)
    names = {}
    for index, bit in enumerate(bits):
        number = offset + (len(bits) - 1 - index if port.get("upto") else index)
        if bit in names:
            raise ValueError(f"bit {bit} appears twice in port {port_name}")
        names[bit] = f"{port_name}{number}"
    return names


def net_names(module):
    names = {}
    for port_name, port in module["ports"].items():
        for bit, name in port_bit_names(port_name, port).items():
            if isinstance(bit, str):
                raise ValueError(f"port {port_name} is tied to constant {bit}")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name

    taken = {name.lower() for name in names.values()} | {s.lower() for s in SUPPLIES}
    for net_name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = re.sub(r"\[(\d+)\]$", r"_\1", net_name)
            base = re.sub(r"[^A-Za-z0-9_]", "_", base)
            name = base if len(net["bits"]) == 1 else f"{base}_{net.get('offset', 0) + index}"
            if name.lower() in taken:
                continue
            names[bit] = name
            taken.add(name.lower())
    return names, taken


def check_drivers(module):
    """Every net must have exactly one driver, so none floats in power-down."""
    drivers = {}
    used = set()
    for port in module["ports"].values():
        for bit in port["bits"]:
            used.add(bit)
            if port["direction"] == "input":
                drivers[bit] = drivers.get(bit, 0) + 1
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                used.add(bit)
                if cell["port_directions"].get(pin) == "output":
                    drivers[bit] = drivers.get(bit, 0) + 1
    for bit in sorted(bit for bit in used if not isinstance(bit, str)):
        if drivers.get(bit, 0) != 1:
            raise ValueError(f"net {bit} has {drivers.get(bit, 0)} drivers")


def convert(netlist, kit_spice, template, top):
    module = netlist["modules"][top]
    ports, header = subckt_header(template, top)
    orders = kit_pin_orders(kit_spice)

    check_drivers(module)
    names, taken = net_names(module)
    expected = {name for bit, name in names.items()
                if any(bit in p["bits"] for p in module["ports"].values())}
    if set(ports) != expected | set(SUPPLIES):
        missing = sorted(set(ports) ^ (expected | set(SUPPLIES)))
        raise ValueError(f"template and netlist ports differ: {' '.join(missing)}")

    def net_of(bit):
        if isinstance(bit, str):
            raise ValueError(f"constant {bit} left in the netlist, tie cells expected")
        if bit not in names:
            name = f"n{bit}"
            if name.lower() in taken:
                raise ValueError(f"net name {name} already taken")
            names[bit] = name
            taken.add(name.lower())
        return names[bit]

    lines = [f"* gate-level view of {top} from yosys, kit cells in their own pin order"]
    lines += header
    for count, cell in enumerate(module["cells"].values(), start=1):
        cell_type = cell["type"]
        if cell_type not in orders:
            raise ValueError(f"cell {cell_type} is not in {kit_spice}")
        instance = f"xg{count}"
        nodes = []
        for pin in orders[cell_type]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"{instance} pin {pin} is {len(bits)} bits wide")
                nodes.append(net_of(bits[0]))
            elif cell["port_directions"].get(pin, "output") == "output":
                nodes.append(f"nc_{instance}_{pin.lower()}")
            else:
                raise ValueError(f"{instance} ({cell_type}) input {pin} is open")
        for pin in cell["connections"]:
            if pin not in orders[cell_type]:
                raise ValueError(f"{cell_type} has no pin {pin} in the kit netlist")
        lines.append(f"{instance} {' '.join(nodes)} {cell_type}")
    lines.append(f".ends {top}")
    lines.append("")
    lines.append("* power-down holding devices")
    lines.append("* every net is the output of exactly one kit cell above, or a port")
    return "\n".join(lines) + "\n", len(module["cells"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit-spice", required=True, help="kit standard cell SPICE")
    parser.add_argument("--template", required=True, help="file holding the .subckt port list")
    parser.add_argument("--top", default="sar_logic")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    try:
        text, cells = convert(netlist, args.kit_spice, args.template, args.top)
    except (KeyError, ValueError) as error:
        sys.exit(f"gates_to_spice: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"cells = {cells}")


if __name__ == "__main__":
    main()
