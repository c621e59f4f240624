import argparse
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import bench, convert, measure, spice, verilog

TOLERANCE = 0.02
# a pair also agrees within these, because a bilinear read of a 7 by 7 table is a few percent off on a small entry
FLOORS = {"delay": 1e-12, "energy": 1e-16, "standby": 1e-15}
STATES = [("vdd", "low"), ("vddh", "low"), ("vdd", "high"), ("vddh", "high")]


class CheckError(RuntimeError):
    pass


def liberty_point(path, cell, spec):
    """{delay_rise, delay_fall, energy_SUPPLY_EDGE} of the converter's A to X arc at the bench's slew and load, in
    seconds and joules; energies are the internal ones, without the load."""
    library = verilog.read(path)
    time_unit, load_unit = verilog.unit(library, "time_unit"), verilog.unit(library, "capacitive_load_unit")
    voltage = {str(pair[0]): float(pair[1]) for pair in library.get_attributes("voltage_map")}
    energy_unit = load_unit  # a power table holds capacitance times volts squared
    templates = {verilog._text(group.args[0]): group for group in
                 library.get_groups("lu_table_template") + library.get_groups("power_lut_template")}
    cells = [group for group in library.get_groups("cell") if verilog._text(group.args[0]) == cell]
    if len(cells) != 1:
        raise CheckError(f"{path} holds {len(cells)} cells named {cell}")
    pins = [pin for pin in cells[0].get_groups("pin") if verilog._text(pin.args[0]) == "X"]
    if len(pins) != 1:
        raise CheckError(f"{path}: {cell} has no single pin X")
    slew, load = spec.slew / time_unit, spec.load / load_unit

    def value(group, name, scale):
        tables = group.get_groups(name)
        if len(tables) != 1:
            raise CheckError(f"{path}: {cell}/X has {len(tables)} {name} tables")
        template = templates.get(verilog._text(tables[0].args[0]))
        if template is None:
            raise CheckError(f"{path}: {cell}/X {name} names no known template")
        return verilog.interpolate(tables[0], template, slew, load) * scale

    found = {}
    timings = [group for group in pins[0].get_groups("timing") if verilog._text(group["related_pin"]) == "A"]
    if len(timings) != 1:
        raise CheckError(f"{path}: {cell}/X has {len(timings)} timing groups from A")
    found["delay_rise"] = value(timings[0], "cell_rise", time_unit)
    found["delay_fall"] = value(timings[0], "cell_fall", time_unit)
    for group in pins[0].get_groups("internal_power"):
        supply = verilog._text(group["related_pg_pin"]).lower()
        if supply not in ("vdd", "vddh") or f"{supply}" not in {name.lower() for name in voltage}:
            raise CheckError(f"{path}: {cell}/X has internal power for {supply}")
        for edge in ("rise", "fall"):
            key = f"energy_{supply}_{edge}"
            if key in found:
                raise CheckError(f"{path}: {cell}/X has two {edge}_power tables for {supply}")
            found[key] = value(group, f"{edge}_power", energy_unit)
    missing = [f"energy_{supply}_{edge}" for supply in ("vdd", "vddh") for edge in ("rise", "fall")
               if f"energy_{supply}_{edge}" not in found]
    if missing:
        raise CheckError(f"{path}: {cell}/X has no {', '.join(missing)}")
    return found


def plain_standby(context, deck):
    """The four standby currents of the hand-written deck, run beside the bench's header and netlist."""
    folder = context.folder / "plain"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(context.header, folder / "header.spice")
    shutil.copy(context.netlist, folder / "cells.spice")
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the deck {deck}: {error.strerror}") from None
    spice.run(text, folder, context.init)
    names = [f"i{supply}_{level}" for supply, level in STATES]
    printed = measure.read_printed((folder / "ngspice.log").read_text(), names)
    return {(supply, level): printed[f"i{supply}_{level}"] for supply, level in STATES}


def compare(pairs, tolerance=TOLERANCE, floors=FLOORS):
    """Lines 'name: bench, reference, difference'. A pair fails where it lies further apart than both the tolerance
    and the floor of its kind (the name's first word), or where either side is missing or the reference is 0."""
    lines, failed = [], []
    for name, (measured, reference) in pairs.items():
        floor = floors[name.split("_")[0]]
        if measured is None or reference is None or reference == 0:
            failed.append(name)
            lines.append(f"{name}: {measured}, {reference}, no difference can be formed")
            continue
        difference = measured / reference - 1
        lines.append(f"{name}: {measured:.6g}, {reference:.6g}, {difference:+.2%}")
        if abs(difference) > tolerance and abs(measured - reference) > floor:
            failed.append(name)
    return lines, failed


def check(context, cell, library, deck, spec):
    device = convert.instance(context.netlist, cell)
    found = convert.edge_figures(convert.transient(context, spec, cell, device), context, spec)
    table = liberty_point(library, cell, spec)
    load_energy = spec.load * context.vddh ** 2
    pairs = {f"delay_{edge}": (found[f"delay_{edge}"], table[f"delay_{edge}"]) for edge in ("rise", "fall")}
    for supply in ("vdd", "vddh"):
        for edge in ("rise", "fall"):
            bench_energy = found[f"energy_{supply}_{edge}"]
            if supply == "vddh" and edge == "rise":
                bench_energy -= load_energy
            pairs[f"energy_{supply}_{edge}"] = (bench_energy, table[f"energy_{supply}_{edge}"])
    currents = convert.standby(context, spec, cell, device)
    plain = plain_standby(context, deck)
    for state in STATES:
        pairs[f"standby_{state[0]}_{state[1]}"] = (currents[state], plain[state])
    return compare(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the convert bench with the Liberty and a hand-written standby deck.")
    parser.add_argument("--config", default="signoff/central.toml")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--out", default="build/bench/convert_check")
    args = parser.parse_args(argv)
    try:
        context = bench.from_config(args.config, args.corner, [args.extracted], Path(args.out) / args.corner / args.cell)
        lines, failed = check(context, args.cell, args.lib, args.deck, convert.edges())
    except (CheckError, bench.BenchError, spice.SpiceError, measure.MeasureError, verilog.VerilogError) as error:
        print(f"convert_check: {error}", file=sys.stderr)
        return 1
    print(f"cell = {args.cell}\ncorner = {args.corner}")
    print("\n".join(lines))
    if failed:
        print(f"convert_check: {', '.join(failed)} differ by more than {TOLERANCE:.0%} and their floor", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
