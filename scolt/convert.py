import dataclasses
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import bench, measure

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
PROBES = ["v(a)", "v(x)", "i(vvdd)", "i(vvddh)", "i(va)"]


@dataclasses.dataclass(frozen=True)
class Edges:
    """The input edge, load and pass mark of the converter benches, from characterisation.toml."""

    slew: float
    load: float
    spacing: float
    within: float
    high: float
    low: float
    lead: float
    max_step: float
    input: float
    output: float
    slew_lower: float
    slew_upper: float
    settled: float
    options: str
    standby_options: str

    @property
    def ramp(self):
        return self.slew / (self.slew_upper - self.slew_lower)

    def times(self):
        """(rising edge, falling edge, end) of the input, each edge centred on its time."""
        first = self.lead + self.ramp / 2
        return first, first + self.spacing, first + 2 * self.spacing

    def windows(self):
        first, second, end = self.times()
        guard = self.lead / 2
        half = self.ramp / 2
        return (first - half - guard, second - half - guard), (second - half - guard, end)

    def marks(self, middle):
        return {"lower": self.slew_lower, "middle": middle, "upper": self.slew_upper}


def edges(path=ROOT / "characterisation.toml"):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        table, limits, run = data["convert"], data["thresholds"], data["transient"]
        found = Edges(float(table["slew_ns"]) * 1e-9, float(table["load_pf"]) * 1e-12, float(table["spacing_ns"]) * 1e-9,
                      float(table["within_ns"]) * 1e-9, float(table["flip_high"]) / 100, float(table["flip_low"]) / 100,
                      float(run["lead_ns"]) * 1e-9, float(run["max_step_ns"]) * 1e-9, float(limits["input"]) / 100,
                      float(limits["output"]) / 100, float(limits["slew_lower"]) / 100, float(limits["slew_upper"]) / 100,
                      float(run["settled"]), str(run["options"]), str(data["leakage"]["options"]))
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise bench.BenchError(f"{path}: {error!r}") from None
    if not 0 < found.low < found.high < 1:
        raise bench.BenchError(f"{path}: the flip levels must lie between 0 and 100 percent, the low one first")
    if not 0 < found.within < found.spacing:
        raise bench.BenchError(f"{path}: within_ns must be shorter than spacing_ns")
    return found


def instance(netlist, cell):
    """The instance line of a converter, its ports taken from the netlist in order."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise bench.BenchError(f"cannot read {netlist}: {error.strerror}") from None
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise bench.BenchError(f"{netlist} has no .subckt {cell}")
    ports = found.group(1).split()
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise bench.BenchError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def supplies(context):
    return [f"vvdd vdd 0 {context.vdd:.6g}", f"vvddh vddh 0 {context.vddh:.6g}", "vvss vss 0 0"]


def pulse(context, spec):
    first, second, _ = spec.times()
    half = spec.ramp / 2
    points = [(0, 0), (first - half, 0), (first + half, context.vdd), (second - half, context.vdd), (second + half, 0)]
    return "va a 0 pwl(" + " ".join(f"{at:.12e} {volts:.6g}" for at, volts in points) + ")"


def transient(context, spec, name, device):
    """One rising and one falling input edge into the load; returns the waves."""
    _, _, end = spec.times()
    lines = [device, *supplies(context), pulse(context, spec), f"cload x 0 {spec.load:.6e}", f".option noinit {spec.options}"]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {spec.max_step:.3e} {end:.12e} 0 {spec.max_step:.3e}",
               f"wrdata tran.txt {' '.join(PROBES)}"]
    folder = context.run(f"{name}_tran", f"{name} edges at {context.corner}", lines, control)
    return measure.read_waves(folder / "tran.txt", PROBES)


def standby(context, spec, name, device):
    """{(supply, input level): amperes drawn} at the DC operating point of each input state."""
    lines = [device, *supplies(context), "va a 0 0", f"cload x 0 {spec.load:.6e}", f".option {spec.standby_options}"]
    control, names = [], []
    for level, volts in (("low", 0.0), ("high", context.vdd)):
        control += [f"alter va = {volts:.6g}", "op"]
        for supply in ("vdd", "vddh"):
            names.append(f"i{supply}_{level}")
            control += [f"let {names[-1]} = -i(v{supply})", f"print {names[-1]}"]
        control.append("destroy all")
    folder = context.run(f"{name}_standby", f"{name} standby at {context.corner}", lines, control)
    printed = measure.read_printed((folder / "ngspice.log").read_text(), names)
    return {tuple(key[1:].split("_")): value for key, value in printed.items()}


def flipped(time, input_volts, output_volts, context, spec, rising, start, end):
    """Whether the output passes the far flip level within spec.within of the input's own middle crossing."""
    level = context.vdd * spec.input
    inside = (time >= start) & (time <= end)
    at = measure.crossings(time[inside], input_volts[inside], level, rising)
    if len(at) != 1:
        raise measure.MeasureError(f"the input crosses {level:.4g} V {len(at)} times {'rising' if rising else 'falling'}, expected once")
    far = context.vddh * (spec.high if rising else spec.low)
    hits = measure.crossings(time[inside], output_volts[inside], far, rising)
    return bool(((hits > at[0]) & (hits <= at[0] + spec.within)).any())


def edge_figures(waves, context, spec):
    """Delays, output slews, energy from each supply, input capacitance and the flip mark of one run.

    Energy is what each supply delivers over an edge's window, less its current at the window's end, so the load's
    charge is in it. A delay or slew that cannot be measured is None, and the flip mark is then 0.
    """
    time = waves["time"]
    found = {}
    flips = True
    for (start, end), rising in zip(spec.windows(), (True, False)):
        edge = "rise" if rising else "fall"
        flips &= flipped(time, waves["v(a)"], waves["v(x)"], context, spec, rising, start, end)
        t_in, _ = measure.transition(time, waves["v(a)"], 0.0, context.vdd, rising, start, end, spec.marks(spec.input), spec.settled)
        try:
            t_out, slew = measure.transition(time, waves["v(x)"], 0.0, context.vddh, rising, start, end,
                                             spec.marks(spec.output), spec.settled)
            found[f"delay_{edge}"], found[f"slew_{edge}"] = t_out - t_in, slew
        except measure.MeasureError:
            found[f"delay_{edge}"], found[f"slew_{edge}"] = None, None
        for supply, volts in (("vdd", context.vdd), ("vddh", context.vddh)):
            found[f"energy_{supply}_{edge}"] = volts * measure.charge(time, -waves[f"i(v{supply})"], start, end)
        delivered = measure.charge(time, -waves["i(va)"], start, end)
        found[f"capacitance_{edge}"] = (delivered if rising else -delivered) / context.vdd
    found["flips"] = int(flips and None not in (found["delay_rise"], found["delay_fall"]))
    return found


def short(cell):
    return cell.split("_")[0]


def figures(context, cells, spec=None):
    spec = spec or edges()
    printed, capacitance = {}, {}
    for cell in cells:
        device = instance(context.netlist, cell)
        found = edge_figures(transient(context, spec, cell, device), context, spec)
        currents = standby(context, spec, cell, device)
        name = short(cell)
        printed[f"{name}_tplh_ps"] = bench.figure(found["delay_rise"], 1e12)
        printed[f"{name}_tphl_ps"] = bench.figure(found["delay_fall"], 1e12)
        printed[f"{name}_slew_rise_ps"] = bench.figure(found["slew_rise"], 1e12)
        printed[f"{name}_slew_fall_ps"] = bench.figure(found["slew_fall"], 1e12)
        for supply in ("vdd", "vddh"):
            for edge in ("rise", "fall"):
                printed[f"{name}_e{supply}_{edge}_fj"] = bench.figure(found[f"energy_{supply}_{edge}"], 1e15)
        total = sum(found[f"energy_{supply}_{edge}"] for supply in ("vdd", "vddh") for edge in ("rise", "fall"))
        printed[f"{name}_energy_fj"] = bench.figure(total, 1e15)
        printed[f"{name}_cin_ff"] = bench.figure((found["capacitance_rise"] + found["capacitance_fall"]) / 2, 1e15)
        for (supply, level), amperes in currents.items():
            printed[f"{name}_i{supply}_{level}_na"] = bench.figure(amperes, 1e9)
        printed[f"{name}_flips"] = str(found["flips"])
        capacitance[name] = (found["capacitance_rise"] + found["capacitance_fall"]) / 2

    # the comparison's input condition, which equal hv gate area on A meets only approximately
    if {"lsup", "lsdcvs"} <= set(capacitance):
        printed["cin_lsup_over_lsdcvs"] = bench.figure(capacitance["lsup"] / capacitance["lsdcvs"])
    return printed


if __name__ == "__main__":
    sys.exit(bench.main(figures, "Delay, energy, standby current and flips of level converters side by side."))
