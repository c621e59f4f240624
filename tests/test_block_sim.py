import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from scolt import bench, block_deck, block_sim, measure

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "block_sim"
HEADER = ROOT / "tests" / "cases" / "convert" / "header.spice"
LIMITS = ROOT / "signoff" / "central.limits.toml"


@pytest.fixture(scope="module")
def spec():
    return block_sim.settings()


@pytest.fixture(scope="module")
def one_output(spec):
    """The bench's settings for a block of one output, X0, one clock behind D."""
    return dataclasses.replace(spec, outputs=("X0",))


@pytest.fixture(scope="module")
def constraints():
    return block_sim.read_constraints(CASE / "constraints.txt")


def context(folder, netlist=CASE / "standin.spice"):
    return bench.Context(HEADER, netlist, folder, folder, "hand", 1.2, 3.3, 25.0)


# settings and the flow's files

def test_settings_of_the_block_bench(spec):
    assert spec.pattern == (1, 1, 0, 1, 0, 0, 0, 1)
    assert spec.outputs == ("X0", "X1", "X2", "X3", "X4", "X5")
    assert spec.inverted and spec.periods == 2 and (spec.flat_within, spec.flat_listed_within) == (5, 10)
    assert (spec.low, spec.high) == (pytest.approx(0.1), pytest.approx(0.9))
    assert spec.quiet == pytest.approx(1e-9) and spec.step == pytest.approx(0.1e-9)


@pytest.mark.parametrize("change, words", [
    ('pattern = "11111111"', "holds both"),
    ('pattern = "1102"', "holds both"),
    ("periods = 1", "at least 2"),
    ('outputs = ["X0", "X0"]', "distinct"),
    ("flat_within_pct = 0", "must be positive"),
    ("flat_listed_within_pct = 5", "must exceed flat_within_pct"),
    ('flat_within_pct = "5"', "no number"),
    ("high = 5", "low below high"),
    ("sample_at = 0.4", "low phase"),
    ("quiet_ns = 0", "must be positive"),
    ('lead_ns = "5"', "no number"),
])
def test_settings_out_of_range_fail(tmp_path, change, words):
    text = (ROOT / "characterisation.toml").read_text()
    key = change.split(" = ")[0]
    start = text.index("[block]")
    lines = text[start:].split("\n")
    replaced = [change if line.startswith(f"{key} = ") else line for line in lines]
    assert replaced != lines
    path = tmp_path / "characterisation.toml"
    path.write_text(text[:start] + "\n".join(replaced))
    with pytest.raises(bench.BenchError, match=words):
        block_sim.settings(path)


def test_settings_without_their_section_fail(tmp_path):
    path = tmp_path / "characterisation.toml"
    path.write_text("[thresholds]\nslew_lower = 20\nslew_upper = 80\n")
    with pytest.raises(bench.BenchError, match="block"):
        block_sim.settings(path)
    with pytest.raises(bench.BenchError, match="cannot read"):
        block_sim.settings(tmp_path / "missing.toml")


@pytest.mark.parametrize("pattern, expected", [
    ((1, 1, 0, 1, 0, 0, 0, 1), (0.5, 0.5)),
    ((1, 0, 0, 0), (0.5, 0.25)),
    ((1, 1, 1, 0), (0.5, 0.75)),
    ((1, 0), (1.0, 0.5)),
])
def test_activity_counts_the_change_from_the_last_bit_to_the_first(pattern, expected):
    assert block_sim.activity(pattern) == pytest.approx(expected)


def test_constraints_of_the_flow(constraints):
    assert constraints.period == pytest.approx(10e-9)
    assert constraints.input_delay == pytest.approx(2e-9)
    assert constraints.input_slew == pytest.approx(50e-12)
    assert constraints.load == pytest.approx(10e-15)
    assert (constraints.data_activity, constraints.data_duty) == (0.5, 0.5)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("load_pf = 0.01\n", ""), "does not give load_pf"),
    (lambda text: text + "load_pf = 0.02\n", "cannot read"),
    (lambda text: text.replace("period_ns = 10", "period_ns = ten"), "cannot read"),
    (lambda text: text + "corner = 3\n", "cannot read"),
    (lambda text: text.replace("input_delay_ns = 2.0", "input_delay_ns = 5.0"), "out of range"),
    (lambda text: text.replace("data_duty = 0.5", "data_duty = 1.5"), "out of range"),
])
def test_garbled_constraints_fail(tmp_path, edit, words):
    path = tmp_path / "constraints.txt"
    path.write_text(edit((CASE / "constraints.txt").read_text()))
    with pytest.raises(bench.BenchError, match=words):
        block_sim.read_constraints(path)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read the constraints"):
        block_sim.read_constraints(tmp_path / "constraints.txt")


def test_arrival_of_each_edge_from_the_path_reports():
    assert block_sim.read_arrival(CASE / "sta_X0_rise_hand.rpt", "X0", "rise", "hand") == pytest.approx(0.55e-9)
    assert block_sim.read_arrival(CASE / "sta_X0_fall_hand.rpt", "X0", "fall", "hand") == pytest.approx(0.45e-9)


@pytest.mark.parametrize("path, output, edge, corner, words", [
    ("sta_X0_rise_hand.rpt", "X0", "fall", "hand", "other edge"),
    ("sta_X0_fall_hand.rpt", "X0", "rise", "hand", "other edge"),
    ("sta_X0_rise_hand.rpt", "X0", "rise", "typ", "no report of the corner typ"),
    ("sta_X0_rise_hand.rpt", "X1", "rise", "hand", "no path to the output X1"),
    ("missing.rpt", "X0", "rise", "hand", "cannot read the path report"),
])
def test_a_path_report_of_another_edge_corner_or_output_fails(path, output, edge, corner, words):
    with pytest.raises(bench.BenchError, match=words):
        block_sim.read_arrival(CASE / path, output, edge, corner)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("   data arrival time", "   arrival"), "no data arrival time"),
    (lambda text: text.replace("0.5500   data arrival time", "0.5600   data arrival time"), "no data arrival time"),
    (lambda text: text.replace(" ^ X0 (out)", " ^ X0 (out)\n   0.0100    0.0500    0.5500    0.5500 ^ X0 (out)"),
     "2 times"),
])
def test_a_garbled_path_report_fails(tmp_path, edit, words):
    path = tmp_path / "sta_X0_rise_hand.rpt"
    path.write_text(edit((CASE / "sta_X0_rise_hand.rpt").read_text()))
    with pytest.raises(bench.BenchError, match=words):
        block_sim.read_arrival(path, "X0", "rise", "hand")


def test_power_report_gives_internal_and_switching_power():
    assert block_sim.read_power(CASE / "power_hand.rpt") == pytest.approx(4.1625e-5)


def test_power_report_with_no_leakage_is_read(tmp_path):
    path = tmp_path / "power.rpt"
    path.write_text((CASE / "power_hand.rpt").read_text().replace("1.000000e-09 4.162600e-05", "0.000000e+00 4.162500e-05"))
    assert block_sim.read_power(path) == pytest.approx(4.1625e-5)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("Total  ", "Sum    "), "0 Total rows"),
    (lambda text: text.replace("4.162600e-05", "5.162600e-05"), "does not add up"),
    (lambda text: text.replace("1.162500e-05", "1.l62500e-05"), "0 Total rows"),
])
def test_a_garbled_power_report_fails(tmp_path, edit, words):
    path = tmp_path / "power.rpt"
    path.write_text(edit((CASE / "power_hand.rpt").read_text()))
    with pytest.raises(bench.BenchError, match=words):
        block_sim.read_power(path)


# the plan of a run

def test_plan_fills_the_register_and_then_samples_two_whole_periods(spec, constraints):
    plan = block_sim.Plan(spec, constraints)
    plan.check()
    assert plan.first == 5
    assert list(plan.cycles) == list(range(5, 21))
    assert plan.end == pytest.approx(5e-9 + 21 * 10e-9)
    start, end = plan.energy_window()
    assert (start, end) == (pytest.approx(54e-9), pytest.approx(214e-9))
    # D enters through an inverter: X0 holds the inverse of the bit that the same edge stored, X5 of five edges before
    assert [plan.expected("X0", cycle) for cycle in range(5, 13)] == [1, 1, 0, 0, 0, 1, 0, 1]
    assert [plan.expected("X5", cycle) for cycle in range(5, 13)] == [0, 0, 1, 0, 1, 1, 1, 0]
    assert plan.expected("X5", 4) is None and plan.expected("X0", 0) == 0


def test_quiet_windows_end_before_every_edge(spec, constraints):
    plan = block_sim.Plan(spec, constraints)
    windows = plan.quiet_windows()
    assert len(windows) == 2 * len(plan.cycles)
    half = plan.ramp / 2
    assert windows[0] == (pytest.approx(60e-9 - half - 1e-9), pytest.approx(60e-9 - half))
    assert windows[1] == (pytest.approx(65e-9 - half - 1e-9), pytest.approx(65e-9 - half))


def test_a_quiet_window_that_reaches_the_input_delay_fails(spec, constraints):
    plan = block_sim.Plan(dataclasses.replace(spec, quiet=3.0e-9), constraints)
    with pytest.raises(bench.BenchError, match="do not fit"):
        plan.check()
    block_sim.Plan(dataclasses.replace(spec, quiet=2.9e-9), constraints).check()


# the judgements on waves

def square(plan, output, vddh, levels=None, step=0.05e-9, rise=0.4e-9, fall=0.7e-9):
    """Waves of CK and one output that moves to each cycle's level as a 100 ps ramp, rising rise and falling fall
    after the middle of the clock edge."""
    time_ = np.arange(0, plan.end + step / 2, step)
    clock = np.zeros_like(time_)
    volts = np.zeros_like(time_)
    for cycle in range(plan.cycles[-1] + 1):
        edge = plan.edge(cycle)
        clock += np.interp(time_, [edge - plan.ramp / 2, edge + plan.ramp / 2], [0, 1.2]) - \
            np.interp(time_, [edge + 5e-9 - plan.ramp / 2, edge + 5e-9 + plan.ramp / 2], [0, 1.2])
    previous = 0
    for cycle in range(plan.cycles[-1] + 1):
        level = plan.expected(output, cycle) if levels is None else levels(cycle)
        level = 0 if level is None else level
        at = plan.edge(cycle) + (rise if level > previous else fall)
        volts += np.interp(time_, [at - 50e-12, at + 50e-12], [0, (level - previous) * vddh])
        previous = level
    return time_, clock, volts


def test_sequence_with_one_wrong_sample_fails(one_output, constraints):
    plan = block_sim.Plan(one_output, constraints)
    time_, _, volts = square(plan, "X0", 3.3)
    waves = {"time": time_, "v(x0)": volts}
    count, wrong = block_sim.sequence(waves, plan, 3.3)
    assert (count, wrong) == (16, [])
    at = plan.sample(9)
    bent = volts.copy()
    bent[np.abs(time_ - at) < 0.2e-9] = 3.3 - bent[np.abs(time_ - at) < 0.2e-9]
    count, wrong = block_sim.sequence({"time": time_, "v(x0)": bent}, plan, 3.3)
    assert count == 16 and [(name, cycle) for name, cycle, _, _ in wrong] == [("X0", 9)]


@pytest.mark.parametrize("late, wrong", [(9.0e-9, 0), (9.7e-9, 8)])
def test_outputs_are_sampled_late_in_the_cycle(one_output, constraints, late, wrong):
    # an output that settles 9.0 ns after the edge is sampled after it, one that settles at 9.7 ns before it
    plan = block_sim.Plan(one_output, constraints)
    time_, _, volts = square(plan, "X0", 3.3, rise=late, fall=late)
    count, found = block_sim.sequence({"time": time_, "v(x0)": volts}, plan, 3.3)
    assert count == 16 and len(found) == wrong


@pytest.mark.parametrize("share, passes_high, passes_low", [
    (0.9, False, False),
    (0.1, False, False),
    (0.9005, True, False),
    (0.8995, False, False),
    (0.1005, False, False),
    (0.0995, False, True),
])
def test_samples_just_inside_and_just_outside_each_threshold(one_output, constraints, share, passes_high, passes_low):
    plan = block_sim.Plan(one_output, constraints)
    time_ = np.array([0, plan.end])
    waves = {"time": time_, "v(x0)": np.full(2, share * 3.3)}
    _, wrong = block_sim.sequence(waves, plan, 3.3)
    highs = [cycle for cycle in plan.cycles if plan.expected("X0", cycle) == 1]
    lows = [cycle for cycle in plan.cycles if plan.expected("X0", cycle) == 0]
    wrong_cycles = {cycle for _, cycle, _, _ in wrong}
    assert (not wrong_cycles & set(highs)) == passes_high
    assert (not wrong_cycles & set(lows)) == passes_low


def test_delays_of_each_edge_from_the_middle_of_ck(one_output, constraints):
    plan = block_sim.Plan(one_output, constraints)
    time_, clock, volts = square(plan, "X0", 3.3)
    found = block_sim.delays({"time": time_, "v(ck)": clock, "v(x0)": volts}, plan, 1.2, 3.3, "X0")
    # the pattern changes four times in each of its two periods, two rises and two falls of X0 each
    assert len(found["rise"]) == 4 and len(found["fall"]) == 4
    assert all(value == pytest.approx(0.4e-9, abs=1e-12) for value in found["rise"])
    assert all(value == pytest.approx(0.7e-9, abs=1e-12) for value in found["fall"])


def test_an_output_that_never_switches_has_no_delay(one_output, constraints):
    plan = block_sim.Plan(one_output, constraints)
    time_, clock, volts = square(plan, "X0", 3.3, levels=lambda cycle: 0)
    found = block_sim.delays({"time": time_, "v(ck)": clock, "v(x0)": volts}, plan, 1.2, 3.3, "X0")
    assert found["rise"] and all(value is None for value in found["rise"] + found["fall"])
    assert block_sim.slowest(found["rise"]) is None
    _, wrong = block_sim.sequence({"time": time_, "v(x0)": volts}, plan, 3.3)
    assert len(wrong) == 8


def test_an_output_that_moves_before_its_clock_edge_has_no_delay(one_output, constraints):
    plan = block_sim.Plan(one_output, constraints)
    time_, clock, volts = square(plan, "X0", 3.3, rise=-0.5e-9, fall=-0.5e-9)
    found = block_sim.delays({"time": time_, "v(ck)": clock, "v(x0)": volts}, plan, 1.2, 3.3, "X0")
    assert found["rise"] and all(value is None for value in found["rise"] + found["fall"])


@pytest.mark.parametrize("values, expected", [
    ([1e-9, 2e-9], 2e-9),
    ([2e-9, 1e-9], 2e-9),
    ([1e-9, None], None),
    ([], None),
])
def test_the_slowest_delay_of_an_edge(values, expected):
    assert block_sim.slowest(values) == expected


def on(output, values):
    return {(output, edge): value for edge, value in values.items()}


@pytest.mark.parametrize("simulated, timed, percents, worst", [
    ({"rise": 1.1e-9, "fall": 2.0e-9}, {"rise": 1.0e-9, "fall": 2.1e-9}, {"rise": 10.0, "fall": -100 / 21}, 10.0),
    ({"rise": 1.0e-9, "fall": 2.2e-9}, {"rise": 1.05e-9, "fall": 2.0e-9}, {"rise": -100 / 21, "fall": 10.0}, 10.0),
    ({"rise": 0.9e-9, "fall": 2.0e-9}, {"rise": 1.0e-9, "fall": 2.0e-9}, {"rise": -10.0, "fall": 0.0}, 10.0),
])
def test_the_greater_error_of_the_two_edges_in_either_order(simulated, timed, percents, worst):
    found, greatest = block_sim.errors(on("X0", simulated), on("X0", timed))
    assert found == {path: pytest.approx(value) for path, value in on("X0", percents).items()}
    assert greatest == pytest.approx(worst)


@pytest.mark.parametrize("first, second, worst", [(1.02e-9, 1.08e-9, 8.0), (1.08e-9, 1.02e-9, 8.0)])
def test_the_greatest_error_over_every_output_in_either_order(first, second, worst):
    simulated = {**on("X0", {"rise": first, "fall": 2e-9}), **on("X1", {"rise": second, "fall": 2e-9})}
    timed = {**on("X0", {"rise": 1e-9, "fall": 2e-9}), **on("X1", {"rise": 1e-9, "fall": 2e-9})}
    found, greatest = block_sim.errors(simulated, timed)
    assert len(found) == 4 and greatest == pytest.approx(worst)


def test_a_missing_delay_gives_no_error():
    found, greatest = block_sim.errors(on("X0", {"rise": None, "fall": 1e-9}), on("X0", {"rise": 1e-9, "fall": 1e-9}))
    assert found[("X0", "rise")] is None and greatest is None
    assert block_sim.errors({}, {}) == ({}, None)


def test_energy_per_cycle_less_the_quiet_current_by_hand(one_output, constraints):
    # a steady 100 nA from each supply, and 1 pC a cycle from VDD and 0.5 pC from VDDH in 100 ps pulses mid-cycle
    plan = block_sim.Plan(one_output, constraints)
    time_ = np.arange(0, plan.end + 1e-12, 10e-12)
    vdd_current = np.full_like(time_, 100e-9)
    vddh_current = np.full_like(time_, 100e-9)
    for cycle in range(plan.cycles[-1] + 1):
        pulse = (time_ > plan.edge(cycle) + 2.95e-9) & (time_ < plan.edge(cycle) + 3.05e-9)
        vdd_current[pulse] += 1e-12 / 100e-12
        vddh_current[pulse] += 0.5e-12 / 100e-12
    waves = {"time": time_, "i(vvdd)": -vdd_current, "i(vvddh)": -vddh_current}
    found = block_sim.energy(waves, plan, {"vdd": ("i(vvdd)", 1.2), "vddh": ("i(vvddh)", 3.3)})
    assert found["vdd"][0] == pytest.approx(1.2e-12, rel=0.02)
    assert found["vddh"][0] == pytest.approx(1.65e-12, rel=0.02)
    assert found["vdd"][1] == pytest.approx(100e-9, rel=1e-6)
    assert found["vddh"][1] == pytest.approx(100e-9, rel=1e-6)


# the whole bench on a stand-in of ideal elements

def run_standin(tmp_path, spec, netlist=CASE / "standin.spice"):
    # a step of 20 ps resolves the 0.1 ns charging of c1 and c2
    spec = dataclasses.replace(spec, step=20e-12)
    block = tmp_path / "block"
    shutil.copytree(CASE, block)
    return block_sim.measure_block(context(tmp_path, netlist), block, "standin", spec, flat=netlist)


def test_standin_block_by_hand(tmp_path, one_output):
    figures = run_standin(tmp_path, one_output)
    number = {name: float(value) for name, value in figures.items() if value != "failed"}
    assert figures["outputs_match"] == "1"
    assert number["samples"] == 16 and number["wrong_samples"] == 0
    # c1 = 100 fF charged from 1.2 V once a cycle; c2 = 100 fF charged from 3.3 V on each of 0.25 rises of D a cycle
    assert number["energy_vdd_fj"] == pytest.approx(144.0, rel=0.01)
    assert number["energy_vddh_fj"] == pytest.approx(0.25 * 100 * 3.3 ** 2, rel=0.01)
    # 1.2 V over 1.2 Mohm and 3.3 V over 3.3 Mohm, 12 fJ and 33 fJ a cycle that the energies above leave out
    assert number["leakage_vdd_na"] == pytest.approx(1000.0, rel=0.001)
    assert number["leakage_vddh_na"] == pytest.approx(1000.0, rel=0.001)
    # X0 follows D 8.5 ns later, 0.5 ns after the middle of CK, on each edge
    assert number["ck_to_x0_rise_ps"] == pytest.approx(500.0, abs=1.0)
    assert number["ck_to_x0_fall_ps"] == pytest.approx(500.0, abs=1.0)
    # OpenSTA's figures of the hand-written reports lie above (rise) and below (fall) ngspice's
    assert number["sta_ck_to_x0_rise_ps"] == pytest.approx(550.0)
    assert number["delay_error_x0_rise_pct"] == pytest.approx(-100 / 11, abs=0.2)
    assert number["delay_error_x0_fall_pct"] == pytest.approx(100 / 9, abs=0.25)
    assert number["delay_error_pct"] == pytest.approx(100 / 9, abs=0.25)
    assert number["energy_openroad_fj"] == pytest.approx(416.25)
    assert number["energy_over_openroad"] == pytest.approx(1.0, rel=0.01)


def test_standin_that_does_not_invert_fails_every_sample(tmp_path, one_output):
    netlist = tmp_path / "upright.spice"
    netlist.write_text((CASE / "standin.spice").read_text().replace("(1 - v(D) / v(VDD))", "v(D) / v(VDD)"))
    figures = run_standin(tmp_path, one_output, netlist)
    assert figures["outputs_match"] == "0" and figures["wrong_samples"] == "16"
    assert figures["delay_error_pct"] == "failed"


def test_standin_whose_output_never_switches_fails(tmp_path, one_output):
    netlist = tmp_path / "stuck.spice"
    netlist.write_text((CASE / "standin.spice").read_text().replace("v = 2 * v(far)", "v = 0"))
    figures = run_standin(tmp_path, one_output, netlist)
    assert figures["outputs_match"] == "0"
    assert figures["ck_to_x0_rise_ps"] == "failed" and figures["delay_error_pct"] == "failed"


def test_the_flow_run_with_another_activity_fails(tmp_path, one_output):
    block = tmp_path / "block"
    shutil.copytree(CASE, block)
    path = block / "constraints.txt"
    path.write_text(path.read_text().replace("data_activity = 0.5", "data_activity = 0.25"))
    with pytest.raises(bench.BenchError, match="run make block again"):
        block_sim.measure_block(context(tmp_path), block, "standin", one_output, flat=CASE / "standin.spice")


class Written:
    """A context whose run writes block.txt in place of ngspice."""

    def __init__(self, folder, text):
        self.folder, self.text, self.corner, self.vdd, self.vddh = Path(folder), text, "hand", 1.2, 3.3

    def run(self, name, title, lines, control):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        if self.text is not None:
            (folder / "block.txt").write_text(self.text)
        return folder


@pytest.mark.parametrize("text, words", [
    (None, "was not written"),
    ("time v(ck) v(d) v(x0) i(vvdd) i(vvddh)\n0 0 0 0 0 0\n1e-9 0 0 nan 0 0\n", "cannot read"),
    ("time v(ck) v(x0) i(vvdd) i(vvddh)\n0 0 0 0 0\n1e-9 0 0 0 0\n", "columns"),
    ("time v(ck) v(d) v(x0) i(vvdd) i(vvddh)\n0 0 0 0 0 0\n1e-9 0 0 0 0 0\n", "outside the run"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, one_output, text, words):
    block = tmp_path / "block"
    shutil.copytree(CASE, block)
    with pytest.raises(measure.MeasureError, match=words):
        block_sim.measure_block(Written(tmp_path, text), block, "standin", one_output, flat=CASE / "standin.spice")


def test_main_fails_without_its_files(tmp_path, capsys):
    assert block_sim.main(["--flat", str(tmp_path / "none.spice"), "--block", str(tmp_path), "--design", "central",
                           "--config", str(ROOT / "signoff" / "central.toml"), "--corner", "typ_1p20V_3p30V_25C",
                           "--out", str(tmp_path / "out")]) == 1
    assert "cannot read a netlist" in capsys.readouterr().err


# the comparison of the flat extraction with the composed bench

def results(tmp_path, name, text):
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    return path


def figures(**changed):
    values = {"energy_vdd_fj": 100.0, "energy_vddh_fj": 600.0, "ck_to_x0_rise_ps": 500.0, "ck_to_x0_fall_ps": 1000.0}
    values.update(changed)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("flat, passes", [
    (105.0, True),
    (95.0, True),
    (105.01, False),
    (94.99, False),
    ("failed", False),
])
def test_flat_figures_just_inside_and_past_the_bound_in_either_direction(tmp_path, one_output, flat, passes):
    rows = block_sim.compare(block_sim.read_results(results(tmp_path, "flat", figures(energy_vdd_fj=flat))),
                             block_sim.read_results(results(tmp_path, "composed", figures())),
                             block_sim.compared(one_output), 5)
    assert [row[0] for row in rows] == ["energy_vdd_fj", "energy_vddh_fj", "ck_to_x0_rise_ps", "ck_to_x0_fall_ps"]
    assert rows[0][-1] == passes and all(row[-1] for row in rows[1:])


def test_a_figure_missing_on_either_side_fails(one_output):
    names = block_sim.compared(one_output)
    full = {"energy_vdd_fj": 1.0, "energy_vddh_fj": 1.0, "ck_to_x0_rise_ps": 1.0, "ck_to_x0_fall_ps": 1.0}
    short = {name: value for name, value in full.items() if name != "ck_to_x0_fall_ps"}
    for flat, reference in ((full, short), (short, full)):
        rows = block_sim.compare(flat, reference, names, 5)
        assert [row[0] for row in rows if not row[-1]] == ["ck_to_x0_fall_ps"]


def test_every_output_and_edge_is_compared(spec):
    names = block_sim.compared(spec)
    assert len(names) == 2 + 12 and "ck_to_x5_fall_ps" in names and "ck_to_x1_rise_ps" in names


@pytest.mark.parametrize("keys, flat, verdicts", [
    (set(), 104.0, ["pass"]),
    (set(), 106.0, ["FAIL"]),
    (set(), 94.0, ["FAIL"]),
    ({"block:flat:energy_vdd_fj"}, 106.0, ["miss"]),
    ({"block:flat:energy_vdd_fj"}, 94.0, ["miss"]),
    ({"block:flat:energy_vdd_fj"}, 109.99, ["miss"]),
    ({"block:flat:energy_vdd_fj"}, 110.01, ["FAIL"]),
    ({"block:flat:energy_vdd_fj"}, 89.99, ["FAIL"]),
    ({"block:flat:energy_vdd_fj"}, 200.0, ["FAIL"]),
    ({"block:flat:energy_vdd_fj"}, None, ["FAIL"]),
    ({"block:flat:energy_vdd_fj"}, 104.0, ["FAIL"]),
    ({"block:flat:energy_vdd_fj", "block:flat:ck_to_x9_rise_ps"}, 106.0, ["miss", "FAIL"]),
    ({"char:energy_fast_edges"}, 104.0, ["pass"]),
])
def test_a_miss_passes_only_where_the_pending_list_names_it_and_within_the_listed_bound(keys, flat, verdicts):
    rows = block_sim.compare({"energy_vdd_fj": flat}, {"energy_vdd_fj": 100.0}, ["energy_vdd_fj"], 5)
    assert [verdict for verdict, _ in block_sim.verdicts(rows, keys, 5, 10)] == verdicts


def test_pending_rows_are_read_by_their_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\nblock:flat:energy_vdd_fj   7 % over\ncentral:spec:x  why\n")
    assert block_sim.listed(path) == {"block:flat:energy_vdd_fj", "central:spec:x"}
    path.write_text("block:flat:energy_vdd_fj\n")
    with pytest.raises(bench.BenchError, match="gives no reason"):
        block_sim.listed(path)
    with pytest.raises(bench.BenchError, match="cannot read the pending list"):
        block_sim.listed(tmp_path / "none")


def test_compare_exits_on_an_unlisted_miss(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# none\n")
    flat = figures(energy_vdd_fj=110.0)
    names = ["energy_vddh_fj", *(f"ck_to_x{index}_{edge}_ps" for index in range(1, 6) for edge in ("rise", "fall"))]
    flat += "".join(f"{name} = 1\n" for name in names[1:])
    composed = figures() + "".join(f"{name} = 1\n" for name in names[1:])
    arguments = ["--compare", str(results(tmp_path, "flat", flat)), str(results(tmp_path, "composed", composed)),
                 "--pending", str(pending)]
    assert block_sim.main(arguments) == 1
    printed = capsys.readouterr().out
    assert "FAIL energy_vdd_fj: flat 110, composed 100, +10.00 % (at most 5 %)" in printed
    pending.write_text("block:flat:energy_vdd_fj   10 % over\n")
    assert block_sim.main(arguments) == 0
    assert "miss energy_vdd_fj" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "energy_vdd_fj = one\n", "energy_vdd_fj = 1\nenergy_vdd_fj = 1\n"])
def test_compare_fails_garbled_results(tmp_path, capsys, text):
    good = results(tmp_path, "composed", figures())
    assert block_sim.main(["--compare", str(results(tmp_path, "flat", text)), str(good)]) == 1
    assert "block_sim:" in capsys.readouterr().err


# the composed block on stand-in cells, and the same with X0's capacitance to ground doubled

COMPOSED = ROOT / "tests" / "cases" / "block_deck"


def run_composed(tmp_path, spec, spef=COMPOSED / "standin.spef"):
    # the 55 ps charging of X0 needs a step of 5 ps for the energy to come within 1 % (1.3 % low at 20 ps)
    spec = dataclasses.replace(spec, step=5e-12)
    block = tmp_path / "block"
    shutil.copytree(CASE, block)
    shutil.copy(COMPOSED / "standin.v", block / "standin.v")
    shutil.copy(spef, block / "standin.spef")
    figures = block_sim.measure_block(context(tmp_path, COMPOSED / "cells.spice"), block, "standin", spec)
    deck = (tmp_path / "block" / "deck.sp").read_text()
    return {name: float(value) for name, value in figures.items()}, deck


def test_composed_stand_in_by_hand(tmp_path, one_output):
    number, deck = run_composed(tmp_path, one_output)
    assert f'.include "{COMPOSED / "cells.spice"}"' in deck and "xout0 late X0 VDD VDDH VSS drive_x1" in deck
    assert number["outputs_match"] == 1 and number["samples"] == 16
    # clock_x1 charges 100 fF from 1.2 V once a cycle
    assert number["energy_vdd_fj"] == pytest.approx(144.0, rel=0.01)
    # X0 rises on 0.25 of the cycles and is charged from 3.3 V: 40 fF to ground, 5 fF to CK and the 10 fF load
    assert number["energy_vddh_fj"] == pytest.approx(0.25 * 55 * 3.3 ** 2, rel=0.01)
    # 0.5 ns, 3.5 ps until the switch's threshold on the 83 ps input ramp, and ln 2 of 1 kohm times 55 fF
    assert number["ck_to_x0_rise_ps"] == pytest.approx(500 + 3.47 + 55 * math.log(2), abs=2)
    assert number["ck_to_x0_fall_ps"] == pytest.approx(500 + 3.47 + 55 * math.log(2), abs=2)


def test_doubled_capacitance_of_one_net_moves_the_figures(tmp_path, one_output):
    text = (COMPOSED / "standin.spef").read_text()
    doubled = text.replace("*D_NET *3 0.045", "*D_NET *3 0.085").replace("1 X0 0.015", "1 X0 0.030") \
        .replace("2 *7:X 0.010", "2 *7:X 0.020").replace("3 *3:2 0.015", "3 *3:2 0.030")
    assert doubled.count("0.030") == 2
    path = tmp_path / "doubled.spef"
    path.write_text(doubled)
    number, _ = run_composed(tmp_path, one_output, path)
    assert number["energy_vddh_fj"] == pytest.approx(0.25 * 95 * 3.3 ** 2, rel=0.01)
    assert number["ck_to_x0_rise_ps"] == pytest.approx(500 + 3.47 + 95 * math.log(2), abs=2)
    assert number["energy_vdd_fj"] == pytest.approx(144.0, rel=0.01)


def test_composed_block_stops_on_a_spef_that_misses_a_net(tmp_path, one_output):
    text = (COMPOSED / "standin.spef").read_text()
    path = tmp_path / "short.spef"
    path.write_text(text[:text.index("*D_NET *4")])
    with pytest.raises(block_deck.DeckError, match="net late is not in the SPEF"):
        run_composed(tmp_path, one_output, path)


def test_composed_block_stops_on_a_cell_missing_from_the_cell_netlist(tmp_path, one_output):
    cells = tmp_path / "cells.spice"
    cells.write_text((COMPOSED / "cells.spice").read_text().replace("fill_2", "fill_3"))
    block = tmp_path / "block"
    shutil.copytree(CASE, block)
    shutil.copy(COMPOSED / "standin.v", block / "standin.v")
    shutil.copy(COMPOSED / "standin.spef", block / "standin.spef")
    with pytest.raises(block_deck.DeckError, match="fill_2 of FILLER_0_0 is not in the cell netlist"):
        block_sim.measure_block(context(tmp_path, cells), block, "standin", one_output)


def test_a_routed_netlist_of_another_design_fails(tmp_path, one_output):
    block = tmp_path / "block"
    shutil.copytree(CASE, block)
    shutil.copy(COMPOSED / "standin.v", block / "other.v")
    with pytest.raises(bench.BenchError, match="holds the module standin, not other"):
        block_sim.measure_block(context(tmp_path, COMPOSED / "cells.spice"), block, "other", one_output)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(".subckt standin CK D X0 VDD VDDH VSS", ".subckt standin CK D X1 VDD VDDH VSS"),
     "has no port X0"),
    (lambda text: text.replace(".subckt standin CK D X0 VDD VDDH VSS", ".subckt standin CK D E X0 VDD VDDH VSS"),
     "expected one data input"),
    (lambda text: text.replace(".subckt standin CK D X0 VDD VDDH VSS", ".subckt standin CK X0 VDD VDDH VSS"),
     "expected one data input"),
    (lambda text: text + ".subckt other A B\n.ends\n", "2 subcircuits"),
])
def test_a_block_netlist_without_the_bench_s_ports_fails(tmp_path, one_output, constraints, edit, words):
    netlist = tmp_path / "block.spice"
    netlist.write_text(edit((CASE / "standin.spice").read_text()))
    with pytest.raises(bench.BenchError, match=words):
        top, names = block_sim.ports(netlist)
        block_sim.deck(block_sim.Plan(one_output, constraints), context(tmp_path, netlist), top, names)


def test_entry_under_signoff_s_environment_prints_the_composed_figures(tmp_path, one_output, monkeypatch, capsys):
    block = tmp_path / "block"
    shutil.copytree(CASE, block)
    shutil.copy(COMPOSED / "standin.v", block / "standin.v")
    shutil.copy(COMPOSED / "standin.spef", block / "standin.spef")
    for name, value in (("SIGNOFF_HEADER", HEADER), ("SIGNOFF_NETLIST", COMPOSED / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SPICE_USERINIT_DIR", tmp_path), ("SIGNOFF_CORNER", "hand"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VDDH", "3.3"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(block_sim, "settings", lambda: dataclasses.replace(one_output, step=5e-12))
    assert block_sim.main(["--block", str(block), "--design", "standin"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["outputs_match"] == "1"
    assert float(printed["energy_vddh_fj"]) == pytest.approx(0.25 * 55 * 3.3 ** 2, rel=0.01)
    assert float(printed["ck_to_x0_fall_ps"]) == pytest.approx(500 + 3.47 + 55 * math.log(2), abs=2)
    assert f'.include "{COMPOSED / "cells.spice"}"' in (tmp_path / "block" / "deck.sp").read_text()
