import dataclasses
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import bench

SUPPLIES = ("VDD", "VDDH", "VSS")
IDENTIFIER = r"\\\S+|[A-Za-z_][\w$]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# farads per SPEF capacitance unit
CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15}
# a net's capacitances must add up to its total within this share, as SPEF rounds to six digits
TOTAL_TOLERANCE = 1e-4


class DeckError(bench.BenchError):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    master: str
    pins: tuple


@dataclasses.dataclass(frozen=True)
class Design:
    """A structural netlist: ports as (name, direction), wires, and instances whose pins are (pin, net)."""

    name: str
    ports: tuple
    wires: tuple
    instances: tuple

    @property
    def signal_ports(self):
        return [name for name, _ in self.ports if name.upper() not in SUPPLIES]

    def signal_nets(self):
        return [*self.signal_ports, *self.wires]

    def connections(self):
        """{net: {'inst/pin' or the port's own name}} of every signal net."""
        found = {net: set() for net in self.signal_nets()}
        for port in self.signal_ports:
            found[port].add(port)
        for instance in self.instances:
            for pin, net in instance.pins:
                found[net].add(f"{instance.name}/{pin}")
        return found


def _name(token):
    return token[1:] if token.startswith("\\") else token


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DeckError(f"cannot read the {what} {path}: {error.strerror}") from None


def read_verilog(path):
    """The one module of a routed structural netlist as OpenROAD's write_verilog writes it: scalar ports and wires,
    and instances with named connections. Anything else (buses, assign, constants) stops the reading."""
    text = _read(path, "routed netlist")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1 or len(re.findall(r"\bmodule\b", text)) != 1:
        raise DeckError(f"{path} holds {len(modules)} readable modules, expected one")
    name, header, body = modules[0]
    order = [_name(token.strip()) for token in header.split(",") if token.strip()]
    directions, wires, instances = {}, [], []
    for statement in (part.strip() for part in body.split(";")):
        if not statement:
            continue
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "inout", "wire"):
            names = [_name(token.strip()) for token in words[1].split(",")] if len(words) == 2 else []
            if not names or not all(re.fullmatch(IDENTIFIER, token) for token in names):
                raise DeckError(f"{path}: cannot read '{statement[:60]}' (only scalar names are read)")
            for net in names:
                if words[0] == "wire":
                    wires.append(net)
                elif net in directions:
                    raise DeckError(f"{path}: port {net} is declared twice")
                else:
                    directions[net] = words[0]
            continue
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if not match:
            raise DeckError(f"{path}: cannot read '{' '.join(statement.split())[:60]}'")
        pins, rest = [], match.group(3)
        for connection in re.finditer(rf"\s*\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)\s*(,|$)", rest):
            if connection.group(2):
                pins.append((_name(connection.group(1)), _name(connection.group(2))))
        consumed = re.sub(rf"\s*\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)\s*(,|$)", "", rest)
        if consumed.strip():
            raise DeckError(f"{path}: cannot read the connections of {_name(match.group(2))}: {consumed.strip()[:40]!r}")
        if len({pin for pin, _ in pins}) != len(pins):
            raise DeckError(f"{path}: {_name(match.group(2))} connects a pin twice")
        instances.append(Instance(_name(match.group(2)), _name(match.group(1)), tuple(pins)))
    if sorted(order) != sorted(directions):
        raise DeckError(f"{path}: the port list and the port declarations of {name} differ")
    if set(wires) & set(directions) or len(set(wires)) != len(wires):
        raise DeckError(f"{path}: a wire is declared twice or as a port too")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise DeckError(f"{path}: an instance name is used twice")
    design = Design(_name(name), tuple((port, directions[port]) for port in order), tuple(wires), tuple(instances))
    known = set(design.signal_nets())
    for instance in instances:
        for pin, net in instance.pins:
            if net not in known:
                raise DeckError(f"{path}: {instance.name}/{pin} is on {net}, which is no signal port or wire")
    return design


@dataclasses.dataclass
class Net:
    """One net of a SPEF: its total, its pins, and its capacitance to ground and to other nets, in farads."""

    total: float
    pins: set = dataclasses.field(default_factory=set)
    ground: float = 0.0
    coupling: dict = dataclasses.field(default_factory=dict)


def read_spef(path):
    """{net: Net} of a SPEF with *D_NET sections. Resistance is read over and not kept: every node of a net is taken
    as one node."""
    text = _read(path, "SPEF")
    lines = [line.split("//")[0].strip() for line in text.split("\n")]
    delimiter, unit = ":", None
    names, nets = {}, {}
    section, current, number = None, None, 0
    raw = []

    def fail(words):
        raise DeckError(f"{path}:{number}: {words}")

    def resolve(token):
        if token.startswith("*"):
            index, _, rest = token.partition(delimiter)
            if index not in names:
                fail(f"{index} is not in the name map")
            return names[index] + (delimiter + rest if rest else "")
        return token.replace("\\", "")

    for number, line in enumerate(lines, 1):
        if not line:
            continue
        words = line.split()
        key = words[0]
        if key in ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
                   "*BUS_DELIMITER", "*T_UNIT", "*R_UNIT", "*L_UNIT"):
            continue
        if key == "*DELIMITER" and len(words) == 2:
            delimiter = words[1]
        elif key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAPACITANCE_UNITS or not re.fullmatch(NUMBER, words[1]):
                fail(f"cannot read the capacitance unit {line!r}")
            unit = float(words[1]) * CAPACITANCE_UNITS[words[2].upper()]
        elif key in ("*NAME_MAP", "*PORTS"):
            section = key
        elif key == "*D_NET":
            if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
                fail(f"cannot read {line!r}")
            if unit is None:
                fail("a net comes before *C_UNIT")
            current = resolve(words[1])
            if current in nets:
                fail(f"net {current} comes twice")
            nets[current] = Net(float(words[2]) * unit)
            section = None
        elif key in ("*CONN", "*CAP", "*RES") and current is not None:
            section = key
        elif key == "*END" and current is not None:
            current, section = None, None
        elif key == "*R_NET":
            fail("a net without capacitance (*R_NET) cannot be read")
        elif section == "*NAME_MAP" and len(words) == 2 and key.startswith("*"):
            names[key] = words[1].replace("\\", "")
        elif section == "*PORTS" and len(words) >= 2 and words[1] in ("I", "O", "B"):
            continue
        elif section == "*CONN" and key in ("*P", "*I") and len(words) >= 3 and words[2] in ("I", "O", "B"):
            pin = resolve(words[1])
            nets[current].pins.add(pin.replace(delimiter, "/") if key == "*I" else pin)
        elif section == "*CAP" and len(words) in (3, 4) and re.fullmatch(NUMBER, words[-1]):
            raw.append((number, current, [resolve(token) for token in words[1:-1]], float(words[-1]) * unit))
        elif section == "*RES" and len(words) == 4 and re.fullmatch(NUMBER, words[-1]):
            continue
        else:
            fail(f"cannot read {line[:60]!r}")
    if current is not None:
        raise DeckError(f"{path}: net {current} has no *END")
    if not nets:
        raise DeckError(f"{path} holds no *D_NET")

    # every node belongs to the net whose section names it: an inner node by its net, a pin by *CONN
    owner = {}
    for net, found in nets.items():
        for pin in found.pins:
            if pin in owner:
                raise DeckError(f"{path}: {pin} is on both {owner[pin]} and {net}")
            owner[pin] = net

    def net_of(node, line):
        if node.replace(delimiter, "/") in owner:
            return owner[node.replace(delimiter, "/")]
        base, _, inner = node.rpartition(delimiter)
        if base in nets and inner:
            return base
        if node in nets:
            return node
        raise DeckError(f"{path}:{line}: node {node} belongs to no net of the SPEF")

    listed = {}
    for line, net, nodes, farads in raw:
        if farads < 0:
            raise DeckError(f"{path}:{line}: a negative capacitance")
        first = net_of(nodes[0], line)
        if len(nodes) == 1:
            if first != net:
                raise DeckError(f"{path}:{line}: a capacitance of {net} to ground at a node of {first}")
            nets[net].ground += farads
            continue
        second = net_of(nodes[1], line)
        if net not in (first, second):
            raise DeckError(f"{path}:{line}: a coupling of {first} and {second} in the section of {net}")
        other = second if first == net else first
        if other == net:
            continue
        listed[(net, other)] = listed.get((net, other), 0.0) + farads
    for net, found in nets.items():
        own = found.ground + sum(farads for (name, _), farads in listed.items() if name == net)
        if not math.isclose(own, found.total, rel_tol=TOTAL_TOLERANCE, abs_tol=1e-21):
            raise DeckError(f"{path}: the capacitances of {net} add up to {own:.6g} F, not to its total {found.total:.6g} F")
    # a coupling may be listed under either net or both; where both list it they must agree
    for (net, other), farads in listed.items():
        mirror = listed.get((other, net))
        if mirror is not None and not math.isclose(farads, mirror, rel_tol=TOTAL_TOLERANCE, abs_tol=1e-21):
            raise DeckError(f"{path}: {net} lists {farads:.6g} F to {other}, and {other} lists {mirror:.6g} F to {net}")
        nets[net].coupling[other] = farads
        nets[other].coupling.setdefault(net, farads)
    return nets


def subcircuits(path):
    """{name: [ports]} of every subcircuit in a netlist, read and never changed."""
    found = {}
    for name, ports in re.findall(r"^\s*\.subckt\s+(\S+)([^\n]*)$", _read(path, "cell netlist"), re.M | re.I):
        if name in found:
            raise DeckError(f"{path} defines the subcircuit {name} twice")
        found[name] = [port for port in ports.split() if "=" not in port]
    if not found:
        raise DeckError(f"{path} holds no subcircuit")
    return found


def _node(net):
    return re.sub(r"[^\w]", "_", net)


def compose(design, nets, cells, where=""):
    """Lines of a subcircuit named after the design, ports in the netlist's order with VDD, VDDH and VSS: one
    instance of each cell from cells {name: [ports]}, ground capacitance of each net to VSS, and each coupling between
    two nets once, as a capacitor between them."""
    connections = design.connections()
    missing = [net for net in connections if net not in nets]
    if missing:
        raise DeckError(f"{where}the netlist's net {missing[0]} is not in the SPEF" +
                        (f" ({len(missing) - 1} more)" if len(missing) > 1 else ""))
    extra = [net for net in nets if net not in connections]
    if extra:
        raise DeckError(f"{where}the SPEF's net {extra[0]} matches no net of the netlist")
    for net, pins in connections.items():
        if pins != nets[net].pins:
            only = sorted(pins - nets[net].pins)
            spef = sorted(nets[net].pins - pins)
            raise DeckError(f"{where}net {net}: " + (f"pin {only[0]} is in the netlist and not in the SPEF" if only
                                                      else f"pin {spef[0]} is in the SPEF and not in the netlist"))

    nodes = {net: _node(net) for net in connections}
    folded = [node.lower() for node in nodes.values()] + [supply.lower() for supply in SUPPLIES]
    if len(set(folded)) != len(folded):
        raise DeckError(f"{where}two nets, or a net and a supply, share a node name once case and punctuation go")
    ports = [nodes[name] for name in design.signal_ports] + list(SUPPLIES)
    lines = [f".subckt {design.name} {' '.join(ports)}"]
    for instance in design.instances:
        if instance.master not in cells:
            raise DeckError(f"{where}the cell {instance.master} of {instance.name} is not in the cell netlist")
        pins = dict(instance.pins)
        unknown = [pin for pin in pins if pin not in cells[instance.master]]
        if unknown:
            raise DeckError(f"{where}{instance.name}: {instance.master} has no port {unknown[0]}")
        terminals = []
        for port in cells[instance.master]:
            if port.upper() in SUPPLIES:
                terminals.append(port.upper())
            elif port in pins:
                terminals.append(nodes[pins[port]])
            else:
                raise DeckError(f"{where}{instance.name}: the port {port} of {instance.master} is on no net")
        lines.append(f"x{_node(instance.name)} {' '.join(terminals)} {instance.master}")
    count = 0
    for net in connections:
        if nets[net].ground > 0:
            count += 1
            lines.append(f"cnet{count} {nodes[net]} VSS {nets[net].ground:.6e}")
    for net in connections:
        for other, farads in sorted(nets[net].coupling.items()):
            if other > net and farads > 0:
                count += 1
                lines.append(f"cnet{count} {nodes[net]} {nodes[other]} {farads:.6e}")
    lines.append(f".ends {design.name}")
    return lines
