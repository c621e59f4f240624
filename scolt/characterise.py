import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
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
        self.path = Path(path)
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
            self.constraints = Constraints(data["constraints"]) if "constraints" in data else None
        except OSError as error:
            raise CharError(f"cannot read {path}: {error.strerror}") from None
        except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise CharError(f"{path}: {error!r}") from None
        indices = [("slews", self.slews), ("loads", self.loads)]
        if self.constraints:
            indices.append(("constraints.slews_ns", self.constraints.slews))
        for name, index in indices:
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


class Constraints:
    """The [constraints] table: the slew grid of flip-flop setup, hold and pulse-width tables and their searches."""

    def __init__(self, table):
        self.slews = [float(value) * 1e-9 for value in table["slews_ns"]]
        self.pushout = float(table["pushout"]) / 100
        self.glitch = float(table["glitch"]) / 100
        self.steps = int(table["steps"])
        self.margin = float(table["margin_ns"]) * 1e-9
        self.pulse = float(table["pulse_ns"]) * 1e-9
        self.settle = float(table["settle_ns"]) * 1e-9
        self.data_slew = float(table["data_slew_ns"]) * 1e-9
        if not (0 < self.pushout < 1 and 0 < self.glitch < 0.5 and 1 <= self.steps <= 6 and self.margin > 0 and self.pulse > 0
                and self.settle > 0 and self.data_slew > 0):
            raise ValueError("constraints: pushout and glitch must be shares above 0 (glitch below 50), steps 1 to 6, "
                             "and the times above zero")


@dataclasses.dataclass
class Job:
    name: str
    folder: Path
    deck: str
    parse: object
    transients: int
    session: object = None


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
        if job.session:
            return job.session(init_folder), time.monotonic() - start
        spice.run(job.deck, job.folder, init_folder)
        return job.parse(job.folder), time.monotonic() - start

    # searches run longest, so they start first
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, job): job for job in sorted(jobs, key=lambda job: job.session is None)}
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
    if cell.ff:
        return flop_plan(cell, corner, config, settings, folder)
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


# flip-flops

@dataclasses.dataclass(frozen=True)
class Bit:
    state: str
    data: str
    outputs: tuple


def flop_bits(cell):
    """(clock, bits) of a flip-flop whose every bit takes one data pin as its next state and shows on its own outputs,
    and whose inputs are the clock and those data pins, as the characteriser handles."""
    clock = cell.ff["clocked_on"]
    bits = []
    for bit in cell.ff["bits"]:
        tree = bit["next_state"].tree
        outputs = tuple(out for out in cell.outputs if set(cell.functions[out].pins) & {bit["state"], bit["inverse"]})
        if tree[0] != "pin" or not outputs:
            raise CharError(f"{cell.name}: the characteriser handles a flip-flop whose every bit takes one data pin as its next "
                            f"state and drives an output, not {bit['state']} = {bit['next_state'].text!r}")
        bits.append(Bit(bit["state"], tree[1], outputs))
    data = [bit.data for bit in bits]
    if sorted(cell.inputs) != sorted([clock, *data]) or len(set(data)) != len(data):
        raise CharError(f"{cell.name}: the characteriser handles a flip-flop whose inputs are its clock and one data pin per bit, "
                        f"not {' '.join(cell.inputs)} with clock {clock} and data {' '.join(data)}")
    if sorted(out for bit in bits for out in bit.outputs) != sorted(cell.outputs):
        raise CharError(f"{cell.name}: each output must show exactly one bit")
    return clock, bits


def resting(cell):
    """The clock, every data pin and every stored bit at 0."""
    clock, bits = flop_bits(cell)
    return {clock: 0} | {bit.data: 0 for bit in bits} | {bit.state: 0 for bit in bits}


def bit_of(cell, out):
    return next(bit for bit in flop_bits(cell)[1] if out in bit.outputs)


def out_level(cell, out, state):
    """The level of out while the bits hold state ({bit's state name: level})."""
    levels = {}
    for bit in cell.ff["bits"]:
        levels[bit["state"]] = state[bit["state"]]
        levels[bit["inverse"]] = 1 - state[bit["state"]]
    return cell.functions[out](levels)


def levels(start, edges, ramp, low, high):
    """PWL points of a pin that starts at level start (0 or 1) and makes each edge (time of its middle, level after) as
    a straight ramp. Edges that meet, as in a pulse no longer than its own ramps, share their corner."""
    points, level = [(0.0, start)], start
    for at, after in edges:
        for time_point, value in ((at - ramp / 2, level), (at + ramp / 2, after)):
            if abs(time_point - points[-1][0]) < 1e-15 and value == points[-1][1]:
                continue
            if time_point <= points[-1][0]:
                raise CharError(f"edges at {at:.4g} s overlap the one before, or start before zero")
            points.append((time_point, value))
        level = after
    return " ".join(f"{at:.12e} {low + value * (high - low):.6g}" for at, value in points)


def flop_copies(cell, corner, config, states, shared=(), own_supplies=False):
    """Lines that place one copy of the cell for each state ({input: level, stored bit: level}), each started there by
    nodesets on its storage nets. Copy k's pins are named PINk, but for those in shared."""
    lines = [spice.header(config, corner).rstrip(), f'.include "{cell.netlist.resolve()}"']
    volts = supplies(cell, corner, config)
    low, high = rails(cell, corner, config, cell.ff["clocked_on"])
    for index, state in enumerate(states):
        nodes = {port: node(port) if port in shared or (port in volts and not own_supplies) else f"{node(port)}{index}" for port in cell.ports}
        lines.append(f"xdut{index} {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
        if own_supplies:
            lines += [f"v{nodes[port]} {nodes[port]} 0 {value:.6g}" for port, value in volts.items()]
        sets = [f"v(xdut{index}.{net})={low + function(state) * (high - low):.6g}" for net, function in cell.ff["nets"].items()]
        lines.append(".nodeset " + " ".join(sets))
    if not own_supplies:
        lines += [f"v{node(port)} {node(port)} 0 {value:.6g}" for port, value in volts.items()]
    return lines


def clock_arc_times(settings, slew, load):
    """Edges of one clock arc run: from state 0, D rises, CK rises and Q with it, CK falls, D falls, and CK rises
    again and Q falls. Each Q edge is followed by its load's settling time, and D stands still half the settling time
    between the end of its ramp and the start of the clock's."""
    ramp, data_ramp = settings.ramp(slew), settings.ramp(settings.constraints.data_slew)
    settle = settings.settle + settings.settle_per_farad * load
    ample = (ramp + data_ramp) / 2 + settings.settle / 2
    guard = settings.lead / 2
    data_up = settings.lead + data_ramp / 2
    first = data_up + ample
    fall = first + ramp + settle
    data_down = fall + (ramp + data_ramp) / 2 + guard
    second = data_down + ample
    end = second + ramp / 2 + settle
    return {"clock": [(first, 1), (fall, 0), (second, 1)], "data": [(data_up, 1), (data_down, 0)], "end": end,
            "windows": [(first - ramp / 2 - guard, fall - ramp / 2 - guard), (second - ramp / 2 - guard, end)]}


def arcs_label(cell, bit, slew_index):
    clock, bits = flop_bits(cell)
    return f"{clock}_arcs_slew{slew_index}" if len(bits) == 1 else f"{clock}_arcs_{bit.data}_slew{slew_index}"


def clock_arc_job(cell, corner, config, settings, folder, slew_index, bit):
    """Runs of CK to the outputs of one bit at one CK slew, one per load, with the other bits' data and state at 0."""
    clock, bits = flop_bits(cell)
    data = bit.data
    slew = settings.slews[slew_index]
    lines = flop_copies(cell, corner, config, [resting(cell)], shared=cell.ports)
    low, high = rails(cell, corner, config, clock)
    data_low, data_high = rails(cell, corner, config, data)
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0)" for pin in (clock, data)]
    lines += [f"v{node(other.data)} {node(other.data)} 0 {rails(cell, corner, config, other.data)[0]:.6g}" for other in bits if other != bit]
    lines += [f"cload_{node(out)} {node(out)} 0 {settings.loads[0]:.6e}" for out in cell.outputs]
    probes = [f"v({node(clock)})"] + [f"v({node(out)})" for out in cell.outputs] + [f"i(v{node(port)})" for port in cell.used]
    runs = []
    for index, load in enumerate(settings.loads):
        times = clock_arc_times(settings, slew, load)
        runs += [f"alter cload_{node(out)} = {load:.6e}" for out in cell.outputs]
        runs += [f"alter @v{node(clock)}[pwl] = [ {levels(0, times['clock'], settings.ramp(slew), low, high)} ]",
                 f"alter @v{node(data)}[pwl] = [ {levels(0, times['data'], settings.ramp(settings.constraints.data_slew), data_low, data_high)} ]",
                 f"tran {settings.max_step:.3e} {times['end']:.12e} 0 {settings.max_step:.3e}",
                 f"wrdata run{index}.txt {' '.join(probes)}", "destroy all"]
    label = arcs_label(cell, bit, slew_index)
    deck = _deck(f"{cell.name} {label} at {corner.name}", lines, settings, runs)

    def parse(path):
        return [measure.read_waves(path / f"run{index}.txt", probes) for index in range(len(settings.loads))]

    return Job(label, folder / label, deck, parse, len(settings.loads))


def clock_arc_points(cell, corner, config, settings, waves, slew, out, load):
    """{output edge: {delay, slew, energy, internal}} of one clock arc run."""
    clock = cell.ff["clocked_on"]
    bit = bit_of(cell, out)
    times = clock_arc_times(settings, slew, load)
    low, high = rails(cell, corner, config, clock)
    out_low, out_high = rails(cell, corner, config, out)
    volts = supplies(cell, corner, config)
    found = {}
    for (start, end), stored in zip(times["windows"], (1, 0)):
        t_in, _ = measure.transition(waves["time"], waves[f"v({node(clock)})"], low, high, True, start, end,
                                     settings.marks("input"), settings.settled)
        output_rises = bool(out_level(cell, out, resting(cell) | {bit.state: stored}))
        t_out, out_slew = measure.transition(waves["time"], waves[f"v({node(out)})"], out_low, out_high, output_rises, start, end,
                                             settings.marks("output"), settings.settled)
        energy = {port: volts[port] * measure.charge(waves["time"], -waves[f"i(v{node(port)})"], start, end) for port in cell.used}
        internal = dict(energy)
        if output_rises:
            power = cell.related[out][0]
            internal[power] = internal.get(power, 0.0) - load * volts[power] * (out_high - out_low)
        found[EDGES[output_rises]] = {"delay": t_out - t_in, "slew": out_slew, "energy": energy, "internal": internal}
    if set(found) != set(EDGES):
        raise CharError(f"{cell.name}: {out} does not make both edges as the state flips")
    return found


def held_job(cell, corner, config, settings, folder, pin, held, label):
    """Runs that move pin up and down once with the other inputs and the state held, one per table slew and one at the
    capacitance slew. The outputs must stand still."""
    slews = settings.slews + [settings.capacitance_slew]
    low, high = rails(cell, corner, config, pin)
    lines = flop_copies(cell, corner, config, [held | {pin: 0}], shared=cell.ports)
    lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 0)")
    for other in cell.inputs:
        if other != pin:
            lines.append(f"v{node(other)} {node(other)} 0 {rails(cell, corner, config, other)[held[other]]:.6g}")
    lines += [f"cload_{node(out)} {node(out)} 0 {settings.loads[0]:.6e}" for out in cell.outputs]
    probes = _probes(cell, pin, cell.used)
    runs = []
    for index, slew in enumerate(slews):
        first, second, end = held_times(settings, slew)
        runs += [f"alter @v{node(pin)}[pwl] = [ {levels(0, [(first, 1), (second, 0)], settings.ramp(slew), low, high)} ]",
                 f"tran {settings.max_step:.3e} {end:.12e} 0 {settings.max_step:.3e}",
                 f"wrdata run{index}.txt {' '.join(probes)}", "destroy all"]
    deck = _deck(f"{cell.name} {label} at {corner.name}", lines, settings, runs)

    def parse(path):
        return [measure.read_waves(path / f"run{index}.txt", probes) for index in range(len(slews))]

    return Job(label, folder / label, deck, parse, len(slews))


def held_times(settings, slew):
    ramp = settings.ramp(slew)
    first = settings.lead + ramp / 2
    second = first + ramp + settings.settle
    return first, second, second + ramp / 2 + settings.settle


def held_windows(settings, slew):
    first, second, end = held_times(settings, slew)
    guard, half = settings.lead / 2, settings.ramp(slew) / 2
    return (first - half - guard, second - half - guard), (second - half - guard, end)


def held_points(cell, corner, config, settings, waves, pin, slew, state):
    """{edge of pin: {energy by supply, capacitance}} of one held run with the bits at state; an output that moves
    raises."""
    volts = supplies(cell, corner, config)
    limit = settings.constraints.glitch
    for out in cell.outputs:
        out_low, out_high = rails(cell, corner, config, out)
        rail = out_low + out_level(cell, out, state) * (out_high - out_low)
        moved = np.abs(waves[f"v({node(out)})"] - rail).max() / (out_high - out_low)
        if moved >= limit:
            raise measure.MeasureError(f"{cell.name}/{out} moved by {moved:.0%} of its swing while {pin} moved alone")
    windows = held_windows(settings, slew)
    capacitance = capacitance_points(cell, corner, config, windows, waves, pin)
    found = {}
    for (start, end), rises in zip(windows, (True, False)):
        energy = {port: volts[port] * measure.charge(waves["time"], -waves[f"i(v{node(port)})"], start, end) for port in cell.used}
        found[EDGES[rises]] = {"energy": energy, "capacitance": capacitance[EDGES[rises]]}
    return found


def stored_states(bits):
    """Every combination of the stored bits, the first bit slowest."""
    return [dict(zip([bit.state for bit in bits], combination)) for combination in itertools.product((0, 1), repeat=len(bits))]


def flop_leakage_job(cell, corner, config, settings, folder):
    """DC operating points of every state of the inputs and of the stored bits, each in its own copy of the cell."""
    vectors = [vector | stored for vector in logic.states(cell.inputs) for stored in stored_states(flop_bits(cell)[1])]
    lines = flop_copies(cell, corner, config, vectors, own_supplies=True)
    for index, vector in enumerate(vectors):
        lines += [f"v{node(pin)}{index} {node(pin)}{index} 0 {rails(cell, corner, config, pin)[vector[pin]]:.6g}" for pin in cell.inputs]
        lines += [f"cload_{node(out)}{index} {node(out)}{index} 0 {settings.loads[0]:.6e}" for out in cell.outputs]
    runs, names = ["op"], []
    for index in range(len(vectors)):
        for port in cell.used + cell.inputs:
            names.append(f"leak{index}_{node(port)}")
            runs += [f"let {names[-1]} = -i(v{node(port)}{index})", f"print {names[-1]}"]
        for out in cell.outputs:
            names.append(f"level{index}_{node(out)}")
            runs += [f"let {names[-1]} = v({node(out)}{index})", f"print {names[-1]}"]
    deck = _deck(f"{cell.name} leakage at {corner.name}", lines + [f".option {settings.leakage_options}"], settings, runs)

    def parse(path):
        printed = measure.read_printed((path / "ngspice.log").read_text(), names)
        found = []
        for index, vector in enumerate(vectors):
            for out in cell.outputs:
                out_low, out_high = rails(cell, corner, config, out)
                wanted = out_low + out_level(cell, out, vector) * (out_high - out_low)
                if abs(printed[f"level{index}_{node(out)}"] - wanted) > settings.constraints.glitch * (out_high - out_low):
                    raise measure.MeasureError(f"the operating point of {logic.condition(vector)} lost its state: {out} stands at "
                                               f"{printed[f'level{index}_{node(out)}']:.4g} V")
            found.append({port: printed[f"leak{index}_{node(port)}"] for port in cell.used + cell.inputs})
        return found

    return Job("leakage", folder / "leakage", deck, parse, 0), vectors


# setup, hold and pulse width

def constraint_copies(kind, edge, clock, bits, bit=None):
    """[(start state, whether its outputs must switch)] of the copies that every probe of a table runs side by side;
    a probe passes only if all of them do, so that the table holds the worst of them. Setup and hold move the data of
    bit, with the other bits at 0, and a pulse must store new data in every bit."""
    rest = {clock: 0} | {other.data: 0 for other in bits} | {other.state: 0 for other in bits}
    if kind == "setup":
        return [(rest | {bit.data: 1 - edge, bit.state: 1 - edge}, True), (rest | {bit.data: 1 - edge, bit.state: edge}, False)]
    if kind == "hold":
        return [(rest | {bit.data: 1 - edge, bit.state: edge}, True), (rest | {bit.data: 1 - edge, bit.state: 1 - edge}, False)]
    return [(rest | {clock: 1 - edge} | {other.data: level for other in bits} | {other.state: 1 - level for other in bits}, True)
            for level in (1, 0)]


def constraint_bracket(settings, kind, clock_slew, data_slew):
    """(bottom, top, whether the bottom is a floor) of one entry's search."""
    limits = settings.constraints
    ramp = settings.ramp(clock_slew)
    if kind == "pulse":
        return ramp, ramp + limits.pulse, True
    half = (ramp + settings.ramp(data_slew)) / 2 + limits.margin
    return -half, half, False


def constraint_probe(settings, kind, edge, clock_slew, data_slew, value):
    """Edges of one probe: {"clock": (start level, edges), "data": edges, "end": time}. value is the time from the
    data edge to the clock edge (setup), from the clock edge to the data edge (hold), or the pulse width, each
    between the middles of the edges."""
    limits = settings.constraints
    ramp, data_ramp = settings.ramp(clock_slew), settings.ramp(data_slew)
    bottom, top, _ = constraint_bracket(settings, kind, clock_slew, data_slew)
    if kind == "setup":
        at = settings.lead + top + data_ramp / 2
        data, last = [(at - value, edge)], max(at + ramp / 2, at - value + data_ramp / 2)
        clock = (0, [(at, 1)])
    elif kind == "hold":
        at = settings.lead + max(ramp / 2, -bottom + data_ramp / 2)
        data, last = [(at + value, edge)], max(at + ramp / 2, at + value + data_ramp / 2)
        clock = (0, [(at, 1)])
    else:
        at = settings.lead + ramp / 2
        data, last = [], at + value + ramp / 2
        clock = (1 - edge, [(at, edge), (at + value, 1 - edge)])
    return {"clock": clock, "data": data, "end": last + limits.settle}


def judged_outputs(cell, copies, bit=None):
    """[(copy, output, start state, final state)] that a probe judges: the outputs of bit, or of every bit when bit
    is None. A switching copy flips those bits, and a standing one keeps its state."""
    bits = [bit] if bit else flop_bits(cell)[1]
    judged = []
    for index, (state, switches) in enumerate(copies):
        final = state | ({other.state: 1 - state[other.state] for other in bits} if switches else {})
        judged += [(index, other.outputs[0], state, final) for other in bits]
    return judged


def probe_outcome(cell, corner, config, settings, waves, judged):
    """Per judged output: (the delay from the last rising clock edge to the output's last crossing of its middle
    towards its final level, whether it ends within the glitch limit of that level, and its largest move away from
    the start level as a share of its swing). A copy that does not start in its state raises."""
    clock = cell.ff["clocked_on"]
    low, high = rails(cell, corner, config, clock)
    edges = measure.crossings(waves["time"], waves[f"v({node(clock)})"], low + settings.thresholds["input"] * (high - low), True)
    if not len(edges):
        raise measure.MeasureError(f"{cell.name}: the clock never rises in the probe")
    found = []
    for index, out, start, final_state in judged:
        out_low, out_high = rails(cell, corner, config, out)
        swing = out_high - out_low
        volts = waves[f"v({node(out)}{index})"]
        begin = out_low + out_level(cell, out, start) * swing
        if abs(volts[0] - begin) > settings.constraints.glitch * swing:
            raise measure.MeasureError(f"{cell.name}: copy {index} starts at {volts[0]:.4g} V, not in its state {start}")
        final = out_level(cell, out, final_state)
        rail = out_low + final * swing
        ends = abs(volts[-1] - rail) < settings.constraints.glitch * swing
        crossed = measure.crossings(waves["time"], volts, out_low + settings.thresholds["output"] * swing, bool(final))
        delay = crossed[-1] - edges[-1] if len(crossed) else np.inf
        found.append((delay, ends, float(np.abs(volts - begin).max() / swing)))
    return found


def probe_passes(outcome, reference, copies, limits):
    """Whether every copy works: a switching one ends right no more than the pushout later than at the reference, and
    a standing one moves by less than the glitch limit."""
    for (delay, ends, moved), (reference_delay, _, _), (_, switches) in zip(outcome, reference, copies):
        if switches and not (ends and delay <= (1 + limits.pushout) * reference_delay):
            return False
        if not switches and not (ends and moved < limits.glitch):
            return False
    return True


def constraint_label(cell, kind, edge, bit=None):
    single = len(flop_bits(cell)[1]) == 1
    return f"{kind}_{EDGES[edge]}" if kind == "pulse" or single else f"{bit.data}_{kind}_{EDGES[edge]}"


def constraint_job(cell, corner, config, settings, folder, kind, edge, bit=None):
    """One table of setup or hold of bit's data, or of the clock's pulse width, every entry searched in one ngspice
    session."""
    limits = settings.constraints
    clock, bits = flop_bits(cell)
    if kind != "pulse":
        bit = bit or bits[0]
    copies = constraint_copies(kind, edge, clock, bits, bit)
    judged = judged_outputs(cell, copies, None if kind == "pulse" else bit)
    for _, out, start, final in judged:
        if kind == "pulse" and out_level(cell, out, start) == out_level(cell, out, final):
            raise CharError(f"{cell.name}: a pulse-width copy must switch its output")
    low, high = rails(cell, corner, config, clock)
    moving = [] if kind == "pulse" else [bit.data]
    lines = flop_copies(cell, corner, config, [state for state, _ in copies], shared=[clock])
    lines.append(f"v{node(clock)} {node(clock)} 0 pwl(0 0)")
    for index, (state, _) in enumerate(copies):
        for other in bits:
            source = f"v{node(other.data)}{index} {node(other.data)}{index} 0"
            lines.append(f"{source} pwl(0 0)" if other.data in moving else
                         f"{source} {rails(cell, corner, config, other.data)[state[other.data]]:.6g}")
    lines += [f"cload_{node(out)}{index} {node(out)}{index} 0 {settings.loads[0]:.6e}" for index in range(len(copies)) for out in cell.outputs]
    lines.append(f".option noinit {settings.options}")
    probes = [f"v({node(clock)})"] + [f"v({node(out)}{index})" for index in range(len(copies)) for out in cell.outputs]
    entries = [(data_slew, clock_slew) for data_slew in limits.slews for clock_slew in limits.slews] if kind != "pulse" else \
        [(limits.data_slew, clock_slew) for clock_slew in limits.slews]
    label = constraint_label(cell, kind, edge, bit)
    job = Job(label, folder / label, "", None, 0)
    judged_copies = [(copies[index][0], copies[index][1]) for index, _, _, _ in judged]

    def session(init_folder):
        table, record = [], []
        with spice.Session("\n".join([f"* {cell.name} {label} at {corner.name}", *lines, ".end", ""]), job.folder, init_folder) as ngspice:
            ngspice.command("set wr_singlescale", "set wr_vecnames")
            for data_slew, clock_slew in entries:

                def run(value):
                    probe = constraint_probe(settings, kind, edge, clock_slew, data_slew, value)
                    job.transients += 1
                    name = f"probe{job.transients}.txt"
                    commands = [f"alter @v{node(clock)}[pwl] = [ {levels(*probe['clock'], settings.ramp(clock_slew), low, high)} ]"]
                    for index, (state, _) in enumerate(copies):
                        for data in moving:
                            data_low, data_high = rails(cell, corner, config, data)
                            commands.append(f"alter @v{node(data)}{index}[pwl] = "
                                            f"[ {levels(state[data], probe['data'], settings.ramp(data_slew), data_low, data_high)} ]")
                    ngspice.command(*commands, f"tran {settings.max_step:.3e} {probe['end']:.12e} 0 {settings.max_step:.3e}",
                                    f"wrdata {name} {' '.join(probes)}", "destroy all")
                    waves = measure.read_waves(job.folder / name, probes)
                    return probe_outcome(cell, corner, config, settings, waves, judged)

                bottom, top, floor = constraint_bracket(settings, kind, clock_slew, data_slew)
                try:
                    value, probes_made = measure.bracketed(run, lambda outcome, reference: probe_passes(outcome, reference, judged_copies, limits),
                                                           bottom, top, limits.steps, floor)
                except measure.MeasureError as error:
                    raise measure.MeasureError(f"{label} at data slew {data_slew * 1e9:g} ns, {clock} slew {clock_slew * 1e9:g} ns: {error}") from None
                table.append(value)
                record.append([(probe_value, passed) for probe_value, _, passed in probes_made])
        shape = (len(limits.slews), len(limits.slews)) if kind != "pulse" else (len(limits.slews),)
        return {"values": np.array(table).reshape(shape).tolist(), "probes": record}

    job.session = session
    return job


def flop_plan(cell, corner, config, settings, folder):
    if settings.constraints is None:
        raise CharError(f"{cell.name} is a flip-flop, and the settings have no [constraints] table")
    clock, bits = flop_bits(cell)
    tables = [(kind, bit) for kind in ("setup", "hold") for bit in bits] + [("pulse", None)]
    jobs = [constraint_job(cell, corner, config, settings, folder, kind, edge, bit) for kind, bit in tables for edge in (1, 0)]
    jobs += [clock_arc_job(cell, corner, config, settings, folder, index, bit) for bit in bits for index in range(len(settings.slews))]
    rest = resting(cell)
    for stored in stored_states(bits):
        held = rest | stored | {bit.data: stored[bit.state] for bit in bits}
        jobs.append(held_job(cell, corner, config, settings, folder, clock, held, held_label(cell, clock, held)))
    for bit in bits:
        for level in (0, 1):
            held = rest | {clock: level}
            jobs.append(held_job(cell, corner, config, settings, folder, bit.data, held, held_label(cell, bit.data, held)))
    leakage, vectors = flop_leakage_job(cell, corner, config, settings, folder)
    jobs.append(leakage)
    for job in jobs:
        job.name = f"{corner.name}/{cell.name}/{job.name}"

    def assemble(results):
        return flop_collect(cell, corner, config, settings, results, vectors)

    return jobs, assemble


def held_label(cell, pin, held):
    clock, bits = flop_bits(cell)
    if pin == clock:
        return f"{clock}_held_" + "_".join(f"{bit.data}{held[bit.data]}" for bit in bits)
    return f"{pin}_held_{clock}{held[clock]}"


def held_condition(cell, pin, held):
    """The when of an input's energy while the other inputs are held. The clock moves with every data pin held and
    each stored bit equal to its data, so its condition also names the outputs at those levels. Without them a power
    report would add the clock's energy to that of a CK to Q arc on every cycle in which Q switches. A data pin's
    energy is taken with the clock held, whatever the other bits hold."""
    clock, bits = flop_bits(cell)
    if pin != clock:
        return clock if held[clock] else f"!{clock}"
    terms = [bit.data if held[bit.data] else f"!{bit.data}" for bit in bits]
    terms += [out if out_level(cell, out, held) else f"!{out}" for out in cell.outputs]
    return "&".join(terms)


def flop_collect(cell, corner, config, settings, results, vectors):
    prefix = f"{corner.name}/{cell.name}"
    clock, bits = flop_bits(cell)
    limits = settings.constraints
    volts = supplies(cell, corner, config)
    found = {"cell": cell.name, "corner": corner.name, "role": cell.role, "footprint": cell.footprint, "area": cell.area,
             "level_shifter": None,
             "ff": {"clocked_on": clock, "bits": [{"state": bit["state"], "inverse": bit["inverse"], "next_state": bit["next_state"].text}
                                                  for bit in cell.ff["bits"]]},
             "supplies": {port: {"volts": value, "ground": port in cell.grounds, "used": port in cell.used} for port, value in volts.items()},
             "slews": settings.slews, "loads": settings.loads, "constraint_slews": limits.slews, "inputs": {}, "outputs": {}, "leakage": []}

    # input pins: capacitance and energy with the others held, and with each bit equal to its data while CK moves
    rest = resting(cell)
    for pin in cell.inputs:
        if pin == clock:
            helds = [rest | stored | {bit.data: stored[bit.state] for bit in bits} for stored in stored_states(bits)]
        else:
            helds = [rest | {clock: level} for level in (0, 1)]
        by_side, internal = {}, []
        for held in helds:
            label = held_label(cell, pin, held)
            runs = results[f"{prefix}/{label}"]
            points = [held_points(cell, corner, config, settings, waves, pin, slew, held)
                      for waves, slew in zip(runs, settings.slews + [settings.capacitance_slew])]
            by_side[label] = {edge: points[-1][edge]["capacitance"] for edge in EDGES}
            internal.append({"when": held_condition(cell, pin, held),
                             **{f"{edge}_{port}": [point[edge]["energy"][port] for point in points[:-1]] for edge in EDGES for port in cell.used}})
        entry = input_capacitance(by_side) | {"related": cell.related[pin], "max_transition": settings.slews[-1], "internal": internal}
        found["inputs"][pin] = entry
    found["inputs"][clock]["clock"] = True
    found["inputs"][clock]["min_pulse_width"] = {EDGES[edge]: results[f"{prefix}/pulse_{EDGES[edge]}"]["values"] for edge in (1, 0)}
    for bit in bits:
        found["inputs"][bit.data]["constraints"] = {
            f"{kind}_rising": {EDGES[edge]: results[f"{prefix}/{constraint_label(cell, kind, edge, bit)}"]["values"] for edge in (1, 0)}
            for kind in ("setup", "hold")}

    # the clock arcs, each output from the runs of its own bit
    for out in cell.outputs:
        bit = bit_of(cell, out)
        shape = (len(settings.slews), len(settings.loads))
        tables = {f"{kind}_{edge}": np.zeros(shape) for kind in ("cell", "transition") for edge in EDGES}
        energy = {f"{edge}_{port}": np.zeros(shape) for edge in EDGES for port in cell.used}
        supplied = {f"{edge}_{port}": np.zeros(shape) for edge in EDGES for port in cell.used}
        for slew_index, slew in enumerate(settings.slews):
            runs = results[f"{prefix}/{arcs_label(cell, bit, slew_index)}"]
            for load_index, load in enumerate(settings.loads):
                points = clock_arc_points(cell, corner, config, settings, runs[load_index], slew, out, load)
                for edge in EDGES:
                    tables[f"cell_{edge}"][slew_index, load_index] = points[edge]["delay"]
                    tables[f"transition_{edge}"][slew_index, load_index] = points[edge]["slew"]
                    for port in cell.used:
                        energy[f"{edge}_{port}"][slew_index, load_index] = points[edge]["internal"][port]
                        supplied[f"{edge}_{port}"][slew_index, load_index] = points[edge]["energy"][port]
        arc = {"related": clock, "type": "rising_edge", **{key: value.tolist() for key, value in tables.items()},
               "internal": {key: value.tolist() for key, value in energy.items()},
               "supplied": {key: value.tolist() for key, value in supplied.items()}}
        found["outputs"][out] = {"function": cell.functions[out].text, "related": cell.related[out],
                                 "max_capacitance": settings.loads[-1], "arcs": [], "clock_arcs": [arc]}

    # leakage by the inputs and the stored bits, named by the outputs that show them
    for vector, amperes in zip(vectors, results[f"{prefix}/leakage"]):
        shown = {pin: vector[pin] for pin in cell.inputs} | {out: out_level(cell, out, vector) for out in cell.outputs}
        state = standby(cell, corner, config, {pin: vector[pin] for pin in cell.inputs}, amperes, volts)
        found["leakage"].append(state | {"when": logic.condition(shown)})
    return found


def reused(build, corner, config, name, settings):
    """A cell's data from an earlier run at this corner, which joins a library without being simulated again. The
    settings' thresholds and options are not kept in the data, so it must be no older than the settings file."""
    path = Path(build) / "char" / corner.name / f"{name}.json"
    netlist = Path(build) / "extracted" / f"{name}.spice"
    try:
        data = json.loads(path.read_text())
        made, extracted, settled = path.stat().st_mtime, netlist.stat().st_mtime, settings.path.stat().st_mtime
    except OSError as error:
        raise CharError(f"{name}: cannot reuse {error.filename}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CharError(f"{name}: {path} is no readable data: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != name or data.get("corner") != corner.name:
        raise CharError(f"{name}: {path} holds no data of {name} at {corner.name}")
    for source, when in ((netlist, extracted), (settings.path, settled)):
        if made < when:
            raise CharError(f"{name}: {path} is older than {source}; characterise the cell again")
    supplies = data.get("supplies")
    if not isinstance(supplies, dict) or not supplies:
        raise CharError(f"{name}: {path} gives no supplies")
    for port, supply in supplies.items():
        volts = supply.get("volts") if isinstance(supply, dict) else None
        if not isinstance(volts, (int, float)) or not math.isclose(volts, config.supply(port, corner), rel_tol=1e-9, abs_tol=1e-12):
            raise CharError(f"{name}: {path} has {port} at {volts!r} V, and {config.path} gives "
                            f"{config.supply(port, corner):g} V at {corner.name}")
    for key, grid in (("slews", settings.slews), ("loads", settings.loads)):
        given = data.get(key)
        if (not isinstance(given, list) or len(given) != len(grid)
                or not all(isinstance(value, (int, float)) and math.isclose(value, wanted, rel_tol=1e-9, abs_tol=0)
                           for value, wanted in zip(given, grid))):
            raise CharError(f"{name}: {path} was made on other {key} than the settings give")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise cells in ngspice on their extracted netlists.")
    parser.add_argument("--config", default="signoff/central.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--settings", default=str(ROOT / "characterisation.toml"))
    parser.add_argument("--root", default=str(ROOT), help="the folder that holds cells/NAME/cell.toml")
    parser.add_argument("--lib-dir", help="folder of the Liberty files, BUILD/lib when absent")
    parser.add_argument("--reuse", action="append", default=[], metavar="CELL",
                        help="a cell whose data of an earlier run joins the library unsimulated")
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
        if twice := sorted(set(args.reuse) & set(args.cells)):
            raise CharError(f"{' '.join(twice)} cannot be both simulated and reused")
        libraries = {corner: [reused(build, corner, config, name, settings) for name in args.reuse] for corner in config.corners}
        results, seconds = run_jobs(jobs, args.workers, init_folder)
        for corner, cell, assemble in assemblers:
            data = assemble(results)
            path = build / "char" / corner.name / f"{cell.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data, indent=1) + "\n")
            libraries[corner].append(data)
        for corner, group in libraries.items():
            path = (Path(args.lib_dir) if args.lib_dir else build / "lib") / f"scolt_{corner.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(libwrite.library(corner, group, settings))
    except (CharError, spice.SpiceError, cells.CellError, measure.MeasureError, libwrite.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    transients = sum(job.transients for job in jobs)
    wall = time.monotonic() - started
    print(f"characterise: {len(views)} cells simulated and {len(args.reuse)} reused at {len(config.corners)} corners, {len(jobs)} ngspice jobs, {transients} transients, "
          f"{seconds:.1f} s of ngspice ({seconds / max(transients, 1):.2f} s per transient) on {args.workers} workers, {wall:.1f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
