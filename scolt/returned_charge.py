import argparse
import copy
import dataclasses
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import cells, characterise, logic, measure, spice, verilog

ROOT = characterise.ROOT
MOS = re.compile(r"[np]mos", re.I)
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "s": 4}


class ChargeError(ValueError):
    pass


@dataclasses.dataclass
class Element:
    words: list
    kind: str
    roles: list

    @property
    def name(self):
        return self.words[0]

    @property
    def nodes(self):
        return self.words[1:1 + len(self.roles)]


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    models: list


@dataclasses.dataclass
class Probe:
    name: str
    vector: str
    sign: float


def statements(text):
    """Word lists of the statements of a netlist, with continuation lines joined and comments dropped."""
    found = []
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise ChargeError(f"line {number} continues nothing")
            found[-1].extend(" ".join(words)[1:].split())
        else:
            found.append(words)
    return found


def element(words):
    """An element with its kind (mos, capacitor or device) and one role per node, d, g, s and b for a MOS."""
    letter = words[0][0].lower()
    if letter in "xm":
        plain = []
        for word in words[1:]:
            if "=" in word:
                break
            plain.append(word)
        if len(plain) < 2:
            raise ChargeError(f"cannot tell the nodes of {words[0]}")
        nodes, model = plain[:-1], plain[-1]
        if MOS.search(model) and len(nodes) == 4:
            return Element(words, "mos", list("dgsb"))
        return Element(words, "device", [str(index) for index in range(len(nodes))])
    if letter in NODES and len(words) > NODES[letter] + 1:
        kind = "capacitor" if letter == "c" else "device"
        return Element(words, kind, [str(index) for index in range(NODES[letter])])
    raise ChargeError(f"cannot tell the nodes of {words[0]}")


def subcircuit(text, name):
    found = statements(text)
    starts = [index for index, words in enumerate(found) if words[0].lower() == ".subckt" and words[1:2] == [name]]
    if len(starts) != 1:
        raise ChargeError(f"the netlist holds {len(starts)} subcircuits {name}, expected one")
    elements, models = [], []
    for words in found[starts[0] + 1:]:
        if words[0].lower() == ".ends":
            return Subcircuit(name, found[starts[0]][2:], elements, models)
        if words[0].lower() == ".model":
            models.append(words)
        elif words[0].startswith("."):
            raise ChargeError(f"{name}: cannot split a subcircuit that holds {words[0]}")
        else:
            elements.append(element(words))
    raise ChargeError(f"subcircuit {name} has no .ends")


def _others(item, net):
    return [node for node in item.nodes if node.lower() != net.lower()]


def supply_part(item, role, net):
    if item.kind == "mos":
        return {"d": "channel", "s": "channel", "b": "well", "g": "gate"}[role]
    if item.kind == "capacitor":
        return f"wiring to {(_others(item, net) or [net])[0]}"
    return "other devices"


def input_part(supply, on_supply):
    def part(item, role, net):
        if item.kind == "mos":
            if role != "g":
                return "channel"
            return f"gates of {supply} devices" if item.name in on_supply else "other gates"
        if item.kind == "capacitor":
            return f"wiring to {supply}" if supply.lower() in map(str.lower, _others(item, net)) else "other wiring"
        return "other devices"
    return part


def devices_on(circuit, net):
    return {item.name for item in circuit.elements if item.kind != "capacitor" and net.lower() in map(str.lower, item.nodes)}


def split(circuit, net, classify):
    """({(element index, node index): part node} for every terminal on net, {part: part node})."""
    if net.lower() not in map(str.lower, circuit.ports):
        raise ChargeError(f"{net} is no port of {circuit.name}")
    if not devices_on(circuit, net):
        raise ChargeError(f"no device of {circuit.name} has a terminal on {net}")
    taken = {node.lower() for item in circuit.elements for node in item.nodes} | {port.lower() for port in circuit.ports}
    moved, parts = {}, {}
    for number, item in enumerate(circuit.elements):
        for index, (role, node) in enumerate(zip(item.roles, item.nodes)):
            if node.lower() != net.lower():
                continue
            part = classify(item, role, net)
            if part not in parts:
                parts[part] = f"{net}_part{len(parts)}"
                if parts[part].lower() in taken:
                    raise ChargeError(f"{circuit.name} already has a net {parts[part]}")
            moved[(number, index)] = parts[part]
    return moved, parts


def write(circuit, splits):
    """(the subcircuit with its terminals moved, {(net, part): the zero-volt source that joins the part to its net})."""
    moved = {key: node for nodes, _ in splits.values() for key, node in nodes.items()}
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for number, item in enumerate(circuit.elements):
        words = list(item.words)
        for index in range(len(item.roles)):
            words[1 + index] = moved.get((number, index), words[1 + index])
        lines.append(" ".join(words))
    sources = {}
    for net, (_, parts) in splits.items():
        tag = re.sub(r"\W", "_", net.lower())
        for index, (part, node) in enumerate(parts.items()):
            sources[(net, part)] = f"vpart_{tag}{index}"
            lines.append(f"{sources[(net, part)]} {net} {node} 0")
    lines += [" ".join(words) for words in circuit.models] + [".ends"]
    return "\n".join(lines) + "\n", sources


def probes(pin, supply, sources):
    """Currents to integrate, each signed so that charge delivered into the cell counts positive."""
    found = [Probe("supply", f"i(v{characterise.node(supply)})", -1.0), Probe("input", f"i(v{characterise.node(pin)})", -1.0)]
    for (net, part), source in sources.items():
        found.append(Probe(f"{'supply' if net == supply else 'input'}:{part}", f"i(v.xdut.{source})", 1.0))
    return found


def measures(found, window):
    start, end = window
    lines = []
    for index, probe in enumerate(found):
        lines += [f"meas tran q{index} integ {probe.vector} from={start:.12e} to={end:.12e}",
                  f"meas tran i{index} find {probe.vector} at={end:.12e}"]
    # meas echoes a find result in the same form as print, so each result is printed again under a name of its own
    for index in range(len(found)):
        lines += [f"let charge{index} = q{index}", f"let current{index} = i{index}", f"print charge{index}", f"print current{index}"]
    return lines


def charges(log, found, window):
    """{probe: (coulombs delivered over the window less the current still flowing at its end, that current)}."""
    names = [f"{kind}{index}" for index in range(len(found)) for kind in ("charge", "current")]
    printed = measure.read_printed(log, names)
    length = window[1] - window[0]
    result = {}
    for index, probe in enumerate(found):
        current = probe.sign * printed[f"current{index}"]
        result[probe.name] = (probe.sign * printed[f"charge{index}"] - current * length, current)
    return result


def add_up(total, parts, rel=1e-3):
    """What is left of total after the parts; it must lie within rel of the largest of them."""
    values = [total, *parts.values()]
    if not parts or not all(map(math.isfinite, values)) or max(map(abs, values)) == 0:
        raise ChargeError(f"cannot add up the parts {parts} to {total}")
    left = total - sum(parts.values())
    if abs(left) > rel * max(map(abs, values)):
        raise ChargeError(f"the parts sum to {sum(parts.values()):.4e} C against a total of {total:.4e} C")
    return left


def agrees(simulated, entry, tolerance):
    """The reason why simulated and entry disagree, or None."""
    if not (math.isfinite(simulated) and math.isfinite(entry)) or entry == 0 or simulated == 0:
        return f"cannot compare {simulated:.4e} J with {entry:.4e} J"
    if (simulated > 0) != (entry > 0):
        return f"{simulated:.4e} J and {entry:.4e} J differ in sign"
    if abs(simulated - entry) > tolerance * abs(entry):
        return f"{simulated:.4e} J lies {abs(simulated / entry - 1):.2%} from {entry:.4e} J, past {tolerance:.2%}"
    return None


def check(simulated, entry, swapped, tolerance):
    """Raises unless simulated agrees with entry and with none of the swapped entries."""
    if not 0 < tolerance < 1:
        raise ChargeError(f"a tolerance of {tolerance} is no share between 0 and 1")
    reason = agrees(simulated, entry, tolerance)
    if reason:
        raise ChargeError(f"the table entry disagrees: {reason}")
    alike = [label for label, value in swapped.items() if value is not None and agrees(simulated, value, tolerance) is None]
    if alike:
        raise ChargeError(f"the simulated energy matches the {' and the '.join(alike)} entry as well, so they cannot be told apart")


def _text(value):
    return str(value).strip().strip('"')


def units(library, corner, supply, volts):
    """{time, load, energy} of a Liberty file in seconds, farads and joules, once its corner is checked."""
    try:
        time_unit = verilog.unit(library, "time_unit")
        load_unit = verilog.unit(library, "capacitive_load_unit")
    except verilog.VerilogError as error:
        raise ChargeError(str(error)) from None
    if library["voltage_unit"] is None or _text(library["voltage_unit"]).lower() != "1v":
        raise ChargeError(f"the Liberty voltage_unit is {library['voltage_unit']}, not 1V")
    temperature = library["nom_temperature"]
    if temperature is None or not math.isclose(float(temperature), corner.temp, abs_tol=1e-6):
        raise ChargeError(f"the Liberty nom_temperature {temperature} is not the {corner.temp:g} C of {corner.name}")
    mapped = {_text(args[0]): float(args[1]) for args in library.get_attributes("voltage_map")}
    if supply not in mapped or not math.isclose(mapped[supply], volts, rel_tol=1e-6):
        raise ChargeError(f"the Liberty voltage_map gives {supply} {mapped.get(supply)} V, not {volts:g} V")
    # internal energy is in the voltage unit times the capacitance unit
    return {"time": time_unit, "load": load_unit, "energy": load_unit}


def entry(library, name, out, pin, supply, edge, at, grid):
    """Joules of one internal_power entry, or None where the pin has no group for that supply."""
    found = [group for group in library.get_groups("cell") if _text(group.args[0]) == name]
    if len(found) != 1:
        raise ChargeError(f"the Liberty file holds {len(found)} cells {name}, expected one")
    pins = [group for group in found[0].get_groups("pin") if _text(group.args[0]) == out]
    if len(pins) != 1:
        raise ChargeError(f"the Liberty cell {name} holds {len(pins)} pins {out}, expected one")
    groups = [group for group in pins[0].get_groups("internal_power")
              if _text(group["related_pin"]) == pin and _text(group["related_pg_pin"]) == supply]
    if not groups:
        return None
    if len(groups) > 1:
        raise ChargeError(f"{name}/{out} has {len(groups)} internal_power groups of {pin} and {supply}")
    table = groups[0].get_group(f"{edge}_power")
    if table is None:
        raise ChargeError(f"{name}/{out} has no {edge}_power of {pin} and {supply}")
    templates = {_text(group.args[0]): group for group in library.get_groups("power_lut_template")}
    template = templates.get(_text(table.args[0]))
    if template is None:
        raise ChargeError(f"the Liberty file has no power template {_text(table.args[0])}")
    try:
        values = [[float(value) for value in row] for row in table.get_array("values")]
        indices = [[float(value) for value in template.get_array(key)[0]] for key in ("index_1", "index_2")]
    except (TypeError, ValueError, IndexError, AttributeError) as error:
        raise ChargeError(f"{name}/{out} {edge}_power {supply}: {error}") from None
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise ChargeError(f"{name}/{out} {edge}_power {supply} does not fit its template")
    for axis, (index, place, point, unit) in enumerate(zip(indices, at, grid["points"], grid["units"]), 1):
        if place >= len(index) or not math.isclose(index[place] * unit, point, rel_tol=1e-4):
            raise ChargeError(f"index_{axis} of {_text(table.args[0])} does not hold {point:.4g} at place {place}")
    return values[at[0]][at[1]] * grid["energy"]


def expected(path, corner, cell, pin, out, supply, edge, at, settings, volts):
    """(the entry of the table, {label: the entry that a swapped edge or supply would have read})."""
    library = verilog.read(path)
    scale = units(library, corner, supply, volts)
    grid = {"points": (settings.slews[at[0]], settings.loads[at[1]]), "units": (scale["time"], scale["load"]),
            "energy": scale["energy"]}
    found = entry(library, cell.name, out, pin, supply, edge, at, grid)
    if found is None:
        raise ChargeError(f"{path} has no internal_power of {cell.name}/{out} for {pin} and {supply}")
    other = "fall" if edge == "rise" else "rise"
    swapped = {f"{other}_power {supply}": entry(library, cell.name, out, pin, supply, other, at, grid)}
    for port in cell.powers:
        if port == supply:
            continue
        value = entry(library, cell.name, out, pin, port, edge, at, grid)
        if value is None and port in cell.used:
            raise ChargeError(f"{path} has no internal_power of {cell.name}/{out} for {pin} and {port}")
        if value is not None:
            swapped[f"{edge}_power {port}"] = value
    return found, swapped


def arc(cell, pin, out, input_edge):
    """(side state, output edge) of the one arc from pin to out."""
    if pin not in cell.inputs or out not in cell.outputs:
        raise ChargeError(f"{cell.name} has no input {pin} or no output {out}")
    found = [sides for arc_pin, _, sides in logic.arcs(cell.functions[out], cell.inputs) if arc_pin == pin]
    if len(found) != 1 or len(found[0]) != 1:
        raise ChargeError(f"{cell.name}: {pin} to {out} needs exactly one arc with one side state")
    side = found[0][0]
    input_rises = input_edge == "rise"
    return side, characterise.EDGES[bool(cell.functions[out](side | {pin: 1})) == input_rises]


def deck(cell, corner, config, settings, netlist, pin, side, out, slew, load, window, found):
    low, high = characterise.rails(cell, corner, config, pin)
    first, second, end = settings.timing(slew)
    view = copy.copy(cell)
    view.netlist = Path(netlist)
    lines = characterise.circuit(view, corner, config)
    lines.append(f"v{characterise.node(pin)} {characterise.node(pin)} 0 "
                 f"pwl({characterise.pulse(low, high, first, second, settings.ramp(slew))})")
    for other, level in side.items():
        lines.append(f"v{characterise.node(other)} {characterise.node(other)} 0 "
                     f"{characterise.rails(cell, corner, config, other)[level]:.6g}")
    lines += [f"cload_{characterise.node(name)} {characterise.node(name)} 0 {load if name == out else settings.loads[0]:.6e}"
              for name in cell.outputs]
    control = [f"tran {settings.max_step:.3e} {end:.12e} 0 {settings.max_step:.3e}", *measures(found, window), "quit"]
    return "\n".join([f"* {cell.name} returned charge at {corner.name}", *lines, f".option noinit {settings.options}",
                      ".control", *control, ".endc", ".end", ""])


def simulate(cell, corner, config, settings, folder, init_folder, pin, out, supply, input_edge, at):
    """Figures of one input edge at one table point, with the charge of supply and of pin split by where it enters."""
    if supply not in cell.used:
        raise ChargeError(f"{cell.name} has no energy table of {supply}")
    if not (0 <= at[0] < len(settings.slews) and 0 <= at[1] < len(settings.loads)):
        raise ChargeError(f"the table point {at} lies outside the {len(settings.slews)} by {len(settings.loads)} grid")
    side, edge = arc(cell, pin, out, input_edge)
    slew, load = settings.slews[at[0]], settings.loads[at[1]]
    window = settings.windows(slew)[0 if input_edge == "rise" else 1]
    volts = characterise.supplies(cell, corner, config)

    circuit = subcircuit(cell.netlist.read_text(), cell.name)
    splits = {supply: split(circuit, supply, supply_part),
              pin: split(circuit, pin, input_part(supply, devices_on(circuit, supply)))}
    text, sources = write(circuit, splits)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(text)
    found = probes(pin, supply, sources)
    started = time.monotonic()
    log = spice.run(deck(cell, corner, config, settings, folder / "split.spice", pin, side, out, slew, load, window, found),
                    folder, init_folder)
    seconds = time.monotonic() - started

    measured = charges(log, found, window)
    figures = {"edge": edge, "slew": slew, "load": load, "window": window, "volts": volts[supply], "seconds": seconds,
               "supply": measured["supply"][0], "standing": measured["supply"][1], "input": measured["input"][0]}
    for group in ("supply", "input"):
        figures[f"{group} parts"] = {name.split(":", 1)[1]: value for name, (value, _) in measured.items()
                                     if name.startswith(f"{group}:")}
        figures[f"{group} left"] = add_up(figures[group], figures[f"{group} parts"])
    figures["energy"] = volts[supply] * figures["supply"]
    if edge == "rise" and cell.related[out][0] == supply:
        out_low, out_high = characterise.rails(cell, corner, config, out)
        figures["energy"] -= load * volts[supply] * (out_high - out_low)
    return figures


def report(cell, corner, path, pin, out, supply, at, figures, table, swapped, tolerance):
    femto = 1e15
    difference = f"{(figures['energy'] / table - 1) * 100:+.3f} %" if table else "none, the entry is 0"
    lines = [f"cell = {cell.name}", f"corner = {corner.name}", f"liberty = {path}",
             f"table = {figures['edge']}_power of {out}, related_pin {pin}, related_pg_pin {supply}",
             f"input slew = {figures['slew'] * 1e12:g} ps (index {at[0]})", f"load = {figures['load'] * femto:g} fF (index {at[1]})",
             f"window = {figures['window'][0] * 1e9:.4f} ns to {figures['window'][1] * 1e9:.4f} ns",
             f"entry = {table * femto:.4f} fJ", f"simulated = {figures['energy'] * femto:.4f} fJ",
             f"difference = {difference} (tolerance {tolerance * 100:g} %)",
             f"{supply} charge = {figures['supply'] * femto:.4f} fC",
             *[f"{supply} {part} = {value * femto:.4f} fC" for part, value in figures["supply parts"].items()],
             f"{supply} parts left over = {figures['supply left'] * femto:.1e} fC",
             f"{supply} standing current = {figures['standing'] * 1e12:.3f} pA",
             f"{pin} charge = {figures['input'] * femto:.4f} fC",
             *[f"{pin} {part} = {value * femto:.4f} fC" for part, value in figures["input parts"].items()],
             f"{pin} parts left over = {figures['input left'] * femto:.1e} fC",
             *[f"swapped {label} = {value * femto:.4f} fJ" for label, value in swapped.items()],
             f"ngspice time = {figures['seconds']:.1f} s"]
    return "\n".join(lines)


def typical_corner(config):
    found = [corner for corner in config.corners if corner.process == "tt"]
    if len(found) != 1:
        raise ChargeError(f"{config.path} has {len(found)} typical corners, and one is needed")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the charge that a supply delivers on one input edge by where it "
                                                 "enters the cell, and compare its energy with the Liberty table.")
    parser.add_argument("--config", default="signoff/central.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--lib", help="Liberty file, BUILD/lib/scolt_CORNER.lib when absent")
    parser.add_argument("--settings", default=str(ROOT / "characterisation.toml"))
    parser.add_argument("--root", default=str(ROOT), help="the folder that holds cells/NAME/cell.toml")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", help="the typical corner when absent")
    parser.add_argument("--pin", help="the input that moves, the first input when absent")
    parser.add_argument("--output", help="the output whose table is read, the first output when absent")
    parser.add_argument("--supply", default="VDD")
    parser.add_argument("--input-edge", choices=characterise.EDGES, default="rise")
    parser.add_argument("--slew-index", type=int, default=2)
    parser.add_argument("--load-index", type=int, default=0)
    parser.add_argument("--tolerance", type=float, default=0.02, help="relative, as a share of the entry")
    args = parser.parse_args(argv)

    try:
        config = spice.Config(args.config, ROOT)
        corner = config.corner(args.corner) if args.corner else typical_corner(config)
        settings = characterise.Settings(args.settings)
        build = Path(args.build)
        cell = cells.Cell(args.cell, build, root=Path(args.root))
        pin = args.pin or next(iter(cell.inputs), None)
        out = args.output or next(iter(cell.outputs), None)
        at = (args.slew_index, args.load_index)
        folder = build / "returned_charge" / corner.name / f"{cell.name}_{pin}_{args.input_edge}_slew{at[0]}_load{at[1]}"
        init_folder = spice.spiceinit(build / "returned_charge" / "spice", config)
        figures = simulate(cell, corner, config, settings, folder, init_folder, pin, out, args.supply, args.input_edge, at)
        path = Path(args.lib) if args.lib else build / "lib" / f"scolt_{corner.name}.lib"
        table, swapped = expected(path, corner, cell, pin, out, args.supply, figures["edge"], at, settings, figures["volts"])
        print(report(cell, corner, path, pin, out, args.supply, at, figures, table, swapped, args.tolerance))
        check(figures["energy"], table, swapped, args.tolerance)
    except (ChargeError, characterise.CharError, spice.SpiceError, cells.CellError, measure.MeasureError,
            verilog.VerilogError, OSError) as error:
        print(f"returned_charge: {error}", file=sys.stderr)
        return 1
    print("check = pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
