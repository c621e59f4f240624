import copy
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
SHARED = ("CK", "VDD", "VDDH", "VSS")
# storage nets in the order of their pauses: CK high holds the master, then CK low holds the slave
LATCHES = ("master", "slave")


@dataclasses.dataclass(frozen=True)
class Bit:
    """One bit slice of a flip-flop, named by the index that its D, Q and storage nets end in (none in a cell of one
    bit)."""

    index: str

    @property
    def name(self):
        return f"bit{self.index}" if self.index else ""

    @property
    def data(self):
        return f"d{self.index}"

    @property
    def output(self):
        return f"q{self.index}"

    def net(self, latch):
        return f"{latch}{self.index}"

    def node(self, latch):
        return f"store_{latch}{self.index}"

    def probes(self):
        return [f"v({self.output})", *(f"v({self.node(latch)})" for latch in LATCHES)]

    def prefix(self, cell):
        return f"{cell}_{self.name}" if self.name else cell


SINGLE = Bit("")


def bits(cell, ports):
    """The bit slices of a flip-flop with the ports D, CK, Q, VDD, VDDH and VSS, or D0, Q0, D1, Q1 ... in place of D
    and Q."""
    upper = [port.upper() for port in ports]
    indices = {port[1:] for port in upper if re.fullmatch(r"D\d*", port)}
    wanted = {""} if indices == {""} else {str(index) for index in range(len(indices))}
    expected = [*SHARED, *(f"{pin}{index}" for index in wanted for pin in "DQ")]
    if not indices or indices != wanted or len(upper) != len(expected) or sorted(upper) != sorted(expected):
        raise bench.BenchError(f"{cell} has the ports {' '.join(ports)}, not D, CK, Q, VDD, VDDH and VSS, or D0, Q0, D1, "
                               "Q1 ... in place of D and Q")
    return [Bit(index) for index in sorted(wanted, key=lambda index: int(index or 0))]


def probes(slices):
    return [probe for bit in slices for probe in bit.probes()]


@dataclasses.dataclass(frozen=True)
class Pause:
    """The clock pauses, the disturbance and the pass mark of the retention bench, from characterisation.toml."""

    lead: float
    slew: float
    d_delay: float
    length: float
    disturb_start: float
    disturb_length: float
    disturb_edge: float
    current: float
    settle: float
    within: float
    max_step: float
    slew_lower: float
    slew_upper: float
    options: str

    @property
    def ramp(self):
        return self.slew / (self.slew_upper - self.slew_lower)

    @property
    def store(self):
        """The middle of the clock edge that stores the value and starts the first pause."""
        return self.lead + self.ramp / 2

    def starts(self):
        """{latch: the middle of the clock edge that starts its pause}."""
        return {latch: self.store + index * self.length for index, latch in enumerate(LATCHES)}

    @property
    def end(self):
        return self.store + len(LATCHES) * self.length

    def window(self, latch):
        """(start, end) over which Q and the storage node are judged: from settle after the edge that starts the
        pause to the start of the edge that ends it, or to the end of the run."""
        start = self.starts()[latch]
        end = start + self.length
        return start + self.settle, end - self.ramp / 2 if end < self.end else end


def _number(table, key, scale):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise bench.BenchError(f"[retention] {key} holds {value!r}, which is no number")
    return float(value) * scale


def settings(path=ROOT / "characterisation.toml"):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        table, limits = data["retention"], data["thresholds"]
        found = Pause(_number(table, "lead_ns", 1e-9), _number(table, "clock_slew_ns", 1e-9), _number(table, "d_delay_ns", 1e-9),
                      _number(table, "pause_us", 1e-6), _number(table, "disturb_start_us", 1e-6),
                      _number(table, "disturb_us", 1e-6), _number(table, "disturb_edge_ns", 1e-9),
                      _number(table, "current_na", 1e-9), _number(table, "settle_ns", 1e-9), _number(table, "q_within", 0.01),
                      _number(table, "max_step_ns", 1e-9), float(limits["slew_lower"]) / 100, float(limits["slew_upper"]) / 100,
                      str(table["options"]))
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise bench.BenchError(f"{path}: {error!r}") from None
    if min(found.lead, found.slew, found.d_delay, found.disturb_edge, found.current, found.settle, found.max_step) <= 0:
        raise bench.BenchError(f"{path}: [retention] times, the current and the step must be positive")
    if not 0 < found.within < 0.5:
        raise bench.BenchError(f"{path}: [retention] q_within must lie between 0 and 50 percent")
    if found.ramp > found.lead or found.d_delay + found.ramp > found.settle:
        raise bench.BenchError(f"{path}: [retention] D must change, and Q settle, after the clock edge and within settle_ns")
    if found.disturb_start <= found.settle:
        raise bench.BenchError(f"{path}: [retention] the disturbance must start after settle_ns")
    if found.disturb_start + found.disturb_length + 2 * found.disturb_edge > found.length - found.ramp:
        raise bench.BenchError(f"{path}: [retention] the disturbance must end within the pause")
    return found


def _joined(lines):
    """Netlist lines with their '+' continuations joined on."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def probed_netlist(source, cell, target):
    """Copy the netlist to target with the storage nets of every bit added as the cell's last ports, and return the
    instance line and the bits.

    Each storage net must be a terminal of at least one device of the cell, so that the probe cannot land on a net
    that does not exist and report a latch that holds.
    """
    try:
        lines = _joined(Path(source).read_text().split("\n"))
    except OSError as error:
        raise bench.BenchError(f"cannot read {source}: {error.strerror}") from None
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise bench.BenchError(f"{source} has {len(starts)} .subckt {cell}, expected one")
    first = starts[0]
    ends = [index for index in range(first + 1, len(lines)) if re.match(r"\.ends\b", lines[index].strip(), re.I)]
    if not ends:
        raise bench.BenchError(f"{source}: .subckt {cell} has no .ends")
    ports = lines[first].split()[2:]
    slices = bits(cell, ports)
    nets = [bit.net(latch) for bit in slices for latch in LATCHES]

    # device terminals of the cell
    terminals = set()
    for line in lines[first + 1:ends[0]]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xXmM" and len(words) > 2:
            terminals.update(word.lower() for word in words[1:-1])
    for net in nets:
        if net not in terminals:
            raise bench.BenchError(f"{source}: no device of {cell} has the storage net {net}")

    lines[first] = " ".join([*lines[first].split(), *nets])
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(lines))
    nodes = " ".join([*(port.lower() for port in ports), *(bit.node(latch) for bit in slices for latch in LATCHES)])
    return f"xdut {nodes} {cell}", slices


def _pwl(points):
    return "pwl(" + " ".join(f"{at:.12e} {value:.6g}" for at, value in points) + ")"


def levels(stored):
    """{latch: the level (0 or 1) that its storage net holds in its pause} for a stored value."""
    return {"master": stored, "slave": 1 - stored}


def stimulus(vdd, spec, stored):
    """Clock, data and disturbance sources for one run; stored is {bit: the value that it stores}."""
    half = spec.ramp / 2
    store, pause, end = spec.store, spec.starts()["slave"], spec.end
    clock = [(0, 0), (store - half, 0), (store + half, vdd), (pause - half, vdd), (pause + half, 0), (end, 0)]
    moved = store + spec.d_delay
    lines = [f"vck ck 0 {_pwl(clock)}"]
    for bit, value in stored.items():
        data = [(0, value * vdd), (moved, value * vdd), (moved + spec.ramp, (1 - value) * vdd), (end, (1 - value) * vdd)]
        lines.append(f"v{bit.data} {bit.data} 0 {_pwl(data)}")
    for bit, value in stored.items():
        for latch, start in spec.starts().items():
            # current leaves a node that holds 1 and enters one that holds 0
            amperes = spec.current if levels(value)[latch] else -spec.current
            on = start + spec.disturb_start
            off = on + spec.disturb_edge + spec.disturb_length
            points = [(0, 0), (on, 0), (on + spec.disturb_edge, amperes), (off, amperes), (off + spec.disturb_edge, 0), (end, 0)]
            lines.append(f"i{bit.net(latch)} {bit.node(latch)} 0 {_pwl(points)}")
    return lines


def runs(slices):
    """{bit: stored value} of each run. Every bit stores 0 in one run and 1 in the other, opposite to its neighbours."""
    return [{bit: (first + index) % 2 for index, bit in enumerate(slices)} for first in (0, 1)]


def transient(context, spec, cell, stored, netlist, device):
    values = "".join(str(value) for value in stored.values())
    lines = [device, f"vvdd vdd 0 {context.vdd:.6g}", f"vvddh vddh 0 {context.vddh:.6g}", "vvss vss 0 0",
             *stimulus(context.vdd, spec, stored), f".option noinit {spec.options}"]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {spec.max_step:.3e} {spec.end:.12e} 0 {spec.max_step:.3e}",
               f"wrdata tran.txt {' '.join(probes(stored))}"]
    probed = copy.copy(context)
    probed.netlist = netlist
    folder = probed.run(f"{cell}_stored{values}", f"{cell} retention of a stored {values} at {context.corner}", lines, control)
    return measure.read_waves(folder / "tran.txt", probes(stored))


def _grid(time, start, end):
    if not time[0] <= start < end <= time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the window {start:.4g} s to {end:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    grid = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
    return grid


def judge(waves, vdd, spec, stored, bit=SINGLE):
    """{latch: (greatest Q excursion from its rail, greatest storage node excursion from its rail, holds)} of one bit
    over each pause, in volts.

    A storage node past the middle of the supply at the start of the window while Q stands on its rail means that
    the probe is not on the storage net, which raises rather than passing a latch that was never disturbed.
    """
    time = waves["time"]
    limit = spec.within * vdd
    found = {}
    for latch in LATCHES:
        start, end = spec.window(latch)
        grid = _grid(time, start, end)
        q = np.interp(grid, time, waves[f"v({bit.output})"]) - stored * vdd
        node = np.interp(grid, time, waves[f"v({bit.node(latch)})"]) - levels(stored)[latch] * vdd
        if abs(q[0]) <= limit and abs(node[0]) > vdd / 2:
            raise measure.MeasureError(f"the {bit.net(latch)} net stands {node[0]:+.4g} V from its rail at the start of its "
                                       f"pause while Q holds, so it is not the node that the latch stores")
        excursion = float(np.max(np.abs(q)))
        found[latch] = (excursion, float(np.max(np.abs(node))), excursion <= limit)
    return found


def figures(context, cells, spec=None):
    spec = spec or settings()
    printed = {}
    for cell in cells:
        netlist = context.folder / f"{cell}_probed.spice"
        device, slices = probed_netlist(context.netlist, cell, netlist)
        holds = dict.fromkeys(slices, True)
        for stored in runs(slices):
            waves = transient(context, spec, cell, stored, netlist, device)
            for bit, value in stored.items():
                for latch, (excursion, droop, held) in judge(waves, context.vdd, spec, value, bit).items():
                    name = f"{bit.prefix(cell)}_{latch}_stored{value}"
                    printed[f"{name}_q_uv"] = bench.figure(excursion, 1e6)
                    printed[f"{name}_droop_uv"] = bench.figure(droop, 1e6)
                    printed[f"{name}_holds"] = str(int(held))
                    holds[bit] &= held
        if len(slices) > 1:
            printed.update({f"{bit.prefix(cell)}_holds": str(int(held)) for bit, held in holds.items()})
        printed[f"{cell}_holds"] = str(int(all(holds.values())))
    return printed


if __name__ == "__main__":
    sys.exit(bench.main(figures, "Whether each latch of a flip-flop holds through a long clock pause with D opposed and "
                                 "a DC current drawn from its storage node."))
