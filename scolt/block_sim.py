import argparse
import dataclasses
import math
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import bench, block_deck, datasheet, measure, spice

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VDDH", "VSS")
CLOCK = "CK"
EDGES = ("rise", "fall")
# the pending list's rows of figures that the flat extraction does not repeat within flat_within_pct
MISSES = "block:flat:"
CONSTRAINTS = ("period_ns", "input_delay_ns", "input_slew_ns", "load_pf", "data_activity", "data_duty")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclasses.dataclass(frozen=True)
class Settings:
    """The block bench's pattern, outputs, sampling and simulator settings, from characterisation.toml."""

    pattern: tuple
    periods: int
    outputs: tuple
    inverted: bool
    lead: float
    sample_at: float
    high: float
    low: float
    quiet: float
    step: float
    flat_within: float
    flat_listed_within: float
    slew_lower: float
    slew_upper: float
    options: str


@dataclasses.dataclass(frozen=True)
class Constraints:
    """What the flow constrained the block with (constraints.txt), in seconds, farads and shares."""

    period: float
    input_delay: float
    input_slew: float
    load: float
    data_activity: float
    data_duty: float


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise bench.BenchError(f"{where}: {key} holds {value!r}, which is no number")
    return float(value)


def settings(path=ROOT / "characterisation.toml"):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        table, limits = data["block"], data["thresholds"]
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise bench.BenchError(f"{path}: {error!r}") from None
    where = f"{path} [block]"
    pattern = table.get("pattern")
    if not isinstance(pattern, str) or not re.fullmatch(r"[01]+", pattern) or len(set(pattern)) != 2:
        raise bench.BenchError(f"{where}: pattern must be a string of 0 and 1 that holds both")
    periods = table.get("periods")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 2:
        raise bench.BenchError(f"{where}: periods must be a whole number of at least 2")
    outputs = table.get("outputs")
    if not isinstance(outputs, list) or not outputs or not all(isinstance(name, str) and name for name in outputs) \
            or len(set(outputs)) != len(outputs):
        raise bench.BenchError(f"{where}: outputs must be a list of distinct port names")
    if not isinstance(table.get("inverted"), bool):
        raise bench.BenchError(f"{where}: inverted must be true or false")
    if not isinstance(table.get("options"), str):
        raise bench.BenchError(f"{where}: options must be a string")
    found = Settings(tuple(int(bit) for bit in pattern), periods, tuple(outputs), table["inverted"],
                     _number(table, "lead_ns", where) * 1e-9, _number(table, "sample_at", where),
                     _number(table, "high", where) / 100, _number(table, "low", where) / 100,
                     _number(table, "quiet_ns", where) * 1e-9, _number(table, "step_ns", where) * 1e-9,
                     _number(table, "flat_within_pct", where), _number(table, "flat_listed_within_pct", where),
                     _number(limits, "slew_lower", f"{path} [thresholds]") / 100,
                     _number(limits, "slew_upper", f"{path} [thresholds]") / 100, table["options"])
    if min(found.lead, found.quiet, found.step, found.flat_within) <= 0:
        raise bench.BenchError(f"{where}: lead_ns, quiet_ns, step_ns and flat_within_pct must be positive")
    if found.flat_listed_within <= found.flat_within:
        raise bench.BenchError(f"{where}: flat_listed_within_pct must exceed flat_within_pct")
    if not 0 < found.low < found.high < 1:
        raise bench.BenchError(f"{where}: low and high must lie between 0 and 100 percent, low below high")
    if not 0.5 < found.sample_at < 1:
        raise bench.BenchError(f"{where}: sample_at must lie in the clock's low phase, between 0.5 and 1")
    if not 0 <= found.slew_lower < found.slew_upper <= 1:
        raise bench.BenchError(f"{path} [thresholds]: slew_lower and slew_upper must rise within 0 to 100")
    return found


def activity(pattern):
    """(transitions per clock cycle, share of cycles at 1) of a pattern repeated without end."""
    changes = sum(1 for index, bit in enumerate(pattern) if bit != pattern[index - 1])
    return changes / len(pattern), sum(pattern) / len(pattern)


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise bench.BenchError(f"cannot read the {what} {path}: {error.strerror}") from None


def read_constraints(path):
    """The flow's constraints.txt: every key once, as 'name = number'."""
    found = {}
    for number, line in enumerate(_read(path, "constraints").splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match or match.group(1) not in CONSTRAINTS or match.group(1) in found:
            raise bench.BenchError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        found[match.group(1)] = float(match.group(2))
    missing = [key for key in CONSTRAINTS if key not in found]
    if missing:
        raise bench.BenchError(f"{path} does not give {', '.join(missing)}")
    if min(found["period_ns"], found["input_slew_ns"]) <= 0 or found["load_pf"] < 0 or \
            not 0 < found["input_delay_ns"] < found["period_ns"] / 2 or not 0 <= found["data_duty"] <= 1 or \
            found["data_activity"] < 0:
        raise bench.BenchError(f"{path}: the constraints are out of range")
    return Constraints(found["period_ns"] * 1e-9, found["input_delay_ns"] * 1e-9, found["input_slew_ns"] * 1e-9,
                       found["load_pf"] * 1e-12, found["data_activity"], found["data_duty"])


def read_arrival(path, output, edge, corner):
    """OpenSTA's arrival time at output for one edge, in seconds, from a report_checks path to that output.

    The report must be of the named corner, end at output on the given edge and state its data arrival time once
    before the slack section.
    """
    text = _read(path, "path report")
    if not re.search(rf"^Corner: {re.escape(corner)}\s*$", text, re.M):
        raise bench.BenchError(f"{path} is no report of the corner {corner}")
    if not re.search(rf"^Endpoint: {re.escape(output)} \(output port", text, re.M):
        raise bench.BenchError(f"{path} is no path to the output {output}")
    marks = re.findall(rf"^\s.*?({NUMBER})\s+([\^v])\s+{re.escape(output)} \(out\)\s*$", text, re.M)
    if len(marks) != 1:
        raise bench.BenchError(f"{path} reaches {output} {len(marks)} times, expected once")
    if marks[0][1] != ("^" if edge == "rise" else "v"):
        raise bench.BenchError(f"{path} reaches {output} on the other edge than {edge}")
    arrivals = re.findall(rf"^\s*({NUMBER})\s+data arrival time\s*$", text, re.M)
    if not arrivals or float(arrivals[0]) != float(marks[0][0]):
        raise bench.BenchError(f"{path}: no data arrival time that equals the time at {output}")
    value = float(arrivals[0]) * 1e-9
    if value <= 0:
        raise bench.BenchError(f"{path}: the arrival time {arrivals[0]} ns is not positive")
    return value


def read_power(path):
    """(internal + switching) watts of the Total row of an OpenSTA report_power."""
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$",
                      _read(path, "power report"), re.M)
    if len(rows) != 1:
        raise bench.BenchError(f"{path} holds {len(rows)} Total rows, expected one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if min(internal, switching, leakage) < 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise bench.BenchError(f"{path}: the Total row does not add up")
    return internal + switching


@dataclasses.dataclass(frozen=True)
class Plan:
    """The times of one run: clock edge k has its middle at edge(k); cycles first to last are sampled."""

    spec: Settings
    constraints: Constraints

    @property
    def period(self):
        return self.constraints.period

    @property
    def ramp(self):
        return self.constraints.input_slew / (self.spec.slew_upper - self.spec.slew_lower)

    def edge(self, cycle):
        return self.spec.lead + cycle * self.period

    @property
    def first(self):
        """The first cycle after which every bit holds a value of the pattern."""
        return len(self.spec.outputs) - 1

    @property
    def cycles(self):
        """The sampled cycles: whole periods of the pattern once the register is full."""
        return range(self.first, self.first + self.spec.periods * len(self.spec.pattern))

    @property
    def end(self):
        return self.edge(self.cycles[-1] + 1)

    def data(self, cycle):
        """The bit of the pattern that clock edge cycle stores."""
        return self.spec.pattern[cycle % len(self.spec.pattern)]

    def expected(self, output, cycle):
        """The level that an output holds after clock edge cycle, or None before its bit is loaded."""
        index = self.spec.outputs.index(output)
        if cycle < index:
            return None
        bit = self.data(cycle - index)
        return 1 - bit if self.spec.inverted else bit

    def sample(self, cycle):
        return self.edge(cycle) + self.spec.sample_at * self.period

    def energy_window(self):
        start = self.edge(self.first) - self.spec.quiet
        return start, start + len(self.cycles) * self.period

    def quiet_windows(self):
        """The last quiet_ns before each falling and each rising clock edge of the sampled cycles."""
        half = self.ramp / 2
        windows = []
        for cycle in self.cycles:
            for edge in (self.edge(cycle) + self.period / 2, self.edge(cycle + 1)):
                windows.append((edge - half - self.spec.quiet, edge - half))
        return windows

    def check(self):
        spec, half = self.spec, self.ramp / 2
        if self.ramp >= spec.lead or spec.quiet + self.ramp >= self.period / 2 - self.constraints.input_delay:
            raise bench.BenchError("the clock ramp and quiet_ns do not fit: lead_ns, the ramp and quiet_ns must leave "
                                   "the input delay and both quiet windows apart")
        if spec.sample_at * self.period + half >= self.period - half:
            raise bench.BenchError("the sample falls on the next clock edge")


def _pwl(points):
    return "pwl(" + " ".join(f"{at:.12e} {value:.6g}" for at, value in points) + ")"


def stimulus(plan, vdd, data_node):
    """The clock and data sources: data changes input_delay after each rising edge to the next edge's bit."""
    half, period = plan.ramp / 2, plan.period
    clock = [(0, 0)]
    data = [(0, plan.data(0) * vdd)]
    for cycle in range(plan.cycles[-1] + 1):
        edge = plan.edge(cycle)
        clock += [(edge - half, 0), (edge + half, vdd), (edge + period / 2 - half, vdd), (edge + period / 2 + half, 0)]
        moved = edge + plan.constraints.input_delay
        data += [(moved - half, plan.data(cycle) * vdd), (moved + half, plan.data(cycle + 1) * vdd)]
    clock.append((plan.end, 0))
    data.append((plan.end, plan.data(plan.cycles[-1] + 1) * vdd))
    return [f"vck {CLOCK.lower()} 0 {_pwl(clock)}", f"vdata {data_node} 0 {_pwl(data)}"]


def ports(netlist):
    """The port names of the netlist's one subcircuit, and its name."""
    found = re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", _read(netlist, "block netlist"), re.M | re.I)
    if len(found) != 1:
        raise bench.BenchError(f"{netlist} holds {len(found)} subcircuits, expected one")
    return found[0][0], found[0][1].split()


def composed(block_dir, design, cell_netlist):
    """(name, ports, subcircuit lines) of the routed block built from its Verilog netlist and SPEF, with the cells of
    cell_netlist, which the deck includes as it is."""
    block_dir = Path(block_dir)
    netlist = block_deck.read_verilog(block_dir / f"{design}.v")
    if netlist.name != design:
        raise bench.BenchError(f"{block_dir / f'{design}.v'} holds the module {netlist.name}, not {design}")
    nets = block_deck.read_spef(block_dir / f"{design}.spef")
    lines = block_deck.compose(netlist, nets, block_deck.subcircuits(cell_netlist), f"{design}: ")
    return design, lines[0].split()[2:], lines


def deck(plan, context, top, names, block=()):
    """(deck lines, control lines, probes, data input) around the block subcircuit top with ports names, whose lines
    (block) go into the deck where the subcircuit is not in the context's netlist."""
    upper = [name.upper() for name in names]
    missing = [name for name in (*SUPPLIES, CLOCK, *plan.spec.outputs) if name.upper() not in upper]
    if missing:
        raise bench.BenchError(f"{top} has no port {', '.join(missing)}")
    inputs = [name for name in names if name.upper() not in {*SUPPLIES, CLOCK, *(o.upper() for o in plan.spec.outputs)}]
    if len(inputs) != 1:
        raise bench.BenchError(f"{top} has the other ports {' '.join(inputs) or '(none)'}, expected one data input")
    data = inputs[0].lower()
    outputs = [name.lower() for name in plan.spec.outputs]
    lines = [*block, f"xblock {' '.join(name.lower() for name in names)} {top}",
             f"vvdd vdd 0 {context.vdd:.6g}", f"vvddh vddh 0 {context.vddh:.6g}", "vvss vss 0 0",
             *stimulus(plan, context.vdd, data),
             *(f"cload_{name} {name} 0 {plan.constraints.load:.6g}" for name in outputs),
             f".option {plan.spec.options}"]
    probes = [f"v({CLOCK.lower()})", f"v({data})", *(f"v({name})" for name in outputs), "i(vvdd)", "i(vvddh)"]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {plan.spec.step:.6e} {plan.end:.12e}",
               f"wrdata block.txt {' '.join(probes)}"]
    return lines, control, probes, data


def sequence(waves, plan, vddh):
    """(samples, [(output, cycle, expected, volts)] of every wrong sample) over the sampled cycles."""
    time_, wrong, count = waves["time"], [], 0
    for output in plan.spec.outputs:
        volts = waves[f"v({output.lower()})"]
        for cycle in plan.cycles:
            at = plan.sample(cycle)
            if not time_[0] <= at <= time_[-1]:
                raise measure.MeasureError(f"the sample at {at:.4g} s lies outside the run")
            value = float(np.interp(at, time_, volts))
            wanted = plan.expected(output, cycle)
            count += 1
            if not (value > plan.spec.high * vddh if wanted else value < plan.spec.low * vddh):
                wrong.append((output, cycle, wanted, value))
    return count, wrong


def delays(waves, plan, vdd, vddh, output):
    """{edge: [seconds from CK's middle crossing to the output's middle crossing]} over the sampled cycles in which
    the output changes. A cycle in which it crosses its middle other than once, in the direction of the change, gives
    None."""
    time_, clock, volts = waves["time"], waves[f"v({CLOCK.lower()})"], waves[f"v({output.lower()})"]
    found = {edge: [] for edge in EDGES}
    for cycle in plan.cycles:
        before, after = plan.expected(output, cycle - 1), plan.expected(output, cycle)
        if before is None:
            continue
        edge = plan.edge(cycle)
        window = (time_ >= edge - plan.ramp) & (time_ <= edge + plan.ramp)
        ticks = measure.crossings(time_[window], clock[window], vdd / 2, True)
        if len(ticks) != 1:
            raise measure.MeasureError(f"CK crosses its middle {len(ticks)} times at the edge of cycle {cycle}")
        inside = (time_ >= ticks[0]) & (time_ <= plan.edge(cycle + 1) - plan.ramp / 2)
        ups = measure.crossings(time_[inside], volts[inside], vddh / 2, True)
        downs = measure.crossings(time_[inside], volts[inside], vddh / 2, False)
        if before == after:
            continue
        hits, other = (ups, downs) if after else (downs, ups)
        sense = "rise" if after else "fall"
        found[sense].append(hits[0] - ticks[0] if len(hits) == 1 and not len(other) else None)
    return found


def slowest(values):
    """The greatest of the delays of one edge; None if there are none or any is missing."""
    if not values or any(value is None for value in values):
        return None
    return max(values)


def errors(simulated, timed):
    """({path: percent of OpenSTA's delay by which ngspice's differs}, the greatest magnitude, first of equals), for
    simulated and timed {path: seconds}; a missing delay gives no greatest."""
    percents = {}
    for path in timed:
        if simulated.get(path) is None:
            percents[path] = None
        else:
            percents[path] = (simulated[path] - timed[path]) / timed[path] * 100
    if not percents or any(value is None for value in percents.values()):
        return percents, None
    worst = max(percents, key=lambda path: abs(percents[path]))
    return percents, abs(percents[worst])


def _integral(time_, values, start, end):
    if not time_[0] <= start < end <= time_[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the window {start:.4g} s to {end:.4g} s lies outside the run")
    grid = np.concatenate([[start], time_[(time_ > start) & (time_ < end)], [end]])
    sampled = np.interp(grid, time_, values)
    return float(np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(grid)))


def energy(waves, plan, supplies):
    """{supply: (joules per clock cycle less leakage, leakage amperes)} for supplies {name: (probe, volts)}.

    Energy is the charge drawn over whole periods of the pattern times the supply's volts, per cycle. The leakage is
    the mean current over the quiet windows, and its energy over a cycle is taken off.
    """
    time_, start_end = waves["time"], plan.energy_window()
    found = {}
    for name, (probe, volts) in supplies.items():
        drawn = -waves[probe]
        total = _integral(time_, drawn, *start_end) * volts / len(plan.cycles)
        windows = plan.quiet_windows()
        leak = sum(_integral(time_, drawn, start, end) for start, end in windows) / sum(end - start for start, end in windows)
        found[name] = (total - leak * volts * plan.period, leak)
    return found


def measure_block(context, block_dir, design, spec=None, flat=None):
    """The block bench's figures at the context's corner: the block composed from the routed netlist, its SPEF and
    the cells of the context's netlist, or with flat, the one subcircuit of that netlist (the context's own)."""
    spec = spec or settings()
    block_dir = Path(block_dir)
    constraints = read_constraints(block_dir / "constraints.txt")
    plan = Plan(spec, constraints)
    plan.check()
    wanted_activity, wanted_duty = activity(spec.pattern)
    if not (math.isclose(constraints.data_activity, wanted_activity, abs_tol=1e-6)
            and math.isclose(constraints.data_duty, wanted_duty, abs_tol=1e-6)):
        raise bench.BenchError(f"{block_dir / 'constraints.txt'}: the flow ran with a data activity of "
                               f"{constraints.data_activity:g} and a duty of {constraints.data_duty:g}, but the pattern "
                               f"has {wanted_activity:g} and {wanted_duty:g}; run make block again")
    timed = {(output, edge): read_arrival(block_dir / f"sta_{output}_{edge}_{context.corner}.rpt", output, edge,
                                          context.corner)
             for output in spec.outputs for edge in EDGES}
    estimate = read_power(block_dir / f"power_{context.corner}.rpt") * constraints.period

    if flat:
        top, names = ports(flat)
        block = ()
    else:
        top, names, block = composed(block_dir, design, context.netlist)
    lines, control, probes, _ = deck(plan, context, top, names, block)
    started = time.monotonic()
    folder = context.run("block", f"{'flat extraction of the' if flat else 'composed'} block {top} at {context.corner}",
                         lines, control)
    wall = time.monotonic() - started
    waves = measure.read_waves(folder / "block.txt", probes)

    count, wrong = sequence(waves, plan, context.vddh)
    for name, cycle, wanted, value in wrong[:12]:
        print(f"block_sim: {name} after clock {cycle} stands at {value:.3f} V where the pattern says {wanted}",
              file=sys.stderr)
    simulated = {}
    for output in spec.outputs:
        found = delays(waves, plan, context.vdd, context.vddh, output)
        for edge in EDGES:
            simulated[(output, edge)] = slowest(found[edge])
    percents, worst = errors(simulated, timed)
    drawn = energy(waves, plan, {"vdd": ("i(vvdd)", context.vdd), "vddh": ("i(vvddh)", context.vddh)})
    total = drawn["vdd"][0] + drawn["vddh"][0]

    figures = {
        "outputs_match": "1" if not wrong else "0",
        "samples": str(count),
        "wrong_samples": str(len(wrong)),
        "energy_vdd_fj": bench.figure(drawn["vdd"][0], 1e15),
        "energy_vddh_fj": bench.figure(drawn["vddh"][0], 1e15),
        "leakage_vdd_na": bench.figure(drawn["vdd"][1], 1e9),
        "leakage_vddh_na": bench.figure(drawn["vddh"][1], 1e9),
        "energy_openroad_fj": bench.figure(estimate, 1e15),
        "energy_over_openroad": bench.figure(total / estimate if estimate > 0 else None),
    }
    for output, edge in timed:
        name = f"{output.lower()}_{edge}"
        figures[f"ck_to_{name}_ps"] = bench.figure(simulated[(output, edge)], 1e12)
        figures[f"sta_ck_to_{name}_ps"] = bench.figure(timed[(output, edge)], 1e12)
        figures[f"delay_error_{name}_pct"] = bench.figure(percents[(output, edge)])
    figures["delay_error_pct"] = bench.figure(worst)
    figures["wall_s"] = f"{wall:.1f}"
    return figures


def read_results(path):
    """{figure: value or None where 'failed'} of one run's printed figures."""
    try:
        return datasheet.read_figures(path)
    except datasheet.DatasheetError as error:
        raise bench.BenchError(str(error)) from None


def compared(spec):
    """The figures that the flat extraction must repeat: energy from each supply and every CK to output delay."""
    return ["energy_vdd_fj", "energy_vddh_fj",
            *(f"ck_to_{output.lower()}_{edge}_ps" for output in spec.outputs for edge in EDGES)]


def compare(flat, reference, names, within):
    """[(figure, flat value, reference value, percent of the reference, passed)] for results {name: value or None};
    a figure missing or failed on either side does not pass."""
    rows = []
    for name in names:
        ours, theirs = flat.get(name), reference.get(name)
        if ours is None or theirs is None or theirs == 0:
            rows.append((name, ours, theirs, None, False))
            continue
        percent = (ours - theirs) / abs(theirs) * 100
        rows.append((name, ours, theirs, percent, abs(percent) <= within))
    return rows


def listed(path):
    """The keys of the pending list's rows, each of which must give a reason."""
    keys = set()
    for number, line in enumerate(_read(path, "pending list").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise bench.BenchError(f"{path}:{number}: the row {parts[0]} gives no reason")
        keys.add(parts[0])
    return keys


def verdicts(rows, keys, within, listed_within):
    """[(verdict, line)] of each compared figure: 'pass', 'miss' where it lies past within but inside listed_within and
    the pending list names it under MISSES, and 'FAIL' where it fails unlisted, passes listed, was not measured on
    either side, or lies past listed_within. A listed figure that is not compared fails too."""
    found = []
    for name, ours, theirs, percent, passed in rows:
        key = MISSES + name
        shown = "failed" if percent is None else f"{percent:+.2f} %"
        line = (f"{name}: flat {'failed' if ours is None else f'{ours:g}'}, composed "
                f"{'failed' if theirs is None else f'{theirs:g}'}, {shown} (at most {within:g} %)")
        if passed:
            found.append(("FAIL", f"{line}, but the pending list names {key}") if key in keys else ("pass", line))
        elif key in keys and percent is not None and abs(percent) <= listed_within:
            found.append(("miss", f"{line}, listed as {key}"))
        elif key in keys:
            found.append(("FAIL", f"{line}, listed as {key} but past {listed_within:g} % or not measured"))
        else:
            found.append(("FAIL", line))
    names = {row[0] for row in rows}
    for key in sorted(keys):
        if key.startswith(MISSES) and key[len(MISSES):] not in names:
            found.append(("FAIL", f"the pending list names {key}, which is no compared figure"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the routed block in ngspice and compare it with the pattern "
                                                 "and with OpenSTA.")
    parser.add_argument("--block", help="the flow's folder: DESIGN.v, DESIGN.spef, constraints.txt, sta_*.rpt, power_*.rpt")
    parser.add_argument("--design", help="the routed design's name")
    parser.add_argument("--flat", help="run this flat extraction of the block in place of the composed deck")
    parser.add_argument("--config", help="run outside signoff, with this configuration's corner")
    parser.add_argument("--corner")
    parser.add_argument("--netlist", nargs="+", default=[], help="outside signoff, the cells' extracted netlists")
    parser.add_argument("--out", default="build/bench/block")
    parser.add_argument("--activity", action="store_true",
                        help="print the pattern's transitions per cycle and duty, for the flow, and stop")
    parser.add_argument("--compare", nargs=2, metavar=("FLAT", "REFERENCE"),
                        help="compare the figures that a flat run printed with the composed bench's")
    parser.add_argument("--pending", default="signoff/pending", help="with --compare, the list of known misses")
    args = parser.parse_args(argv)
    try:
        if args.compare:
            spec = settings()
            rows = compare(read_results(args.compare[0]), read_results(args.compare[1]), compared(spec),
                           spec.flat_within)
            found = verdicts(rows, listed(args.pending), spec.flat_within, spec.flat_listed_within)
            for verdict, line in found:
                print(f"{verdict} {line}")
            return 0 if all(verdict != "FAIL" for verdict, _ in found) else 1
        if args.activity:
            print(" ".join(f"{value:g}" for value in activity(settings().pattern)))
            return 0
        if not args.block or not args.design:
            raise bench.BenchError("--block and --design are needed")
        if args.config:
            if not args.corner:
                raise bench.BenchError("--config needs --corner")
            netlists = [args.flat] if args.flat else args.netlist
            if not netlists:
                raise bench.BenchError("--config needs --flat or the cells' --netlist")
            context = bench.from_config(args.config, args.corner, netlists, Path(args.out) / args.corner)
        else:
            if args.flat:
                raise bench.BenchError("--flat runs outside signoff, with --config and --corner")
            context = bench.from_signoff()
        figures = measure_block(context, args.block, args.design, flat=context.netlist if args.flat else None)
    except (bench.BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"block_sim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
