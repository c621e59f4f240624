import re
import tomllib
from pathlib import Path

from scolt import logic

ROOT = Path(__file__).resolve().parent.parent
GROUND = re.compile(r"VSS\w*|GND", re.I)
ROLES = ("logic", "tap", "level_shifter")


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


class Cell:
    """A cell as the characteriser sees it: ports of its extracted netlist, directions of its schematic, its
    functions and supplies from cells/NAME/cell.toml, and its area from its LEF."""

    def __init__(self, name, build, root=ROOT):
        self.name = name
        build = Path(build)
        try:
            with open(root / "cells" / name / "cell.toml", "rb") as stream:
                data = tomllib.load(stream)
        except OSError as error:
            raise CellError(f"{name}: cannot read cells/{name}/cell.toml: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise CellError(f"{name}: cells/{name}/cell.toml: {error}") from None
        self.role = data.get("role", "logic")
        if self.role not in ROLES:
            raise CellError(f"{name}: role {self.role!r} is none of {', '.join(ROLES)}")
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
        self.functions, self.related = {}, {}
        for pin in self.outputs:
            try:
                self.functions[pin] = logic.Function(str(declared[pin]["function"]))
            except (KeyError, logic.FunctionError) as error:
                raise CellError(f"{name}: output {pin} needs a readable function ({error})") from None
            if unknown := set(self.functions[pin].pins) - set(self.inputs):
                raise CellError(f"{name}: the function of {pin} names {' '.join(sorted(unknown))}, which are no inputs")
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
