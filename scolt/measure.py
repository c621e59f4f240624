import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    pass


def read_waves(path, names):
    """{name: samples} of a wrdata file written with wr_singlescale and wr_vecnames; time first."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError:
        raise MeasureError(f"{path} was not written") from None
    header = lines[0].split()
    wanted = ["time", *[name.lower() for name in names]]
    if [word.lower() for word in header] != wanted:
        raise MeasureError(f"{path}: columns {' '.join(header) or '(none)'}, expected {' '.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(wanted) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = np.array(rows).T
    if not np.isfinite(data).all():
        raise MeasureError(f"{path} holds a value that is not finite")
    if (np.diff(data[0]) <= 0).any():
        raise MeasureError(f"{path}: time does not rise")
    return dict(zip(wanted, data))


def read_printed(text, names):
    """{name: value} of ngspice 'print' lines; each name must appear once with a finite number."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(values) != 1:
            raise MeasureError(f"ngspice printed {name} {len(values)} times, expected once")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise MeasureError(f"ngspice printed {name} = {values[0]}, which is no number")
        found[name] = float(values[0])
    return found


def _window(time, start, end):
    # ngspice may end a hair short of the stop time that it was given
    if not time[0] <= start < end <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:.4g} s to {end:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    return (time >= start) & (time <= end)


def crossings(time, volts, level, rising):
    """Times at which volts crosses level in the given direction, by linear interpolation."""
    over = (volts - level) if rising else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * (-over[at]) / (over[at + 1] - over[at])


def transition(time, volts, low, high, rising, start, end, thresholds, settled):
    """(the time of the middle threshold, the slew between the lower and upper ones) of one edge in [start, end].

    The signal must stand within settled (a share of the swing) of the rail it leaves at start and of the rail it
    reaches at end, and cross each threshold once in the given direction.
    """
    inside = _window(time, start, end)
    swing = high - low
    first, last = (low, high) if rising else (high, low)
    values = np.interp([start, end], time, volts)
    if abs(values[0] - first) > settled * swing:
        raise MeasureError(f"the signal stands at {values[0]:.4g} V at the window's start, not within {settled:.0%} of {first:g} V")
    if abs(values[1] - last) > settled * swing:
        raise MeasureError(f"the signal stands at {values[1]:.4g} V at the window's end, not within {settled:.0%} of {last:g} V")
    times, samples = time[inside], volts[inside]
    found = {}
    for name in ("lower", "middle", "upper"):
        share = thresholds[name] if rising else 1 - thresholds[name]
        level = low + share * swing
        hits = crossings(times, samples, level, rising)
        if len(hits) != 1:
            raise MeasureError(f"the signal crosses {level:.4g} V {len(hits)} times {'rising' if rising else 'falling'}, expected once")
        found[name] = hits[0]
    return found["middle"], abs(found["upper"] - found["lower"])


def charge(time, amperes, start, end):
    """Coulombs delivered over [start, end], less the current that still flows at end."""
    _window(time, start, end)
    grid = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
    current = np.interp(grid, time, amperes)
    current = current - current[-1]
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid)))


def worst(values):
    """(key, value) of the greatest value; the first of equal ones."""
    if not values:
        raise MeasureError("nothing to choose from")
    key = max(values, key=lambda key: values[key])
    return key, values[key]


def bracketed(run, judge, low, high, steps, floor=False):
    """The least value in [low, high] that passes, to (high - low) / 2**steps, and (value, outcome, passed) of every
    probe.

    run(value) simulates one probe; judge(outcome, reference) says whether it passes, where the reference is the
    outcome at high. The top of the bracket must pass and the bottom must fail, or the search raises. With floor, low
    is the least value that can be made at all (a pulse that is all edge), so a pass there is the answer.
    """
    if not low < high:
        raise MeasureError(f"the bracket {low:.4g} to {high:.4g} is empty")
    reference = run(high)
    probes = [(high, reference, judge(reference, reference))]
    if not probes[-1][2]:
        raise MeasureError(f"fails at the top of its bracket ({high:.4g})")
    outcome = run(low)
    probes.append((low, outcome, judge(outcome, reference)))
    if probes[-1][2]:
        if floor:
            return low, probes
        raise MeasureError(f"passes at the bottom of its bracket ({low:.4g})")
    for _ in range(steps):
        middle = (low + high) / 2
        outcome = run(middle)
        probes.append((middle, outcome, judge(outcome, reference)))
        if probes[-1][2]:
            high = middle
        else:
            low = middle
    return high, probes
