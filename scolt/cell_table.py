import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import characterise, verilog

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LEF = "sg13g2_stdcell.lef"
# label, our Liberty and the kit's Liberty of each corner
CORNERS = (("typ", "scolt_typ_1p20V_3p30V_25C", "sg13g2_stdcell_typ_1p20V_25C"),
           ("slow", "scolt_slow_1p08V_3p00V_125C", "sg13g2_stdcell_slow_1p08V_125C"))
THRESHOLDS = tuple(f"{kind}_pct_{edge}" for kind in ("input_threshold", "output_threshold", "slew_lower_threshold",
                                                      "slew_upper_threshold") for edge in ("rise", "fall")) + ("slew_derate_from_library",)
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TRANSITIONS = ("input_net_transition", "input_transition_time")
LOAD = "total_output_net_capacitance"
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_power", "fall_power")


class TableError(ValueError):
    pass


def text(value):
    return str(value).strip().strip('"')


def attribute(group, name, where):
    if group[name] is None:
        raise TableError(f"{where} has no {name}")
    try:
        value = float(text(group[name]))
    except ValueError:
        raise TableError(f"{where}: {name} {text(group[name])!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {name} is {value}")
    return value


def scaled(library, name, base):
    """A unit such as "1pW" or "100mV" in SI units."""
    value = text(library[name]) if library[name] is not None else ""
    found = re.fullmatch(rf"(1|10|100)([munpf]?){base}", value)
    if not found:
        raise TableError(f"the library's {name} {value!r} is not 1, 10 or 100 of a {base} unit")
    return float(found.group(1)) * PREFIXES[found.group(2)]


class Axes:
    """The indices of one table, each its own or else its template's."""

    def __init__(self, table, template):
        self.table, self.template = table, template

    def get_array(self, name):
        source = self.table if self.table[name] is not None else self.template
        if source[name] is None:
            raise TableError(f"neither the table nor its template has {name}")
        index = np.array(source.get_array(name), float).ravel()
        if len(index) < 1 or np.any(np.diff(index) <= 0) or not np.all(np.isfinite(index)):
            raise TableError(f"{name} does not rise")
        return index


class Library:
    def __init__(self, path):
        self.path = Path(path)
        self.group = verilog.read(path)
        if self.group.group_name != "library":
            raise TableError(f"{path} holds a {self.group.group_name} group, not a library")
        self.cells = {text(cell.args[0]): cell for cell in self.group.get_groups("cell")}
        try:
            self.time = verilog.unit(self.group, "time_unit")
            self.capacitance = verilog.unit(self.group, "capacitive_load_unit")
            self.voltage = scaled(self.group, "voltage_unit", "V")
            self.power = scaled(self.group, "leakage_power_unit", "W")
        except (verilog.VerilogError, TableError) as error:
            raise TableError(f"{path}: {error}") from None
        self.energy = self.capacitance * self.voltage ** 2
        self.templates = {family: {text(group.args[0]): group for group in self.group.get_groups(family)}
                          for family in ("lu_table_template", "power_lut_template")}
        self.thresholds = {name: attribute(self.group, name, str(path)) for name in THRESHOLDS}

    def value(self, group, kind, family, point, where):
        """One table of group at point (slew, load) in library units."""
        tables = group.get_groups(kind)
        if len(tables) != 1:
            raise TableError(f"{where} has {len(tables) or 'no'} {kind} table{'s' if tables else ''}, and one is needed")
        table = tables[0]
        name = text(table.args[0]) if table.args else ""
        template = self.templates[family].get(name)
        if template is None:
            raise TableError(f"{where}: {kind} names the template {name!r}, which is no {family} of {self.path.name}")
        variables = tuple(text(template[f"variable_{at}"]) if template[f"variable_{at}"] is not None else ""
                          for at in (1, 2, 3))
        if variables[0] in TRANSITIONS and variables[1:] == (LOAD, ""):
            at = point
        elif variables[1] in TRANSITIONS and (variables[0], variables[2]) == (LOAD, ""):
            at = point[::-1]
        else:
            raise TableError(f"{where}: the template {name} has the variables {', '.join(filter(None, variables))}, "
                             f"and the table needs the input transition and {LOAD}")
        if table["values"] is None:
            raise TableError(f"{where}: {kind} has no values")
        try:
            result = verilog.interpolate(table, Axes(table, template), *at)
        except (verilog.VerilogError, TableError) as error:
            raise TableError(f"{where}: {kind}: {error}") from None
        except (TypeError, ValueError) as error:
            raise TableError(f"{where}: {kind} is garbled ({error})") from None
        if not math.isfinite(result):
            raise TableError(f"{where}: {kind} gives {result} at the point")
        return result


def figures(library, name, slew, load):
    """One cell's figures in SI units at slew (s) and load (F); delays, slews and energy are the greatest over its inputs.
    A cell without inputs (a tie cell) has only its leakage, and no delay, slew or energy."""
    cell = library.cells.get(name)
    if cell is None:
        raise TableError(f"{library.path} has no cell {name}")
    where = f"{library.path.name}: {name}"
    if cell.get_groups("ff") or cell.get_groups("latch") or cell.get_groups("statetable"):
        raise TableError(f"{where} is sequential, and the table takes combinational cells only")
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    directions = {pin: text(group["direction"]) if group["direction"] is not None else "" for pin, group in pins.items()}
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    others = [pin for pin, direction in directions.items() if direction not in ("input", "output")]
    if others:
        raise TableError(f"{where}/{others[0]} has the direction {directions[others[0]]!r}")
    if not inputs:
        if not outputs:
            raise TableError(f"{where} has neither input nor output")
        for pin in outputs:
            if pins[pin].get_groups("timing") or pins[pin].get_groups("internal_power"):
                raise TableError(f"{where}/{pin} has a timing or internal_power group, and the cell has no input")
        return {**dict.fromkeys(DELAYS), "capacitances": {}, "energy": None, "supplies": [],
                "leakage": attribute(cell, "cell_leakage_power", where) * library.power}
    if len(outputs) != 1:
        raise TableError(f"{where} has {len(outputs)} outputs, and the table takes cells with exactly one")
    output = outputs[0]
    capacitances = {pin: attribute(pins[pin], "capacitance", f"{where}/{pin}") * library.capacitance for pin in inputs}
    point = (slew / library.time, load / library.capacitance)

    # timing arcs
    arcs = {}
    for timing in pins[output].get_groups("timing"):
        related = text(timing["related_pin"]) if timing["related_pin"] is not None else ""
        kind = text(timing["timing_type"]) if timing["timing_type"] is not None else "combinational"
        if related not in inputs:
            raise TableError(f"{where}: a timing group of {output} has the related_pin {related!r}, which is no input")
        if kind != "combinational":
            raise TableError(f"{where}: {related} to {output} is a {kind} arc, and the table takes combinational ones")
        if related in arcs:
            raise TableError(f"{where}: {related} to {output} has more than one timing group")
        arcs[related] = {table: library.value(timing, table, "lu_table_template", point, f"{where}: {related} to {output}")
                         * library.time for table in DELAYS}

    # internal energy, summed over the supplies of each arc
    energies, seen, supplies = {}, set(), set()
    for power in pins[output].get_groups("internal_power"):
        related = text(power["related_pin"]) if power["related_pin"] is not None else ""
        supply = text(power["related_pg_pin"]) if power["related_pg_pin"] is not None else ""
        if related not in inputs:
            raise TableError(f"{where}: an internal_power group of {output} has the related_pin {related!r}, which is no input")
        if (related, supply) in seen:
            raise TableError(f"{where}: {related} to {output} has more than one internal_power group"
                             + (f" on {supply}" if supply else ""))
        seen.add((related, supply))
        if supply:
            supplies.add(supply)
        place = f"{where}: internal_power of {related} to {output}" + (f" on {supply}" if supply else "")
        energies[related] = energies.get(related, 0.0) + sum(
            library.value(power, kind, "power_lut_template", point, place) for kind in ENERGIES) * library.energy

    for found, what in ((arcs, "timing group"), (energies, "internal_power group")):
        missing = [pin for pin in inputs if pin not in found]
        if missing:
            raise TableError(f"{where} has no {what} from {missing[0]} to {output}")
    result = {kind: max(arcs[pin][kind] for pin in inputs) for kind in DELAYS}
    result.update(capacitances=capacitances, energy=max(energies.values()), supplies=sorted(supplies),
                  leakage=attribute(cell, "cell_leakage_power", where) * library.power)
    return result


def flop_figures(library, name, slew, load):
    """One flip-flop's figures in SI units at slew (s) and load (F): the capacitance of its clock and greatest over its
    data pins, its leakage, and CK to Q delays of each output that shows a stored bit as it is (an inverted output,
    such as Q_N, is left out)."""
    cell = library.cells.get(name)
    if cell is None:
        raise TableError(f"{library.path} has no cell {name}")
    where = f"{library.path.name}: {name}"
    groups = cell.get_groups("ff")
    if not groups:
        raise TableError(f"{where} has no ff group")
    states, clocks, data = {}, set(), []
    for group in groups:
        if len(group.args) != 2 or group["clocked_on"] is None or group["next_state"] is None:
            raise TableError(f"{where}: an ff group needs two state names, clocked_on and next_state")
        states[text(group.args[0])] = len(states)
        clocks.add(text(group["clocked_on"]))
        data.append(text(group["next_state"]))
    if len(clocks) != 1:
        raise TableError(f"{where} has {len(clocks)} clocks, and the table takes flip-flops on one")
    clock = clocks.pop()
    pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    for pin in [clock, *data]:
        if pin not in pins or pins[pin]["direction"] is None or text(pins[pin]["direction"]) != "input":
            raise TableError(f"{where}: {pin} is no input pin")
    capacitances = {pin: attribute(pins[pin], "capacitance", f"{where}/{pin}") * library.capacitance for pin in [clock, *data]}
    outputs = {}
    for pin, group in pins.items():
        function = text(group["function"]) if group["function"] is not None else ""
        if group["direction"] is None or text(group["direction"]) != "output" or function not in states:
            continue
        edges = [timing for timing in group.get_groups("timing")
                 if timing["timing_type"] is not None and text(timing["timing_type"]) == "rising_edge"
                 and timing["related_pin"] is not None and text(timing["related_pin"]) == clock]
        if len(edges) != 1:
            raise TableError(f"{where}/{pin} has {len(edges)} rising_edge timing groups from {clock}, and one is needed")
        outputs[pin] = {"bit": states[function], **{kind: library.value(edges[0], kind, "lu_table_template", (slew / library.time, load / library.capacitance),
                                                                        f"{where}: {clock} to {pin}") * library.time for kind in ("cell_rise", "cell_fall")}}
    if sorted(output["bit"] for output in outputs.values()) != list(range(len(states))):
        raise TableError(f"{where}: every stored bit needs exactly one output that shows it")
    return {"bits": len(states), "clock": capacitances[clock], "data": max(capacitances[pin] for pin in data),
            "outputs": dict(sorted(outputs.items(), key=lambda item: item[1]["bit"])),
            "leakage": attribute(cell, "cell_leakage_power", where) * library.power}


def paired(pairs, lib, lef, kit):
    """(corner label, library, cell, LEF file) of each of our cells and then its kit cells, corner by corner. Our
    Liberty and the kit's must share every threshold."""
    for label, ours_name, kit_name in CORNERS:
        ours, theirs = Library(Path(lib) / f"{ours_name}.lib"), Library(Path(kit) / "lib" / f"{kit_name}.lib")
        for name in THRESHOLDS:
            if ours.thresholds[name] != theirs.thresholds[name]:
                raise TableError(f"{ours.path.name} and {theirs.path.name} differ in {name} "
                                 f"({ours.thresholds[name]:g} against {theirs.thresholds[name]:g})")
        for ours_cell, kit_cells in pairs:
            yield label, ours, ours_cell, Path(lef) / f"{ours_cell}.lef"
            for kit_cell in kit_cells:
                yield label, theirs, kit_cell, Path(kit) / "lef" / KIT_LEF


def list_table(rows):
    """RST lines of a list-table whose first row is its header."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines += [f"   * - {row[0]}", *(f"     - {entry}".rstrip() for entry in row[1:])]
    return lines


def flop_rows(pairs, lib, lef, kit, slew, load):
    """The RST text of the flip-flops beside the kit's: one row per output, with its delays less those of bit 0."""
    rows, lefs = [], []
    for label, library, cell, lef_file in paired(pairs, lib, lef, kit):
        found, size = flop_figures(library, cell, slew, load), width(lef_file, cell)
        lefs.append(lef_file)
        first = next(iter(found["outputs"].values()))
        for pin, output in found["outputs"].items():
            skews = ["", ""] if output is first else [figure((output[kind] - first[kind]) * 1e12, 2) for kind in ("cell_rise", "cell_fall")]
            rows.append([label, cell, pin, f"{size:g}", figure(size / found["bits"]), figure(found["clock"] * 1e15),
                         figure(found["data"] * 1e15), figure(output["cell_rise"] * 1e12), figure(output["cell_fall"] * 1e12),
                         *skews, figure(found["leakage"] / found["bits"] * 1e12)])
    header = ["corner", "cell", "output", "width (um)", "width per bit (um)", "clock cap (fF)", "data cap (fF)",
              "CK to Q rise (ps)", "CK to Q fall (ps)", "rise skew to bit 0 (ps)", "fall skew to bit 0 (ps)", "leakage per bit (pW)"]
    named = ", ".join(shown(path) for path in dict.fromkeys(lefs))
    lines = ["", f".. flip-flops from the same Liberty files and {named}", "",
             f"Flip-flops at {slew * 1e12:g} ps clock slew and {load * 1e15:g} fF on each output. The data capacitance is the greatest",
             "over the data pins, and the skew is each output's delay less that of the first bit's output. Inverted outputs",
             "(Q_N) are left out.", ""]
    return "\n".join(lines + list_table([header, *rows])) + "\n"


def width(path, name):
    """A macro's width in um from its SIZE in a LEF file."""
    try:
        content = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", content, re.M | re.S)
    if not macro:
        raise TableError(f"{path} has no MACRO {name}")
    sizes = re.findall(r"^\s*SIZE\b(.*)$", macro.group(1), re.M)
    if len(sizes) != 1:
        raise TableError(f"{path}: MACRO {name} has {len(sizes)} SIZE statements, and one is needed")
    found = re.fullmatch(r"\s*(\S+)\s+BY\s+(\S+)\s*;\s*", sizes[0])
    try:
        value = float(found.group(1)) if found else math.nan
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise TableError(f"{path}: MACRO {name} has the SIZE{sizes[0]}, which gives no width")
    return value


def figure(value, digits=3):
    """value to digits significant figures, without an exponent."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{round(value, places):.{places}f}"


def pair(argument):
    """(ours, [kit cells]) from OURS=KIT, OURS=KIT+KIT for a cell that the kit splits, or OURS= for one it lacks."""
    found = re.fullmatch(r"([A-Za-z_]\w*)=((?:[A-Za-z_]\w*)(?:\+[A-Za-z_]\w*)*)?", argument)
    if not found:
        raise TableError(f"--pair {argument!r} is not OURS=KIT, OURS=KIT+KIT or OURS=")
    return found.group(1), found.group(2).split("+") if found.group(2) else []


def shown(path):
    """A path as the comment names it: under $PDK_ROOT or the repository where it lies there."""
    path = Path(path).resolve()
    for base, label in ((os.environ.get("PDK_ROOT"), "$PDK_ROOT/"), (ROOT, "")):
        if base and path.is_relative_to(Path(base).resolve()):
            return label + str(path.relative_to(Path(base).resolve()))
    return str(path)


def write(pairs, lib, lef, kit, slew, load):
    """The RST text of the table at slew (s) and load (F)."""
    rows, libraries, lefs = [], [], []
    for label, library, cell, lef_file in paired(pairs, lib, lef, kit):
        found = figures(library, cell, slew, load)
        rows.append((label, cell, width(lef_file, cell), found))
        libraries.append(library.path)
        lefs.append(lef_file)
    ours = [path for path in dict.fromkeys(libraries) if Path(path).is_relative_to(Path(lib))]
    theirs = [path for path in dict.fromkeys(libraries) if path not in ours]
    sources = list(dict.fromkeys(ours + [path for path in lefs if path.parent == Path(lef)] + theirs
                                 + [path for path in lefs if path.parent != Path(lef)]))

    pins = list(dict.fromkeys(pin for *_, found in rows for pin in found["capacitances"]))
    header = ["corner", "cell", "width (um)", *(f"{pin} cap (fF)" for pin in pins), "rise delay (ps)", "fall delay (ps)",
              "rise slew (ps)", "fall slew (ps)", "energy (fJ)", "leakage (pW)"]
    body = []
    for label, cell, size, found in rows:
        energy = "" if found["energy"] is None else figure(found["energy"] * 1e15)
        if found["supplies"] and found["supplies"] != ["VDD"]:
            energy += f" ({' + '.join(found['supplies'])})"
        body.append([label, cell, f"{size:g}",
                     *(figure(found["capacitances"][pin] * 1e15) if pin in found["capacitances"] else "" for pin in pins),
                     *("" if found[kind] is None else figure(found[kind] * 1e12) for kind in DELAYS), energy,
                     figure(found["leakage"] * 1e12)])
    lines = [f".. generated by scolt/cell_table.py from {', '.join(shown(path) for path in sources)}",
             f"   at {slew * 1e12:g} ps input slew and {load * 1e15:g} fF load. Energy is rise_power plus fall_power of",
             "   the output, summed over the supplies where a cell splits it by related_pg_pin (named beside the figure",
             "   where they are other than VDD alone). Delays, slews and energies are the greatest over the inputs.", ""]
    return "\n".join(lines + list_table([header, *body])) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write an RST table of SCOLT cells beside the kit's, from Liberty and LEF.")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pair", action="append", required=True, metavar="OURS=KIT")
    parser.add_argument("--flop", action="append", default=[], metavar="OURS=KIT", help="a flip-flop and the kit's")
    parser.add_argument("--lib", default=str(ROOT / "lib"), help="the folder of our Liberty files")
    parser.add_argument("--lef", default=str(ROOT / "lef"), help="the folder of our LEF files")
    parser.add_argument("--kit", help=f"the kit's sg13g2_stdcell folder, by default $PDK_ROOT/{KIT}")
    parser.add_argument("--settings", default=str(ROOT / "characterisation.toml"))
    args = parser.parse_args(argv)
    try:
        pairs = [pair(argument) for argument in args.pair]
        if args.kit is None and not os.environ.get("PDK_ROOT"):
            raise TableError("PDK_ROOT is not set, and no --kit was given")
        kit = Path(args.kit) if args.kit else Path(os.environ["PDK_ROOT"]) / KIT
        settings = characterise.Settings(args.settings)
        content = write(pairs, args.lib, args.lef, kit, settings.verilog_slew, settings.verilog_load)
        if args.flop:
            content += flop_rows([pair(argument) for argument in args.flop], args.lib, args.lef, kit, settings.verilog_slew, settings.verilog_load)
    except (TableError, verilog.VerilogError, characterise.CharError) as error:
        print(f"cell_table: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
