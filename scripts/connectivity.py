"""What each node of a flattened SPICE hierarchy reaches: a MOS gate, a block port, or only diffusions."""

from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MOS_GATE = 1
PASSIVES = {"cap_cmim", "cparasitic", "rppd", "rhigh", "rsil"}

GATE = "gate"
PORT = "port"
DIFFUSION = "diffusion"
DEVICE = "device"


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if stripped.lower().startswith(".control"):
            control = True
        if control:
            control = not stripped.lower().startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: '{raw.strip()}'")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


class Hierarchy:
    """Subcircuits and the top level of a set of netlists, names in lower case as ngspice keeps them."""

    def __init__(self):
        self.ports = {}
        self.instances = {None: []}

    def read(self, text):
        scope = None
        for line in logical_lines(text):
            fields = line.lower().split()
            keyword = fields[0]
            if keyword == ".subckt":
                if scope is not None:
                    raise ValueError(f"nested subcircuit {fields[1]}")
                scope = fields[1]
                self.ports[scope] = [field for field in fields[2:] if "=" not in field]
                self.instances[scope] = []
            elif keyword == ".ends":
                if scope is None:
                    raise ValueError(".ends outside a subcircuit")
                scope = None
            elif keyword.startswith("."):
                continue
            elif keyword[0] == "x":
                nodes = [field for field in fields[1:] if "=" not in field]
                if len(nodes) < 2:
                    raise ValueError(f"instance without nodes: '{line}'")
                self.instances[scope].append((keyword, nodes[-1], nodes[:-1]))
            elif keyword[0] in "rcldv":
                if len(fields) < 3:
                    raise ValueError(f"element without two nodes: '{line}'")
                self.instances[scope].append((keyword, keyword[0], fields[1:3]))
            elif keyword[0] == "m":
                self.instances[scope].append((keyword, "mosfet", fields[1:5]))
        if scope is not None:
            raise ValueError(f"subcircuit {scope} has no .ends")

    def read_files(self, paths):
        for path in paths:
            self.read(Path(path).read_text())

    def scope_of(self, path):
        """Subcircuit that holds the local net of a hierarchical node name, or DEVICE inside a kit device."""
        *chain, net = path.lower().split(".")
        scope = None
        for name in chain:
            if scope not in self.instances:
                return DEVICE, net
            found = [model for instance, model, _ in self.instances[scope] if instance == name]
            if not found:
                raise ValueError(f"{path}: no instance {name} in {scope or 'the top level'}")
            scope = found[0]
            if scope in MOS or scope in PASSIVES:
                return DEVICE, net
        if scope not in self.instances:
            raise ValueError(f"{path}: subcircuit {scope} is not in the netlists read")
        return scope, net

    def reach(self, path):
        """GATE, PORT or DIFFUSION for a node, or DEVICE for a node inside a kit device model."""
        scope, net = self.scope_of(path)
        if scope == DEVICE:
            return DEVICE
        if scope is not None and net in self.ports[scope]:
            return PORT
        kinds = set()
        for _, model, nodes in self.instances[scope]:
            for position, node in enumerate(nodes):
                if node != net:
                    continue
                if model in MOS or model == "mosfet":
                    kinds.add(GATE if position == MOS_GATE else DIFFUSION)
                elif model in PASSIVES or model in "rcldv":
                    kinds.add(DIFFUSION)
                else:
                    kinds.add(PORT)
        if not kinds:
            raise ValueError(f"{path}: net {net} connects to nothing in {scope or 'the top level'}")
        if GATE in kinds:
            return GATE
        if PORT in kinds:
            return PORT
        return DIFFUSION


def hierarchical(prefix, net):
    return net if net == "0" or not prefix else f"{prefix}.{net}"


def flatten(circuit, scope=None, prefix="", nets=None):
    """Every MOS of the hierarchy as (instance path, model, [drain, gate, source, bulk] node names)."""
    devices = []
    nets = nets or {}

    def name(net):
        return nets.get(net, hierarchical(prefix, net))

    for instance, model, nodes in circuit.instances[scope]:
        path = hierarchical(prefix, instance)
        if model in MOS:
            devices.append((path, model, [name(node) for node in nodes[:4]]))
        elif model in circuit.ports:
            ports = circuit.ports[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes on {model}, which has {len(ports)} ports")
            devices += flatten(circuit, model, path, {port: name(node) for port, node in zip(ports, nodes)})
    return devices
