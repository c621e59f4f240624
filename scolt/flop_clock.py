import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import bench, measure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELL = "sg13g2_dfrbp_1"
# bench node of each flip-flop pin, with RESET_B held high on VDD
NODES = {"D": "d", "CK": "ck", "CLK": "ck", "Q": "q", "Q_N": "qn", "RESET_B": "vdd", "VDD": "vdd", "VDDH": "vddh",
         "VSS": "vss"}
PROBES = ["i(vvdd)", "i(vck)"]


@dataclasses.dataclass(frozen=True)
class Clock:
    """The clock, load and time step of the flop_clock bench, from characterisation.toml."""

    period: float
    slew: float
    load: float
    cycles: int
    quiet: float
    lead: float
    max_step: float
    slew_lower: float
    slew_upper: float
    options: str

    @property
    def ramp(self):
        return self.slew / (self.slew_upper - self.slew_lower)

    def rise(self, cycle):
        """The middle of a rising clock edge, cycles counted from 0."""
        return self.lead + self.ramp / 2 + cycle * self.period

    @property
    def end(self):
        return self.rise(self.cycles - 1) + self.period

    def windows(self):
        """The measured cycle: (whole period, rising edge to falling edge, quiet end of the low phase, quiet end of
        the high phase), each as (start, end)."""
        rise = self.rise(self.cycles - 1)
        fall = rise + self.period / 2
        half = self.ramp / 2
        return ((rise - self.period / 4, rise + 3 * self.period / 4), (rise - half, fall - half),
                (rise - half - self.quiet, rise - half), (fall - half - self.quiet, fall - half))


def settings(path=ROOT / "characterisation.toml"):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        table, limits = data["flop_clock"], data["thresholds"]
        numbers = {key: table[key] for key in ("period_ns", "slew_ns", "load_pf", "quiet_ns", "lead_ns", "max_step_ns")}
        cycles = table["cycles"]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in numbers.values()):
            raise bench.BenchError(f"{path}: [flop_clock] holds a value that is no number")
        found = Clock(numbers["period_ns"] * 1e-9, numbers["slew_ns"] * 1e-9, numbers["load_pf"] * 1e-12, cycles,
                      numbers["quiet_ns"] * 1e-9, numbers["lead_ns"] * 1e-9, numbers["max_step_ns"] * 1e-9,
                      float(limits["slew_lower"]) / 100, float(limits["slew_upper"]) / 100, str(table["options"]))
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise bench.BenchError(f"{path}: {error!r}") from None
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise bench.BenchError(f"{path}: [flop_clock] cycles must be a whole number of at least 2")
    if min(found.period, found.slew, found.quiet, found.lead, found.max_step) <= 0 or found.load < 0:
        raise bench.BenchError(f"{path}: [flop_clock] times must be positive and the load not negative")
    if found.ramp + found.quiet >= found.period / 4 or found.ramp >= found.lead:
        raise bench.BenchError(f"{path}: [flop_clock] the clock edge and the quiet window must fit in a quarter period")
    return found


def instance(netlist, cell):
    """(instance line, Q nodes) of a flip-flop, its pins put on the bench nodes in the netlist's order. A cell of
    several bits has D0, Q0, D1, Q1 ... in place of D and Q. Every D pin is held on the node d, and each Q pin has a
    loaded node of its own."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise bench.BenchError(f"cannot read {netlist}: {error.strerror}") from None
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if len(found) != 1:
        raise bench.BenchError(f"{netlist} has {len(found)} .subckt {cell}, expected one")
    pins = found[0].split()
    names = [pin.upper() for pin in pins]
    unknown = [pin for pin, name in zip(pins, names) if name not in NODES and not re.fullmatch(r"[DQ]\d+", name)]
    if unknown:
        raise bench.BenchError(f"{cell} has the pins {' '.join(unknown)}, which the bench does not drive")
    data = sorted(name[1:] for name in names if re.fullmatch(r"D\d*", name))
    indices = [""] if data == [""] else [str(index) for index in range(len(data))]
    outputs = sorted(name[1:] for name in names if re.fullmatch(r"Q\d*", name))
    nodes = [NODES.get(name, name[0].lower() if name[0] == "D" else name.lower()) for name in names]
    if (data != sorted(indices) or outputs != sorted(indices) or nodes.count("ck") != 1
            or not {"vdd", "vss"} <= set(nodes)):
        raise bench.BenchError(f"{cell} has the pins {' '.join(pins)}, not one each of D, CK (or CLK), Q, VDD and VSS, "
                               "with D0, Q0, D1, Q1 ... in place of D and Q in a cell of several bits")
    return f"xdut {' '.join(nodes)} {cell}", [f"q{index}" for index in indices]


def clock_source(vdd, spec):
    half = spec.ramp / 2
    points = [(0, 0)]
    for cycle in range(spec.cycles):
        rise = spec.rise(cycle)
        fall = rise + spec.period / 2
        points += [(rise - half, 0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0)]
    points.append((spec.end, 0))
    return "vck ck 0 pwl(" + " ".join(f"{at:.12e} {volts:.6g}" for at, volts in points) + ")"


def transient(context, spec, name, device, level, outputs=("q",)):
    loads = [f"cload{node.removeprefix('q')} {node} 0 {spec.load:.6e}" for node in outputs]
    lines = [device, f"vvdd vdd 0 {context.vdd:.6g}", f"vvddh vddh 0 {context.vddh:.6g}", "vvss vss 0 0",
             clock_source(context.vdd, spec), f"vd d 0 {level * context.vdd:.6g}", *loads, f".option noinit {spec.options}"]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {spec.max_step:.3e} {spec.end:.12e} 0 {spec.max_step:.3e}",
               f"wrdata tran.txt {' '.join(PROBES)}"]
    folder = context.run(f"{name}_d{level}", f"{name} clock with D at {level} at {context.corner}", lines, control)
    return measure.read_waves(folder / "tran.txt", PROBES)


def _mean(time, amperes, start, end):
    return measure.charge(time, amperes, start, end) / (end - start) + float(np.interp(end, time, amperes))


def cycle_energy(waves, vdd, spec):
    """{supply, clock, leakage, total} in joules over the last clock cycle.

    supply is what VDD delivers over one period less its leakage, which is the mean current of the quiet end of
    each clock phase over that phase's half period. clock is the charge that the clock source delivers from the
    start of its rising edge to the start of its falling edge, less its own current at the end, times VDD.
    """
    time = waves["time"]
    drawn = -waves["i(vvdd)"]
    (start, end), (rise, fall), low, high = spec.windows()
    delivered = measure.charge(time, drawn, start, end) + float(np.interp(end, time, drawn)) * (end - start)
    leakage = (_mean(time, drawn, *low) + _mean(time, drawn, *high)) * spec.period / 2
    clock = measure.charge(time, -waves["i(vck)"], rise, fall)
    found = {"supply": vdd * (delivered - leakage), "clock": vdd * clock, "leakage": vdd * leakage}
    found["total"] = found["supply"] + found["clock"]
    return found


def ratio(ours, kit):
    if ours is None or kit is None or not math.isfinite(ours) or not math.isfinite(kit) or kit <= 0:
        return None
    return ours / kit


def greatest_ratio(ours, kit):
    """The greater of the per-level ratios ({level: joules} each), or None when either is unmeasured."""
    if sorted(ours) != sorted(kit) or not kit:
        return None
    ratios = [ratio(ours[level], kit[level]) for level in sorted(kit)]
    if None in ratios:
        return None
    return max(ratios)


def per_bit(energies, bits):
    """{level: joules} of a cell over its number of bits."""
    return {level: joules / bits for level, joules in energies.items()}


def short(cell):
    return "kit" if cell == KIT_CELL else cell


def figures(context, cells, spec=None):
    spec = spec or settings()
    if KIT_CELL in cells:
        raise bench.BenchError(f"{KIT_CELL} is the reference, which the bench measures on its own")
    energies, bits = {}, {}
    for cell in [*cells, KIT_CELL]:
        device, outputs = instance(context.netlist, cell)
        bits[cell] = len(outputs)
        energies[cell] = {level: cycle_energy(transient(context, spec, cell, device, level, outputs), context.vdd, spec)
                          for level in (0, 1)}

    printed = {}
    totals = {cell: {level: found["total"] for level, found in levels.items()} for cell, levels in energies.items()}
    for cell, levels in energies.items():
        name = short(cell)
        for level, found in levels.items():
            printed[f"{name}_d{level}_fj"] = bench.figure(found["total"], 1e15)
            printed[f"{name}_d{level}_ck_pin_fj"] = bench.figure(found["clock"], 1e15)
            printed[f"{name}_d{level}_leakage_fj"] = bench.figure(found["leakage"], 1e15)
        printed[f"{name}_mean_fj"] = bench.figure(sum(totals[cell].values()) / len(levels), 1e15)
    kit = totals[KIT_CELL]
    for cell in cells:
        for level in (0, 1):
            printed[f"{cell}_d{level}_vs_kit"] = bench.figure(ratio(totals[cell][level], kit[level]))
        printed[f"{cell}_mean_vs_kit"] = bench.figure(ratio(sum(totals[cell].values()), sum(kit.values())))
        printed[f"{cell}_vs_kit"] = bench.figure(greatest_ratio(totals[cell], kit))

    # cells of several bits, per bit against the kit and against each single-bit cell of the run
    for cell in cells:
        if bits[cell] == 1:
            continue
        each = per_bit(totals[cell], bits[cell])
        for level in (0, 1):
            printed[f"{cell}_bit_d{level}_fj"] = bench.figure(each[level], 1e15)
        printed[f"{cell}_bit_mean_fj"] = bench.figure(sum(each.values()) / len(each), 1e15)
        printed[f"{cell}_bit_vs_kit"] = bench.figure(greatest_ratio(each, kit))
        for other in cells:
            if bits[other] == 1:
                printed[f"{cell}_bit_vs_{other}"] = bench.figure(greatest_ratio(each, totals[other]))
    return printed


if __name__ == "__main__":
    sys.exit(bench.main(figures, "Clock energy per cycle of flip-flops with D held, against the kit's sg13g2_dfrbp_1."))
