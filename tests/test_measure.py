import numpy as np
import pytest

from scolt import measure


def close(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would swallow figures in seconds and farads."""
    return pytest.approx(expected, rel=rel, abs=0)


MARKS = {"lower": 0.2, "middle": 0.5, "upper": 0.8}


def ramp(rising=True, low=0.0, high=1.2, start=1e-9, length=1e-9, end=4e-9, top=1.0):
    """A straight edge from one rail to top (a share of the way) of the other, sampled every 10 ps."""
    time = np.linspace(0, end, 401)
    share = np.clip((time - start) / length, 0, 1) * top
    if not rising:
        share = 1 - share
    return time, low + share * (high - low)


def write(tmp_path, text, name="run0.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD = (" time v(a) i(vvdd)\n"
        " 0.0000000000e+00 0.0000000000e+00 -1.0e-11\n"
        " 1.0000000000e-12 6.0000000000e-01 -2.0e-11\n"
        " 2.0000000000e-12 1.2000000000e+00 -1.0e-11\n")


def test_waves_are_read_by_name(tmp_path):
    waves = measure.read_waves(write(tmp_path, GOOD), ["v(a)", "i(vvdd)"])
    assert list(waves) == ["time", "v(a)", "i(vvdd)"]
    assert waves["v(a)"][1] == close(0.6)


@pytest.mark.parametrize("text", [
    GOOD.replace("6.0000000000e-01", "6.0000000000e-O1"),
    GOOD.replace(" -2.0e-11", ""),
    GOOD.replace("i(vvdd)", "i(vvddh)"),
    GOOD.replace("1.0000000000e-12", "3.0000000000e-12"),
    GOOD.replace("-2.0e-11", "nan"),
    GOOD.replace("-2.0e-11", "1e999"),
    " time v(a) i(vvdd)\n 0 0 0\n",
    "",
])
def test_garbled_waves_fail(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(write(tmp_path, text), ["v(a)", "i(vvdd)"])


def test_two_samples_are_enough(tmp_path):
    text = "\n".join(GOOD.split("\n")[:3]) + "\n"
    assert len(measure.read_waves(write(tmp_path, text), ["v(a)", "i(vvdd)"])["time"]) == 2


def test_missing_waves_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="not written"):
        measure.read_waves(tmp_path / "run9.txt", ["v(a)"])


def test_printed_values_are_read():
    text = "Doing analysis\nleak0_vdd = 3.379140175e-11\nleak0_a = -1.6e-11\n"
    assert measure.read_printed(text, ["leak0_vdd", "leak0_a"]) == {"leak0_vdd": 3.379140175e-11, "leak0_a": -1.6e-11}


@pytest.mark.parametrize("text", ["leak0_vdd = 1e-11\n", "leak0_vdd = 1e-11\nleak0_vdd = 2e-11\nleak0_a = 0\n",
                                  "leak0_vdd = -nan\nleak0_a = 0\n", "leak0_vdd = 1e-11\nleak0_a = failed\n"])
def test_printed_values_missing_twice_or_garbled_fail(text):
    with pytest.raises(measure.MeasureError):
        measure.read_printed(text, ["leak0_vdd", "leak0_a"])


@pytest.mark.parametrize("rising", [True, False])
def test_transition_times_by_threshold(rising):
    time, volts = ramp(rising)
    middle, slew = measure.transition(time, volts, 0.0, 1.2, rising, 0.5e-9, 3.5e-9, MARKS, 0.01)
    assert middle == close(1.5e-9, rel=1e-6)
    assert slew == close(0.6e-9, rel=1e-6)


def test_transition_uses_the_middle_threshold_not_the_lower():
    time, volts = ramp(True)
    middle, _ = measure.transition(time, volts, 0.0, 1.2, True, 0.5e-9, 3.5e-9, {"lower": 0.2, "middle": 0.3, "upper": 0.8}, 0.01)
    assert middle == close(1.3e-9, rel=1e-6)


def test_transition_of_the_other_sense_fails():
    time, volts = ramp(True)
    with pytest.raises(measure.MeasureError, match="window's start"):
        measure.transition(time, volts, 0.0, 1.2, False, 0.5e-9, 3.5e-9, MARKS, 0.01)


@pytest.mark.parametrize("top, good", [(0.991, True), (0.989, False)])
def test_transition_just_inside_and_past_the_settle_limit(top, good):
    time, volts = ramp(True, top=top)
    if good:
        measure.transition(time, volts, 0.0, 1.2, True, 0.5e-9, 3.5e-9, MARKS, 0.01)
    else:
        with pytest.raises(measure.MeasureError, match="window's end"):
            measure.transition(time, volts, 0.0, 1.2, True, 0.5e-9, 3.5e-9, MARKS, 0.01)


@pytest.mark.parametrize("offset, good", [(0.011, True), (0.013, False)])
def test_transition_just_inside_and_past_the_start_limit(offset, good):
    time, volts = ramp(True)
    volts = np.where(time < 1e-9, offset, volts)
    if good:
        measure.transition(time, volts, 0.0, 1.2, True, 0.5e-9, 3.5e-9, MARKS, 0.01)
    else:
        with pytest.raises(measure.MeasureError, match="window's start"):
            measure.transition(time, volts, 0.0, 1.2, True, 0.5e-9, 3.5e-9, MARKS, 0.01)


def test_transition_with_a_glitch_through_the_middle_fails():
    time, volts = ramp(True)
    volts = np.where((time > 2.5e-9) & (time < 2.6e-9), 0.3, volts)
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.transition(time, volts, 0.0, 1.2, True, 0.5e-9, 3.5e-9, MARKS, 0.01)


def test_charge_of_a_pulse_less_the_standing_current():
    time = np.linspace(0, 4e-9, 401)
    amperes = 1e-6 + np.where((time >= 1e-9) & (time <= 2e-9), 1e-3, 0.0)
    assert measure.charge(time, amperes, 0.5e-9, 3.5e-9) == close(1e-12, rel=0.02)


def test_charge_window_past_the_run_fails():
    time = np.linspace(0, 4e-9, 401)
    measure.charge(time, np.zeros_like(time), 0, 4e-9 * (1 + 0.5e-9))
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.charge(time, np.zeros_like(time), 0, 4e-9 * (1 + 2e-9))


@pytest.mark.parametrize("values", [{"side0": 1.0, "side1": 2.0}, {"side1": 2.0, "side0": 1.0}])
def test_worst_is_the_greatest_in_either_order(values):
    assert measure.worst(values) == ("side1", 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({})


STEPS = 6


def search(limit, low=-1.0, high=1.0, floor=False):
    """A search whose probes pass at limit and above; the outcome of a probe is its own value."""
    seen = []

    def run(value):
        seen.append(value)
        return value

    value, probes = measure.bracketed(run, lambda outcome, reference: outcome >= limit, low, high, STEPS, floor)
    return value, probes, seen


@pytest.mark.parametrize("limit", [-0.999, -0.3, 0.25, 0.999])
def test_search_finds_a_limit_inside_its_bracket_on_the_passing_side(limit):
    value, probes, seen = search(limit)
    assert limit <= value <= limit + 2.0 / 2 ** STEPS
    assert len(seen) == 2 + STEPS and seen[:2] == [1.0, -1.0]
    assert all(passed == (at >= limit) for at, _, passed in probes)


def test_search_just_past_the_top_of_its_bracket_fails():
    with pytest.raises(measure.MeasureError, match="fails at the top"):
        search(1.001)


def test_search_just_below_the_bottom_of_its_bracket_fails():
    with pytest.raises(measure.MeasureError, match="passes at the bottom"):
        search(-1.001)


def test_search_that_never_passes_fails_instead_of_returning_an_edge():
    def run(value):
        return np.inf

    with pytest.raises(measure.MeasureError, match="fails at the top"):
        measure.bracketed(run, lambda outcome, reference: outcome < np.inf, 0.0, 1.0, STEPS)


def test_search_with_a_floor_returns_the_floor_when_it_passes():
    value, probes, seen = search(-1.5, floor=True)
    assert value == -1.0 and seen == [1.0, -1.0]


def test_search_judges_every_probe_against_the_top():
    references = []

    def judge(outcome, reference):
        references.append(reference)
        return outcome >= 0.1

    measure.bracketed(lambda value: value * 10, judge, 0.0, 1.0, STEPS)
    assert references == [10.0] * (2 + STEPS)


def test_empty_bracket_fails():
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.bracketed(lambda value: value, lambda outcome, reference: True, 1.0, 1.0, STEPS)
