import argparse
import concurrent.futures
import dataclasses
import json
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import cells, libwrite, logic, measure, spice

ROOT = Path(__file__).resolve().parent.parent
EDGES = ("fall", "rise")


class CharError(RuntimeError):
    pass


class Settings:
    def __init__(self, path=ROOT / "characterisation.toml"):
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
            tables, limits, run = data["tables"], data["thresholds"], data["transient"]
            self.slews = [float(value) * 1e-9 for value in tables["slews_ns"]]
            self.loads = [float(value) * 1e-12 for value in tables["loads_pf"]]
            self.thresholds = {name: float(limits[name]) / 100 for name in ("input", "output", "slew_lower", "slew_upper")}
            self.max_step = float(run["max_step_ns"]) * 1e-9
            self.lead = float(run["lead_ns"]) * 1e-9
            self.settle = float(run["settle_ns"]) * 1e-9
            self.settle_per_farad = float(run["settle_ns_per_pf"]) * 1e-9 / 1e-12
            self.settled = float(run["settled"])
            self.options = str(run["options"])
            self.capacitance_slew = float(data["capacitance"]["slew_ns"]) * 1e-9
            self.leakage_options = str(data["leakage"]["options"])
            self.verilog_slew = float(data["verilog"]["slew_ns"]) * 1e-9
            self.verilog_load = float(data["verilog"]["load_pf"]) * 1e-12
        except OSError as error:
            raise CharError(f"cannot read {path}: {error.strerror}") from None
        except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise CharError(f"{path}: {error!r}") from None
        for name, index in (("slews", self.slews), ("loads", self.loads)):
            if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])) or index[0] <= 0:
                raise CharError(f"{path}: {name} must rise from above zero")
        if not self.thresholds["slew_lower"] < self.thresholds["input"] < self.thresholds["slew_upper"]:
            raise CharError(f"{path}: the input threshold must lie between the slew thresholds")
        if not self.thresholds["slew_lower"] < self.thresholds["output"] < self.thresholds["slew_upper"]:
            raise CharError(f"{path}: the output threshold must lie between the slew thresholds")

    def ramp(self, slew):
        """The length of a straight rail-to-rail ramp whose slew thresholds lie slew apart."""
        return slew / (self.thresholds["slew_upper"] - self.thresholds["slew_lower"])

    def marks(self, kind):
        return {"lower": self.thresholds["slew_lower"], "middle": self.thresholds[kind], "upper": self.thresholds["slew_upper"]}

    def timing(self, slew):
        """(first edge, second edge, end) of a run with one edge each way, long enough for the heaviest load."""
        ramp = self.ramp(slew)
        settle = self.settle + self.settle_per_farad * self.loads[-1]
        first = self.lead + ramp / 2
        second = first + ramp + settle
        return first, second, second + ramp / 2 + settle

    def windows(self, slew):
        first, second, end = self.timing(slew)
        guard = self.lead / 2
        half = self.ramp(slew) / 2
        return (first - half - guard, second - half - guard), (second - half - guard, end)


@dataclasses.dataclass
class Job:
    name: str
    folder: Path
    deck: str
    parse: object
    transients: int


def node(port):
    return port.lower()


def supplies(cell, corner, config):
    return {port: config.supply(port, corner) for port in cell.powers + cell.grounds}


def circuit(cell, corner, config):
    lines = [spice.header(config, corner).rstrip(), f'.include "{cell.netlist.resolve()}"']
    lines.append(f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}")
    lines += [f"v{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in supplies(cell, corner, config).items()]
    return lines


def rails(cell, corner, config, pin):
    power, ground = cell.related[pin]
    return config.supply(ground, corner), config.supply(power, corner)


def pulse(low, high, first, second, ramp):
    """PWL points of one rising edge centred at first and one falling edge centred at second."""
    points = [(0, low), (first - ramp / 2, low), (first + ramp / 2, high), (second - ramp / 2, high), (second + ramp / 2, low)]
    return " ".join(f"{at:.12e} {volts:.6g}" for at, volts in points)


def _probes(cell, pin, used):
    names = [f"v({node(pin)})"] + [f"v({node(out)})" for out in cell.outputs]
    names += [f"i(v{node(port)})" for port in used] + [f"i(v{node(pin)})"]
    return names


def _deck(title, lines, settings, runs):
    control = ["set wr_singlescale", "set wr_vecnames"] + runs + ["quit"]
    return "\n".join([f"* {title}", *lines, f".option noinit {settings.options}", ".control", *control, ".endc", ".end", ""])


def edge_job(cell, corner, config, settings, folder, pin, side, slew, loads, label):
    """Runs that move pin up and down once at one input slew, one per load on the output being timed."""
    low, high = rails(cell, corner, config, pin)
    first, second, end = settings.timing(slew)
    lines = circuit(cell, corner, config)
    lines.append(f"v{node(pin)} {node(pin)} 0 pwl({pulse(low, high, first, second, settings.ramp(slew))})")
    for other, level in side.items():
        lines.append(f"v{node(other)} {node(other)} 0 {rails(cell, corner, config, other)[level]:.6g}")
    lines += [f"cload_{node(out)} {node(out)} 0 {settings.loads[0]:.6e}" for out in cell.outputs]
    probes = _probes(cell, pin, cell.used)
    runs = []
    for index, (out, load) in enumerate(loads):
        runs += [f"alter cload_{node(out)} = {load:.6e}",
                 f"tran {settings.max_step:.3e} {end:.12e} 0 {settings.max_step:.3e}",
                 f"wrdata run{index}.txt {' '.join(probes)}", "destroy all",
                 f"alter cload_{node(out)} = {settings.loads[0]:.6e}"]
    deck = _deck(f"{cell.name} {label} at {corner.name}", lines, settings, runs)

    def parse(path):
        return [measure.read_waves(path / f"run{index}.txt", probes) for index in range(len(loads))]

    return Job(label, folder / label, deck, parse, len(loads))


def arc_points(cell, corner, config, settings, windows, waves, pin, side, out, load):
    """{output edge: {delay, slew, energy by supply}} of one run with the input rising, then falling."""
    function = cell.functions[out]
    in_low, in_high = rails(cell, corner, config, pin)
    out_low, out_high = rails(cell, corner, config, out)
    volts = supplies(cell, corner, config)
    after_rise = function(side | {pin: 1})
    time_axis = waves["time"]
    found = {}
    for (start, end), input_rises in zip(windows, (True, False)):
        t_in, _ = measure.transition(time_axis, waves[f"v({node(pin)})"], in_low, in_high, input_rises, start, end,
                                     settings.marks("input"), settings.settled)
        output_rises = bool(after_rise) == input_rises
        t_out, slew = measure.transition(time_axis, waves[f"v({node(out)})"], out_low, out_high, output_rises, start, end,
                                         settings.marks("output"), settings.settled)
        energy = {port: volts[port] * measure.charge(time_axis, -waves[f"i(v{node(port)})"], start, end) for port in cell.used}
        internal = dict(energy)
        if output_rises:
            power = cell.related[out][0]
            internal[power] = internal.get(power, 0.0) - load * volts[power] * (out_high - out_low)
        found[EDGES[output_rises]] = {"delay": t_out - t_in, "slew": slew, "energy": energy, "internal": internal}
    return found


def capacitance_points(cell, corner, config, windows, waves, pin):
    low, high = rails(cell, corner, config, pin)
    found = {}
    for (start, end), rises in zip(windows, (True, False)):
        delivered = measure.charge(waves["time"], -waves[f"i(v{node(pin)})"], start, end)
        farads = delivered / (high - low) if rises else -delivered / (high - low)
        if farads <= 0:
            raise measure.MeasureError(f"{cell.name}/{pin}: the {EDGES[rises]} edge drew {delivered:.3e} C from its source")
        found[EDGES[rises]] = farads
    return found


def input_capacitance(by_side):
    """Rise and fall capacitance, each the greatest over the side states, and their mean."""
    rise = measure.worst({side: value["rise"] for side, value in by_side.items()})[1]
    fall = measure.worst({side: value["fall"] for side, value in by_side.items()})[1]
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def leakage_job(cell, corner, config, settings, folder):
    vectors = logic.states(cell.inputs)
    lines = circuit(cell, corner, config)
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in cell.inputs]
    lines += [f"cload_{node(out)} {node(out)} 0 {settings.loads[0]:.6e}" for out in cell.outputs]
    runs, names = [], []
    for index, vector in enumerate(vectors):
        runs += [f"alter v{node(pin)} = {rails(cell, corner, config, pin)[level]:.6g}" for pin, level in vector.items()]
        runs.append("op")
        for port in cell.used + cell.inputs:
            name = f"leak{index}_{node(port)}"
            names.append(name)
            runs += [f"let {name} = -i(v{node(port)})", f"print {name}"]
        runs.append("destroy all")
    deck = _deck(f"{cell.name} leakage at {corner.name}", lines + [f".option {settings.leakage_options}"], settings, runs)

    def parse(path):
        printed = measure.read_printed((path / "ngspice.log").read_text(), names)
        return [{port: printed[f"leak{index}_{node(port)}"] for port in cell.used + cell.inputs} for index in range(len(vectors))]

    return Job("leakage", folder / "leakage", deck, parse, 0)


def run_jobs(jobs, workers, init_folder):
    """{job name: parsed result}; every job runs, and any failure raises after the last."""
    results, failures, seconds = {}, [], 0.0

    def one(job):
        start = time.monotonic()
        spice.run(job.deck, job.folder, init_folder)
        return job.parse(job.folder), time.monotonic() - start

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[job.name], took = future.result()
                seconds += took
            except (spice.SpiceError, measure.MeasureError, OSError) as error:
                failures.append(f"{job.name}: {error}")
    if failures:
        raise CharError(f"{len(failures)} of {len(jobs)} ngspice jobs failed; first: " + "; ".join(sorted(failures)[:3]))
    return results, seconds


def shifter_ranges(cell, corner, config):
    """A level shifter's stated voltage ranges must hold the corner's supplies of its inputs and outputs."""
    if not cell.level_shifter:
        return
    for pins, key in ((cell.inputs, "input_volts"), (cell.outputs, "output_volts")):
        low, high = cell.level_shifter[key]
        for pin in pins:
            volts = rails(cell, corner, config, pin)[1]
            if not low <= volts <= high:
                raise CharError(f"{cell.name}: {pin} swings to {volts:g} V at {corner.name}, outside its "
                                f"{key.split('_')[0]}_voltage_range ({low:g}, {high:g})")


def plan(cell, corner, config, settings, folder):
    """The jobs of one cell at one corner, and a function that turns their results into its Liberty data."""
    shifter_ranges(cell, corner, config)
    folder = Path(folder) / corner.name / cell.name
    jobs, arcs = [], []
    for out in cell.outputs:
        for pin, sense, sides in logic.arcs(cell.functions[out], cell.inputs):
            if sense == "non_unate":
                raise CharError(f"{cell.name}: {pin} to {out} is non-unate, which the characteriser does not split yet")
            arcs.append((out, pin, sense, sides))
            for side_index, side in enumerate(sides):
                for slew_index, slew in enumerate(settings.slews):
                    label = f"{pin}_{out}_side{side_index}_slew{slew_index}"
                    loads = [(out, load) for load in settings.loads]
                    jobs.append(edge_job(cell, corner, config, settings, folder, pin, side, slew, loads, label))
    for pin in cell.inputs:
        sides = [side for out, arc_pin, _, arc_sides in arcs if arc_pin == pin for side in arc_sides] or [
            {other: 0 for other in cell.inputs if other != pin}]
        for side_index, side in enumerate(sides):
            label = f"{pin}_capacitance_side{side_index}"
            loads = [(cell.outputs[0], settings.loads[0])] if cell.outputs else []
            jobs.append(edge_job(cell, corner, config, settings, folder, pin, side, settings.capacitance_slew, loads, label))
    if cell.used:
        jobs.append(leakage_job(cell, corner, config, settings, folder))
    for job in jobs:
        job.name = f"{corner.name}/{cell.name}/{job.name}"

    def assemble(results):
        return collect(cell, corner, config, settings, arcs, results)

    return jobs, assemble


def collect(cell, corner, config, settings, arcs, results):
    prefix = f"{corner.name}/{cell.name}"
    data = {"cell": cell.name, "corner": corner.name, "role": cell.role, "footprint": cell.footprint, "area": cell.area,
            "level_shifter": cell.level_shifter,
            "supplies": {port: {"volts": volts, "ground": port in cell.grounds, "used": port in cell.used}
                         for port, volts in supplies(cell, corner, config).items()},
            "slews": settings.slews, "loads": settings.loads, "inputs": {}, "outputs": {}, "leakage": []}
    for pin in cell.inputs:
        by_side = {}
        for name, runs in results.items():
            if name.startswith(f"{prefix}/{pin}_capacitance_side"):
                windows = settings.windows(settings.capacitance_slew)
                by_side[name] = capacitance_points(cell, corner, config, windows, runs[0], pin) if runs else None
        if not by_side or None in by_side.values():
            raise CharError(f"{prefix}: no capacitance run of {pin}")
        data["inputs"][pin] = input_capacitance(by_side) | {"related": cell.related[pin], "max_transition": settings.slews[-1]}
    for out in cell.outputs:
        entry = {"function": cell.functions[out].text, "related": cell.related[out], "max_capacitance": settings.loads[-1], "arcs": []}
        for arc_out, pin, sense, sides in arcs:
            if arc_out != out:
                continue
            entry["arcs"].append(arc_tables(cell, corner, config, settings, results, prefix, pin, out, sense, sides))
        data["outputs"][out] = entry
    if cell.used:
        volts = supplies(cell, corner, config)
        for vector, amperes in zip(logic.states(cell.inputs), results[f"{prefix}/leakage"]):
            data["leakage"].append(standby(cell, corner, config, vector, amperes, volts))
    return data


def standby(cell, corner, config, vector, amperes, volts):
    """Currents and power of one input state. What an input's driver delivers counts against that pin's related
    power port, since that supply feeds the driver."""
    power = {port: volts[port] * amperes[port] for port in cell.used}
    for pin in cell.inputs:
        related = cell.related[pin][0]
        drawn = rails(cell, corner, config, pin)[vector[pin]] * amperes[pin]
        power[related] = power.get(related, 0.0) + drawn
    return {"when": logic.condition(vector), "current": {port: amperes[port] for port in cell.used},
            "input_current": {pin: amperes[pin] for pin in cell.inputs}, "power": power}


def arc_tables(cell, corner, config, settings, results, prefix, pin, out, sense, sides):
    """Tables of one arc, each entry the worst over the side states that let pin move out."""
    shape = (len(settings.slews), len(settings.loads))
    tables = {f"{kind}_{edge}": np.zeros(shape) for kind in ("cell", "transition") for edge in EDGES}
    energy = {f"{edge}_{port}": np.zeros(shape) for edge in EDGES for port in cell.used}
    supplied = {f"{edge}_{port}": np.zeros(shape) for edge in EDGES for port in cell.used}
    for slew_index, slew in enumerate(settings.slews):
        windows = settings.windows(slew)
        for load_index, load in enumerate(settings.loads):
            points = {}
            for side_index, side in enumerate(sides):
                runs = results[f"{prefix}/{pin}_{out}_side{side_index}_slew{slew_index}"]
                points[side_index] = arc_points(cell, corner, config, settings, windows, runs[load_index], pin, side, out, load)
            at = (slew_index, load_index)
            for edge in EDGES:
                tables[f"cell_{edge}"][at] = measure.worst({side: point[edge]["delay"] for side, point in points.items()})[1]
                tables[f"transition_{edge}"][at] = measure.worst({side: point[edge]["slew"] for side, point in points.items()})[1]
                for port in cell.used:
                    energy[f"{edge}_{port}"][at] = measure.worst({side: point[edge]["internal"][port] for side, point in points.items()})[1]
                    supplied[f"{edge}_{port}"][at] = measure.worst({side: point[edge]["energy"][port] for side, point in points.items()})[1]
    return {"related": pin, "sense": sense, "sides": [logic.condition(side) for side in sides],
            **{key: value.tolist() for key, value in tables.items()},
            "internal": {key: value.tolist() for key, value in energy.items()},
            "supplied": {key: value.tolist() for key, value in supplied.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells in ngspice on their extracted netlists.")
    parser.add_argument("--config", default="signoff/central.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--settings", default=str(ROOT / "characterisation.toml"))
    parser.add_argument("--root", default=str(ROOT), help="the folder that holds cells/NAME/cell.toml")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        config = spice.Config(args.config, ROOT)
        settings = Settings(args.settings)
        build = Path(args.build)
        init_folder = spice.spiceinit(build / "char" / "spice", config)
        views = [cells.Cell(name, build, root=Path(args.root)) for name in args.cells]
        jobs, assemblers = [], []
        for corner in config.corners:
            for cell in views:
                cell_jobs, assemble = plan(cell, corner, config, settings, build / "char" / "runs")
                jobs += cell_jobs
                assemblers.append((corner, cell, assemble))
        results, seconds = run_jobs(jobs, args.workers, init_folder)
        libraries = {}
        for corner, cell, assemble in assemblers:
            data = assemble(results)
            path = build / "char" / corner.name / f"{cell.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1) + "\n")
            libraries.setdefault(corner, []).append(data)
        for corner, group in libraries.items():
            path = build / "lib" / f"scolt_{corner.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(libwrite.library(corner, group, settings))
    except (CharError, spice.SpiceError, cells.CellError, measure.MeasureError, libwrite.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    transients = sum(job.transients for job in jobs)
    wall = time.monotonic() - started
    print(f"characterise: {len(views)} cells at {len(config.corners)} corners, {len(jobs)} ngspice jobs, {transients} transients, "
          f"{seconds:.1f} s of ngspice ({seconds / max(transients, 1):.2f} s per transient) on {args.workers} workers, {wall:.1f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
