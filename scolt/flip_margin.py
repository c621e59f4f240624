import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import bench, convert

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
WORKERS = 3
MODEL_LINE = re.compile(r"""^(\.lib\s+["']?\S*?corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib["']?\s+)\S+\s*$""", re.I)


@dataclasses.dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vddh: float

    @property
    def label(self):
        return f"{self.process}_{_word(self.temp)}c_{_word(self.vddh, point=True)}v"


@dataclasses.dataclass(frozen=True)
class Margin:
    """The search range and the conditions of the flip_margin bench, from characterisation.toml."""

    processes: tuple
    temperatures: tuple
    vddh: tuple
    vdd_low: float
    vdd_high: float
    steps: int
    samples: int = 0

    def conditions(self):
        return [Condition(*combination) for combination in itertools.product(self.processes, self.temperatures, self.vddh)]


def _word(value, point=False):
    text = f"{value:g}"
    if point and "." not in text:
        text += ".0"
    return text.replace("-", "m").replace(".", "p")


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise bench.BenchError(f"[flip_margin] {key} holds {value!r}, which is no number")
    return float(value)


def _numbers(table, key):
    values = table[key]
    if not isinstance(values, list) or not values:
        raise bench.BenchError(f"[flip_margin] {key} must be a list of numbers")
    return tuple(_number(value, key) for value in values)


def settings(path=convert.ROOT / "characterisation.toml"):
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)["flip_margin"]
        processes = table["processes"]
        temperatures, vddh = _numbers(table, "temperatures"), _numbers(table, "vddh")
        low, high = _number(table["vdd_low"], "vdd_low"), _number(table["vdd_high"], "vdd_high")
        steps, samples = table["steps"], table["samples"]
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise bench.BenchError(f"{path}: {error!r}") from None
    if not isinstance(processes, list) or not processes or any(process not in PROCESSES for process in processes):
        raise bench.BenchError(f"{path}: [flip_margin] processes must name some of {', '.join(PROCESSES)}")
    if not 0 < low < high:
        raise bench.BenchError(f"{path}: [flip_margin] needs 0 < vdd_low < vdd_high")
    if min(vddh) <= 0:
        raise bench.BenchError(f"{path}: [flip_margin] vddh must be positive")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise bench.BenchError(f"{path}: [flip_margin] steps must be a whole number of at least 1")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise bench.BenchError(f"{path}: [flip_margin] samples must be a whole number of at least 0")
    found = Margin(tuple(processes), temperatures, vddh, low, high, steps, samples)
    labels = [condition.label for condition in found.conditions()]
    if len(set(labels)) != len(labels):
        raise bench.BenchError(f"{path}: [flip_margin] names a condition twice")
    return found


def sections(process, mismatch=False):
    """The model sections of one process, laid out as spice.header lays them out."""
    mos = f"mos_{process}" + ("_mismatch" if mismatch else "")
    return {"MOSlv": mos, "MOShv": mos, "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ",
            "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}


def condition_header(text, condition, vdd, seed=None):
    """The corner's header with the condition's model sections, temperature and supplies in place of its own; a seed
    takes the mismatch sections and draws that sample."""
    wanted = sections(condition.process, seed is not None)
    files = {name.lower(): name for name in wanted}
    seen, lines = [], []
    for line in text.split("\n"):
        model = MODEL_LINE.match(line.strip())
        if model:
            name = files[model.group(2).lower()]
            line = model.group(1) + wanted[name]
        elif re.match(r"\.temp\b", line.strip(), re.I):
            name, line = ".temp", f".temp {condition.temp:g}"
        elif re.fullmatch(r"\.param\s+vdd\s*=\s*\S+", line.strip(), re.I):
            name, line = "vdd", f".param vdd={vdd:g}"
        elif re.fullmatch(r"\.param\s+vddh\s*=\s*\S+", line.strip(), re.I):
            name, line = "vddh", f".param vddh={condition.vddh:g}"
        elif seed is not None and re.match(r"\.option\b.*\bseed\s*=\s*\d+", line.strip(), re.I):
            name, line = "seed", re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", line, flags=re.I)
        else:
            name = None
        seen.append(name)
        lines.append(line)
    for name in [*wanted, ".temp", "vdd", "vddh", *["seed"] * (seed is not None)]:
        if seen.count(name) != 1:
            raise bench.BenchError(f"the corner's header has {seen.count(name)} lines for {name}, expected one")
    return "\n".join(lines)


def bisect(flips, low, high, steps):
    """The lowest VDD known to flip after steps halvings of [low, high], or None if it does not flip at high.

    The search assumes that a converter that flips at some VDD also flips at every higher one.
    """
    if not flips(high):
        return None
    floor, refused = low, False
    for _ in range(steps):
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low, refused = middle, True
    # every step flipped, so the floor itself is tried once more
    if not refused and flips(floor):
        return floor
    return high


def highest(flips, start, high, steps, seeds):
    """The greatest lowest VDD over the samples, or None if one does not flip at high. Each sample is tried first at
    the greatest found so far, from start, and searched over the range above it only if it does not flip there."""
    found = start
    for seed in seeds:
        if flips(seed, found):
            continue
        found = bisect(lambda vdd: flips(seed, vdd), found, high, steps)
        if found is None:
            return None
    return found


def worst_condition(found):
    """(condition, lowest VDD) of the greatest lowest VDD, the first of equal ones; (None, None) when any failed."""
    if not found:
        raise bench.BenchError("no condition to choose the worst from")
    if any(value is None or not math.isfinite(value) for value in found.values()):
        return None, None
    condition = max(found, key=lambda key: found[key])
    return condition, found[condition]


def prober(context, spec, device, condition, base, folder):
    """A function of (seed, VDD) that runs one transient and tells whether the converter flipped."""
    folder.mkdir(parents=True, exist_ok=True)
    probes = itertools.count()

    def flips(seed, vdd):
        name = f"probe{next(probes)}_{_word(vdd * 1e3)}mv" + (f"_seed{seed}" if seed is not None else "")
        path = folder / f"{name}.spice"
        path.write_text(condition_header(base, condition, vdd, seed))
        probe = dataclasses.replace(context, header=path, folder=folder, corner=f"{condition.label}, VDD {vdd:.6g} V", vdd=vdd,
                                    vddh=condition.vddh, temp=condition.temp)
        waves = convert.transient(probe, spec, name, device)
        return convert.edge_figures(waves, probe, spec)["flips"] == 1

    return flips


def lowest_vdd(context, spec, margin, cell, device, condition, base):
    flips = prober(context, spec, device, condition, base, context.folder / cell / condition.label)
    return bisect(lambda vdd: flips(None, vdd), margin.vdd_low, margin.vdd_high, margin.steps)


def under_mismatch(context, spec, margin, cell, device, condition, base, start):
    flips = prober(context, spec, device, condition, base, context.folder / cell / f"{condition.label}_mismatch")
    return highest(flips, start, margin.vdd_high, margin.steps, range(1, margin.samples + 1))


def workers(environ=os.environ):
    text = environ.get("SCOLT_FLIP_WORKERS", str(WORKERS))
    try:
        count = int(text)
    except ValueError:
        raise bench.BenchError(f"SCOLT_FLIP_WORKERS = {text!r} is no whole number") from None
    if count < 1:
        raise bench.BenchError("SCOLT_FLIP_WORKERS must be at least 1")
    return count


def figures(context, cells, spec=None, margin=None, parallel=None):
    spec = spec or convert.edges()
    margin = margin or settings()
    parallel = parallel or workers()
    names = [convert.short(cell) for cell in cells]
    if len(set(names)) != len(names):
        raise bench.BenchError(f"the cells {' '.join(cells)} share a short name, so their figures would collide")
    try:
        base = context.header.read_text()
        devices = {cell: convert.instance(context.netlist, cell) for cell in cells}
    except OSError as error:
        raise bench.BenchError(f"cannot read {error.filename}: {error.strerror}") from None
    conditions = margin.conditions()

    # one ngspice run at a time in each worker
    found = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=parallel)
    try:
        jobs = {pool.submit(lowest_vdd, context, spec, margin, cell, devices[cell], condition, base): (cell, condition)
                for cell in cells for condition in conditions}
        for job in concurrent.futures.as_completed(jobs):
            found[jobs[job]] = job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # mismatch samples at each cell's worst condition, one cell to a worker
    nominal = {cell: worst_condition({condition: found[cell, condition] for condition in conditions}) for cell in cells}
    sampled = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=parallel)
    try:
        jobs = {pool.submit(under_mismatch, context, spec, margin, cell, devices[cell], condition, base, start): cell
                for cell, (condition, start) in nominal.items() if condition is not None and margin.samples}
        for job in concurrent.futures.as_completed(jobs):
            sampled[jobs[job]] = job.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    printed = {}
    for cell, name in zip(cells, names):
        condition, start = nominal[cell]
        overall = sampled.get(cell) if margin.samples else start
        printed[f"{name}_vdd_min_v"] = bench.figure(overall)
        printed[f"{name}_nominal_vdd_min_v"] = bench.figure(start)
        if margin.samples:
            printed[f"{name}_mismatch_vdd_min_v"] = bench.figure(sampled.get(cell))
            printed[f"{name}_mismatch_samples"] = str(margin.samples)
        for condition in conditions:
            printed[f"{name}_{condition.label}_vdd_min_v"] = bench.figure(found[cell, condition])
    return printed


if __name__ == "__main__":
    sys.exit(bench.main(figures, "Lowest VDD at which each level converter flips, worst over process, temperature and VDDH."))
