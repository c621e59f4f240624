import re
import tomllib
from pathlib import Path

from scolt import logic, template

ROOT = Path(__file__).resolve().parent.parent
GROUND = re.compile(r"VSS\w*|GND", re.I)
ROLES = ("logic", "tap", "level_shifter")
STATE = ("IQ", "IQN")
FF_KEYS = ("clocked_on", "next_state", "nets")


class CellError(ValueError):
    pass


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CellError(f"cannot read the {what} {path}: {error.strerror}") from None


def pin_directions(netlist):
    """{port: I, O or B}, from the *.PININFO line of an xschem netlist."""
    found = re.search(r"^\*\.PININFO\s+(.*)$", _read(netlist, "schematic netlist"), re.M)
    if not found:
        raise CellError(f"{netlist} has no *.PININFO line")
    directions = {}
    for word in found.group(1).split():
        name, _, kind = word.partition(":")
        if kind not in ("I", "O", "B"):
            raise CellError(f"{netlist}: pin {word} has no direction I, O or B")
        directions[name] = kind
    return directions


def subcircuit_ports(netlist, name):
    text = _read(netlist, "extracted netlist")
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise CellError(f"{netlist} has no .subckt {name}")
    return found.group(1).split(), text


def _nets(text, name):
    """Every net that an element line of the subcircuit touches."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    body = found.group(1) if found else ""
    return {word for line in body.split("\n")[1:] if line[:1].isalpha() for word in line.split()[1:] if "=" not in word}


def lef_area(lef, name):
    text = _read(lef, "LEF")
    found = re.search(rf"MACRO {re.escape(name)}\b.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.S | re.M)
    if not found:
        raise CellError(f"{lef} has no SIZE for {name}")
    return float(found.group(1)) * float(found.group(2))


def level_shifter(name, table):
    """{type, input_volts, output_volts} of a level shifter's cell.toml, checked."""
    if not isinstance(table, dict):
        raise CellError(f"{name}: a level shifter needs a [level_shifter] table")
    if table.get("type") not in ("LH", "HL"):
        raise CellError(f"{name}: level_shifter.type must be LH or HL, not {table.get('type')!r}")
    ranges = {}
    for key in ("input_volts", "output_volts"):
        pair = table.get(key)
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in pair)
                and 0 < pair[0] < pair[1]):
            raise CellError(f"{name}: level_shifter.{key} must be [low, high] volts, low above 0 and below high")
        ranges[key] = (float(pair[0]), float(pair[1]))
    low_side, high_side = ranges["input_volts"], ranges["output_volts"]
    if (table["type"] == "LH") != (low_side[1] < high_side[0]):
        raise CellError(f"{name}: a {table['type']} shifter's input range {low_side} and output range {high_side} disagree")
    return {"type": table["type"], **ranges}


def state_names(name, next_state):
    """[(state, inverse, data function)] of ff.next_state: one function, stored as IQ, or a table of functions by
    state names IQ0, IQ1 and so on, one per bit, each stored with its inverse IQN0, IQN1."""
    if isinstance(next_state, str):
        return [(STATE[0], STATE[1], next_state)]
    if not isinstance(next_state, dict) or not next_state:
        raise CellError(f"{name}: ff.next_state must be a function or a table of functions by state name")
    found = []
    for state, text in next_state.items():
        if not re.fullmatch(rf"{STATE[0]}\d+", state):
            raise CellError(f"{name}: ff.next_state names the state {state!r}, and a bit's state is {STATE[0]} and its number")
        found.append((state, STATE[1] + state[len(STATE[0]):], text))
    return found


def flip_flop(name, table, inputs, nets):
    """{clocked_on, bits, nets} of a cell.toml [ff] table, checked. bits holds each stored bit's state name, its
    inverse and its next state. nets gives the level of each storage net as a function of the inputs and the stored
    states, which sets the DC operating point of every state."""
    if not isinstance(table, dict):
        raise CellError(f"{name}: [ff] must be a table")
    if unknown := sorted(set(table) - set(FF_KEYS)):
        raise CellError(f"{name}: [ff] has unknown keys {', '.join(unknown)}")
    clock = table.get("clocked_on")
    if clock not in inputs:
        raise CellError(f"{name}: ff.clocked_on must name an input, not {clock!r}")
    if "next_state" not in table:
        raise CellError(f"{name}: ff.next_state is missing")
    bits = []
    for state, inverse, text in state_names(name, table["next_state"]):
        try:
            next_state = logic.Function(str(text))
        except logic.FunctionError as error:
            raise CellError(f"{name}: ff.next_state needs a readable function ({error})") from None
        if stranger := set(next_state.pins) - set(inputs) | set(next_state.pins) & {clock}:
            raise CellError(f"{name}: ff.next_state names {' '.join(sorted(stranger))}, which are no data inputs")
        bits.append({"state": state, "inverse": inverse, "next_state": next_state})
    states = [bit["state"] for bit in bits]
    storage = table.get("nets")
    if not isinstance(storage, dict) or not storage:
        raise CellError(f"{name}: ff.nets must give the level of each storage net, such as {{ master = \"D\" }}")
    levels = {}
    for net, text in storage.items():
        if net not in nets:
            raise CellError(f"{name}: the storage net {net} is not in the extracted netlist")
        try:
            levels[net] = logic.Function(str(text))
        except logic.FunctionError as error:
            raise CellError(f"{name}: ff.nets.{net}: {error}") from None
        if stranger := set(levels[net].pins) - set(inputs) - set(states):
            raise CellError(f"{name}: ff.nets.{net} names {' '.join(sorted(stranger))}, which are no inputs or {' '.join(states)}")
    return {"clocked_on": clock, "bits": bits, "nets": levels}


def fill_cells():
    try:
        return template.load().fill
    except template.TemplateError as error:
        raise CellError(str(error)) from None


def role(name, data, fill):
    """The role of a cell from its cell.toml data. Only [fill] in template.toml makes a fill cell, so that the block's
    fill list, the LEF's CORE SPACER and the Liberty's is_filler_cell name the same cells."""
    given = data.get("role")
    if given == "fill":
        raise CellError(f"{name}: cell.toml gives role \"fill\", and fill cells are listed under [fill] in template.toml")
    if given is not None and given not in ROLES:
        raise CellError(f"{name}: role {given!r} is none of {', '.join(ROLES)}")
    if name in fill:
        if given is not None:
            raise CellError(f"{name} is a fill cell in template.toml, and its cell.toml gives role {given!r}")
        return "fill"
    return given or "logic"


class Cell:
    """A cell as the characteriser sees it: ports of its extracted netlist, directions of its schematic, its
    functions and supplies from cells/NAME/cell.toml, and its area from its LEF."""

    def __init__(self, name, build, root=ROOT, fill=None):
        self.name = name
        build = Path(build)
        try:
            with open(root / "cells" / name / "cell.toml", "rb") as stream:
                data = tomllib.load(stream)
        except OSError as error:
            raise CellError(f"{name}: cannot read cells/{name}/cell.toml: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise CellError(f"{name}: cells/{name}/cell.toml: {error}") from None
        self.role = role(name, data, fill_cells() if fill is None else fill)
        self.footprint = data.get("footprint", name)
        self.level_shifter = None
        if self.role == "level_shifter":
            self.level_shifter = level_shifter(name, data.get("level_shifter"))
        elif "level_shifter" in data:
            raise CellError(f"{name}: a [level_shifter] table needs role = \"level_shifter\"")
        self.netlist = build / "extracted" / f"{name}.spice"
        self.ports, text = subcircuit_ports(self.netlist, name)
        directions = pin_directions(build / "netlist" / f"{name}.spice")
        if sorted(directions) != sorted(self.ports):
            raise CellError(f"{name}: the extracted ports {' '.join(self.ports)} differ from the schematic's {' '.join(directions)}")
        self.inputs = [port for port in self.ports if directions[port] == "I"]
        self.outputs = [port for port in self.ports if directions[port] == "O"]
        supplies = [port for port in self.ports if directions[port] == "B"]
        self.grounds = [port for port in supplies if GROUND.fullmatch(port)]
        self.powers = [port for port in supplies if port not in self.grounds]
        if supplies and not self.grounds:
            raise CellError(f"{name} has no ground port")

        declared = data.get("outputs", {})
        if sorted(declared) != sorted(self.outputs):
            raise CellError(f"{name}: cell.toml gives functions of {' '.join(sorted(declared)) or 'no pin'}, "
                            f"and the outputs are {' '.join(self.outputs) or 'none'}")
        self.ff = None
        if "ff" in data:
            self.ff = flip_flop(name, data["ff"], self.inputs, _nets(text, name))
        self.functions, self.related = {}, {}
        for pin in self.outputs:
            try:
                self.functions[pin] = logic.Function(str(declared[pin]["function"]))
            except (KeyError, logic.FunctionError) as error:
                raise CellError(f"{name}: output {pin} needs a readable function ({error})") from None
            if self.ff:
                names = [name for bit in self.ff["bits"] for name in (bit["state"], bit["inverse"])]
                what = f"state variables {' or '.join(names)}"
            else:
                names, what = self.inputs, "inputs"
            if unknown := set(self.functions[pin].pins) - set(names):
                raise CellError(f"{name}: the function of {pin} names {' '.join(sorted(unknown))}, which are no {what}")
        for pin in self.inputs + self.outputs:
            table = declared.get(pin) or data.get("inputs", {}).get(pin, {})
            power = table.get("related_power", "VDD")
            if power not in self.powers:
                raise CellError(f"{name}: {pin} is related to {power}, which is no power port")
            self.related[pin] = (power, self.grounds[0])

        # a supply that only wiring capacitance reaches draws no energy worth a table
        terminals = set()
        for line in text.split("\n"):
            words = line.split()
            if words and words[0][0].isalpha() and words[0][0].lower() != "c" and not line.startswith("."):
                terminals.update(words[1:])
        self.used = [port for port in self.powers if port in terminals]
        self.area = lef_area(build / "lef" / f"{name}.lef", name)
