import re
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

from scolt import cells, characterise, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "characterisation_small.toml"
THREE = CASES / "characterisation_three_slews.toml"
FLOP = CASES / "swff_x1"
FLOP2 = CASES / "swff2_x1"
STEPS = 6


# judging a probe

LIMITS = characterise.Settings(SMALL).constraints
COPIES = [({"D": 0, "CK": 0, "IQ": 0}, True), ({"D": 0, "CK": 0, "IQ": 1}, False)]
REFERENCE = [(100e-12, True, 1.0), (np.nan, True, 0.01)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_probe_fails_when_either_copy_fails_in_either_order(order):
    good = {True: (105e-12, True, 1.0), False: (np.nan, True, 0.05)}
    bad = {True: (115e-12, True, 1.0), False: (np.nan, True, 0.15)}
    copies = [COPIES[index] for index in order]
    reference = [REFERENCE[index] for index in order]
    assert characterise.probe_passes([good[switches] for _, switches in copies], reference, copies, LIMITS)
    for failing in range(2):
        outcome = [(bad if at == failing else good)[switches] for at, (_, switches) in enumerate(copies)]
        assert not characterise.probe_passes(outcome, reference, copies, LIMITS)


@pytest.mark.parametrize("delay, passes", [(109.9e-12, True), (110.1e-12, False), (np.inf, False)])
def test_pushout_just_inside_and_past_the_limit(delay, passes):
    assert characterise.probe_passes([(delay, True, 1.0), (np.nan, True, 0.0)], REFERENCE, COPIES, LIMITS) == passes


def test_a_switching_copy_that_ends_wrong_fails_at_any_delay():
    assert not characterise.probe_passes([(90e-12, False, 1.0), (np.nan, True, 0.0)], REFERENCE, COPIES, LIMITS)


# waveforms

def test_edges_that_meet_share_their_corner_and_edges_that_overlap_fail():
    assert characterise.levels(0, [(1.0, 1), (2.0, 0)], 1.0, 0.0, 1.2).split() == \
        [f"{value:.12e}" if index % 2 == 0 else value for index, value in enumerate([0.0, "0", 0.5, "0", 1.5, "1.2", 2.5, "0"])]
    with pytest.raises(characterise.CharError, match="overlap"):
        characterise.levels(0, [(1.0, 1), (1.9, 0)], 1.0, 0.0, 1.2)
    with pytest.raises(characterise.CharError, match="overlap"):
        characterise.levels(0, [(0.4, 1)], 1.0, 0.0, 1.2)


# the ideal flip-flop

RISE_SHARE = 2.582  # master RC constants to reach 92.4 % of VDD, where the slave's delay to 0.3 VDD grows by 10 %
FALL_SHARE = 3.071  # and to fall to 3.9 % of VDD, where its delay to 0.3 VDD from VDD grows by 10 %
MASTER_RC = 1e3 * 20e-15
SLAVE_RC = 10e3 * 10e-15
KEEPER_RC = 100e3 * 10e-15


def close(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def flop_run(config, typical, tmp_path_factory):
    """Every job that flop_plan makes for swff_x1 at the typical corner on three slews and three loads, and their
    results. The ideal flip-flop has a switched 1 kohm and 20 fF master, a 10 kohm and 10 fF slave, an output that
    turns over where the slave passes 0.3 of VDD, 1 fF on CK and 2 fF on D."""
    folder = tmp_path_factory.mktemp("swff")
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    settings = characterise.Settings(THREE)
    jobs, assemble = characterise.plan(cell, typical, config, settings, folder / "runs")
    results, _ = characterise.run_jobs(jobs, 4, spice.spiceinit(folder / "spice"))
    return types.SimpleNamespace(settings=settings, jobs=jobs, named={job.name.rsplit("/", 1)[1]: job for job in jobs},
                                 results=results, assemble=assemble)


@pytest.fixture(scope="module")
def flop_setup(flop_run):
    """The setup tables of flop_run, by their job names without the corner and cell."""
    jobs = [flop_run.named[f"setup_{edge}"] for edge in characterise.EDGES]
    results = {job.name.rsplit("/", 1)[1]: flop_run.results[job.name] for job in jobs}
    return results, flop_run.settings, jobs


@pytest.mark.parametrize("edge, share", [("rise", RISE_SHARE), ("fall", FALL_SHARE)])
def test_ideal_flip_flop_setup_follows_from_its_master_rc(flop_setup, edge, share):
    results, settings, _ = flop_setup
    found = results[f"setup_{edge}"]["values"][0][0]
    ramp = settings.ramp(settings.constraints.slews[0])
    resolution = (2 * ramp + 2 * settings.constraints.margin) / 2 ** STEPS
    expected = share * MASTER_RC
    assert expected - 2e-12 <= found <= expected + resolution + 2e-12


def test_ideal_flip_flop_search_counts_its_probes(flop_setup):
    results, _, jobs = flop_setup
    for job in jobs:
        entries = results[job.name.rsplit("/", 1)[1]]["probes"]
        assert len(entries) == 4 and all(len(probes) == 2 + STEPS for probes in entries)
        assert job.transients == 4 * (2 + STEPS)


def test_a_flip_flop_copy_that_loses_its_start_state_fails(tmp_path, config, typical):
    case = tmp_path / "case"
    shutil.copytree(FLOP, case)
    toml = case / "cells" / "swff_x1" / "cell.toml"
    toml.write_text(toml.read_text().replace('s = "IQ"', 's = "!IQ"'))
    cell = cells.Cell("swff_x1", case, root=case)
    job = characterise.constraint_job(cell, typical, config, characterise.Settings(SMALL), tmp_path / "runs", "setup", 1)
    with pytest.raises(characterise.CharError, match="not in its state"):
        characterise.run_jobs([job], 1, spice.spiceinit(tmp_path / "spice"))


def test_a_garbled_probe_file_fails_the_table(tmp_path, config, typical, monkeypatch):
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    job = characterise.constraint_job(cell, typical, config, characterise.Settings(SMALL), tmp_path / "runs", "setup", 1)
    original = spice.Session.command

    def garble(self, *lines):
        text = original(self, *lines)
        for line in lines:
            if line.startswith("wrdata"):
                path = self.folder / line.split()[1]
                path.write_text(path.read_text().replace("e-", "e_", 3))
        return text

    monkeypatch.setattr(spice.Session, "command", garble)
    with pytest.raises(characterise.CharError, match="cannot read"):
        characterise.run_jobs([job], 1, spice.spiceinit(tmp_path / "spice"))


def test_a_flip_flop_netlist_that_ngspice_refuses_fails_the_table(tmp_path, config, typical):
    case = tmp_path / "case"
    shutil.copytree(FLOP, case)
    netlist = case / "extracted" / "swff_x1.spice"
    netlist.write_text(netlist.read_text().replace("above_half\n", "no_such_model\n", 1))
    cell = cells.Cell("swff_x1", case, root=case)
    job = characterise.constraint_job(cell, typical, config, characterise.Settings(SMALL), tmp_path / "runs", "setup", 1)
    with pytest.raises(characterise.CharError, match="ngspice"):
        characterise.run_jobs([job], 1, spice.spiceinit(tmp_path / "spice"))


def test_leakage_states_of_the_ideal_flip_flop_hold_and_name_the_output(tmp_path, config, typical):
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    job, vectors = characterise.flop_leakage_job(cell, typical, config, characterise.Settings(SMALL), tmp_path / "runs")
    results, _ = characterise.run_jobs([job], 1, spice.spiceinit(tmp_path / "spice"))
    assert len(vectors) == 8 and {vector["IQ"] for vector in vectors} == {0, 1}
    for amperes in results["leakage"]:
        assert amperes["VDD"] == pytest.approx(typical.vdd / 1e6, rel=1e-3, abs=0)


def test_settings_without_constraints_fail_for_a_flip_flop(tmp_path, config, typical):
    path = tmp_path / "settings.toml"
    path.write_text(SMALL.read_text().split("[constraints]")[0])
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    with pytest.raises(characterise.CharError, match="no \\[constraints\\]"):
        characterise.plan(cell, typical, config, characterise.Settings(path), tmp_path / "runs")


@pytest.mark.parametrize("old, new", [("steps = 6", "steps = 7"), ("glitch = 10", "glitch = 50"), ("pushout = 10", "pushout = 0"),
                                      ("slews_ns = [0.01, 0.02]", "slews_ns = [0.02, 0.01]"), ("settle_ns = 1.5\n", "")])
def test_constraint_settings_out_of_range_or_missing_fail(tmp_path, old, new):
    path = tmp_path / "settings.toml"
    text = SMALL.read_text()
    head, tail = text.split("[constraints]")
    path.write_text(head + "[constraints]" + tail.replace(old, new, 1))
    with pytest.raises(characterise.CharError):
        characterise.Settings(path)


@pytest.mark.parametrize("key", ["margin_ns", "pulse_ns", "settle_ns", "data_slew_ns"])
def test_constraint_times_at_zero_fail_and_just_above_pass(tmp_path, key):
    head, tail = SMALL.read_text().split("[constraints]")
    path = tmp_path / "settings.toml"
    for value, good in (("0", False), ("0.001", True)):
        path.write_text(head + "[constraints]" + re.sub(rf"^{key} = .*$", f"{key} = {value}", tail, count=1, flags=re.M))
        if good:
            assert getattr(characterise.Settings(path).constraints, key.split("_ns")[0]) == close(1e-12)
        else:
            with pytest.raises(characterise.CharError, match="times above zero"):
                characterise.Settings(path)


# energy conditions

@pytest.mark.parametrize("pin, level, when", [("CK", 0, "!D&!Q"), ("CK", 1, "D&Q"), ("D", 0, "!CK"), ("D", 1, "CK")])
def test_clock_energy_names_the_standing_output_and_data_energy_does_not(pin, level, when):
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    held = {"CK": level, "D": 0, "IQ": 0} if pin == "D" else {"CK": 0, "D": level, "IQ": level}
    assert characterise.held_condition(cell, pin, held) == when


@pytest.mark.parametrize("pin, held, when", [
    ("CK", {"CK": 0, "D0": 1, "D1": 0, "IQ0": 1, "IQ1": 0}, "D0&!D1&Q0&!Q1"),
    ("CK", {"CK": 0, "D0": 0, "D1": 1, "IQ0": 0, "IQ1": 1}, "!D0&D1&!Q0&Q1"),
    ("D1", {"CK": 1, "D0": 1, "D1": 0, "IQ0": 1, "IQ1": 0}, "CK"),
    ("D0", {"CK": 0, "D0": 0, "D1": 1, "IQ0": 0, "IQ1": 1}, "!CK"),
])
def test_clock_energy_of_two_bits_names_each_data_pin_and_output(pin, held, when):
    cell = cells.Cell("swff2_x1", FLOP2, root=FLOP2)
    assert characterise.held_condition(cell, pin, held) == when


# the jobs and decks of flop_plan

def planned(config, corner, folder):
    """({name without the corner and cell: job}, names in order) of every job that flop_plan makes for swff_x1 on
    three slews."""
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    jobs, _ = characterise.plan(cell, corner, config, characterise.Settings(THREE), folder)
    names = [job.name.rsplit("/", 1)[1] for job in jobs]
    return dict(zip(names, jobs)), names


def test_flop_plan_makes_every_job_once(config, typical, tmp_path):
    named, names = planned(config, typical, tmp_path)
    expected = [f"{kind}_{edge}" for kind in ("setup", "hold", "pulse") for edge in characterise.EDGES]
    held = ["CK_held_D0", "CK_held_D1", "D_held_CK0", "D_held_CK1"]
    expected += [f"CK_arcs_slew{index}" for index in range(3)] + held + ["leakage"]
    assert sorted(names) == sorted(expected)
    assert [named[f"CK_arcs_slew{index}"].transients for index in range(3)] == [3] * 3
    assert [named[name].transients for name in held] == [4] * 4


def pwl(deck, source):
    """Points (time, volts) of each PWL that the deck alters source to, in run order."""
    return [np.array(text.split(), dtype=float).reshape(-1, 2)
            for text in re.findall(rf"^alter @{source}\[pwl\] = \[ (.*) \]$", deck, re.M)]


@pytest.mark.parametrize("index", range(3))
def test_clock_arc_decks_move_data_before_each_clock_edge(config, typical, tmp_path, index):
    settings = characterise.Settings(THREE)
    deck = planned(config, typical, tmp_path)[0][f"CK_arcs_slew{index}"].deck
    ramp, data_ramp = settings.ramp(settings.slews[index]), settings.ramp(settings.constraints.data_slew)
    assert re.findall(r"^alter cload_q = (\S+)$", deck, re.M) == [f"{load:.6e}" for load in settings.loads]
    runs = list(zip(pwl(deck, "vck"), pwl(deck, "vd")))
    assert len(runs) == len(settings.loads) == deck.count("\ntran ")
    for clock, data in runs:
        assert list(clock[:, 1]) == [0, 0, 1.2, 1.2, 0, 0, 1.2]
        assert list(data[:, 1]) == [0, 0, 1.2, 1.2, 0]
        assert np.diff(clock[:, 0])[1::2] == pytest.approx([ramp] * 3, rel=1e-9)
        assert np.diff(data[:, 0])[1::2] == pytest.approx([data_ramp] * 2, rel=1e-9)
        # D rises before the first clock edge, falls after the clock has fallen, and is still before the second edge
        assert data[2, 0] < clock[1, 0]
        assert clock[4, 0] < data[3, 0] and data[4, 0] < clock[5, 0]


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("pin, other", [("CK", "D"), ("D", "CK")])
def test_held_decks_raise_the_moving_pin_first_and_hold_the_other(config, typical, tmp_path, pin, other, level):
    settings = characterise.Settings(THREE)
    deck = planned(config, typical, tmp_path)[0][f"{pin}_held_{other}{level}"].deck
    slews = settings.slews + [settings.capacitance_slew]
    runs = pwl(deck, f"v{pin.lower()}")
    assert len(runs) == len(slews) == deck.count("\ntran ")
    for points, slew in zip(runs, slews):
        assert list(points[:, 1]) == [0, 0, 1.2, 1.2, 0]
        assert points[2, 0] - points[1, 0] == close(settings.ramp(slew))
    assert re.findall(rf"^v{other.lower()} {other.lower()} 0 (\S+)$", deck, re.M) == [f"{1.2 * level:.6g}"]


@pytest.mark.parametrize("edge", [1, 0])
def test_pulse_probe_starts_the_clock_at_the_level_that_the_pulse_leaves(edge):
    settings = characterise.Settings(THREE)
    slew = settings.constraints.slews[1]
    probe = characterise.constraint_probe(settings, "pulse", edge, slew, settings.constraints.data_slew, 80e-12)
    start, edges = probe["clock"]
    assert start == 1 - edge and probe["data"] == []
    assert [level for _, level in edges] == [edge, 1 - edge]
    assert edges[1][0] - edges[0][0] == close(80e-12)
    assert probe["end"] == close(edges[1][0] + settings.ramp(slew) / 2 + settings.constraints.settle)


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1)])
@pytest.mark.parametrize("edge", [1, 0])
def test_setup_and_hold_probes_move_data_by_the_value_from_one_clock_edge(kind, sign, edge):
    settings = characterise.Settings(THREE)
    clock_slew, data_slew = settings.constraints.slews
    bottom, top, floor = characterise.constraint_bracket(settings, kind, clock_slew, data_slew)
    assert bottom == close(-top) and not floor
    for value in (bottom, 30e-12, top):
        probe = characterise.constraint_probe(settings, kind, edge, clock_slew, data_slew, value)
        start, clock = probe["clock"]
        (data_at, level), = probe["data"]
        assert start == 0 and len(clock) == 1 and clock[0][1] == 1 and level == edge
        assert data_at - clock[0][0] == close(sign * value)
        # neither ramp starts before the lead, at either end of the bracket
        assert min(clock[0][0] - settings.ramp(clock_slew) / 2, data_at - settings.ramp(data_slew) / 2) >= settings.lead - 1e-15


# flop_collect on the results of flop_plan

def test_collected_pin_capacitance_and_max_transition(flop_run):
    data = flop_run.assemble(flop_run.results)
    for pin, farads in (("CK", 1e-15), ("D", 22e-15)):
        entry = data["inputs"][pin]
        assert entry["rise_capacitance"] == close(farads, rel=0.02) and entry["fall_capacitance"] == close(farads, rel=0.02)
        assert entry["max_transition"] == flop_run.settings.slews[-1]
    assert data["inputs"]["CK"]["clock"] is True and "clock" not in data["inputs"]["D"]
    assert [state["when"] for state in data["inputs"]["D"]["internal"]] == ["!CK", "CK"]


def test_collected_clock_arcs_follow_from_the_slave_rc(flop_run):
    """Q crosses half of VDD where the slave passes 0.36 V and its 20 % and 80 % where the slave is 17.3 mV either
    side, so each figure is the slave's RC times a logarithm, at every slew and load."""
    settings = flop_run.settings
    data = flop_run.assemble(flop_run.results)
    arc, = data["outputs"]["Q"]["clock_arcs"]
    assert arc["related"] == "CK" and arc["type"] == "rising_edge"
    below, above = 0.36 - np.arctanh(0.6) / 40, 0.36 + np.arctanh(0.6) / 40
    expected = {"cell_rise": SLAVE_RC * np.log(1.2 / 0.84), "cell_fall": SLAVE_RC * np.log(1.2 / 0.36),
                "transition_rise": SLAVE_RC * np.log((1.2 - below) / (1.2 - above)), "transition_fall": SLAVE_RC * np.log(above / below)}
    for name, seconds in expected.items():
        assert np.array(arc[name]) == pytest.approx(np.full((3, 3), seconds), rel=0.02), name
    # Q is an ideal source, so VDD supplies nothing and the rising edge's internal energy is minus the load's C V^2
    for index, load in enumerate(settings.loads):
        assert [row[index] for row in arc["internal"]["rise_VDD"]] == [close(-load * 1.2 ** 2)] * 3
    for table in (arc["internal"]["fall_VDD"], *arc["supplied"].values()):
        assert np.abs(table).max() < 1e-18


def test_collected_constraints_follow_from_the_master_rc(flop_run):
    settings = flop_run.settings
    data = flop_run.assemble(flop_run.results)
    constraints = data["inputs"]["D"]["constraints"]
    ramp = settings.ramp(settings.constraints.slews[0])
    resolution = (2 * ramp + 2 * settings.constraints.margin) / 2 ** STEPS
    for edge, share in (("rise", RISE_SHARE), ("fall", FALL_SHARE)):
        assert share * MASTER_RC - 2e-12 <= constraints["setup_rising"][edge][0][0] <= share * MASTER_RC + resolution + 2e-12
    # the master shuts at the middle of the clock edge, so D may start to move then, and at 0 it has moved too far
    widest = (2 * settings.ramp(settings.constraints.slews[-1]) + 2 * settings.constraints.margin) / 2 ** STEPS
    data_ramp = settings.ramp(settings.constraints.data_slew)
    for edge in characterise.EDGES:
        assert all(0 < value <= data_ramp / 2 + widest + 2e-12 for row in constraints["hold_rising"][edge] for value in row)
    assert data["constraint_slews"] == settings.constraints.slews


def test_collected_pulse_widths_follow_from_the_rc(flop_run):
    """A low pulse must let the master reach where the slave's delay grows by 10 %, as in setup. A high pulse must
    carry a falling slave below half of VDD early enough that the keeper, ten times slower, still brings Q down within
    10 % of its delay: the width w meets w + 1 ns ln(1.2 V exp(-w / 100 ps) / 0.36 V) = 1.1 x 100 ps ln(1.2 / 0.36)."""
    settings = flop_run.settings
    data = flop_run.assemble(flop_run.results)
    widths = data["inputs"]["CK"]["min_pulse_width"]
    resolution = settings.constraints.pulse / 2 ** STEPS
    reference = 1.1 * SLAVE_RC * np.log(1.2 / 0.36)
    high = (KEEPER_RC * np.log(1.2 / 0.36) - reference) / (KEEPER_RC / SLAVE_RC - 1)
    for edge, width in (("rise", high), ("fall", FALL_SHARE * MASTER_RC)):
        assert len(widths[edge]) == 2
        assert all(width - 2e-12 <= value <= width + resolution + 2e-12 for value in widths[edge]), (edge, widths[edge])


def test_collected_leakage_names_every_state(flop_run):
    data = flop_run.assemble(flop_run.results)
    assert [state["when"] for state in data["leakage"]] == [f"{d}D&{ck}CK&{q}Q" for d in ("!", "") for ck in ("!", "") for q in ("!", "")]
    assert all(state["current"]["VDD"] == close(1.2e-6, rel=1e-3) for state in data["leakage"])


# two bits on one clock: bit 1's master RC is half of bit 0's and its slave RC twice

@pytest.fixture(scope="module")
def flop2_run(config, typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("swff2")
    cell = cells.Cell("swff2_x1", FLOP2, root=FLOP2)
    settings = characterise.Settings(THREE)
    jobs, assemble = characterise.plan(cell, typical, config, settings, folder / "runs")
    results, _ = characterise.run_jobs(jobs, 4, spice.spiceinit(folder / "spice"))
    return types.SimpleNamespace(settings=settings, names=[job.name.rsplit("/", 1)[1] for job in jobs], data=assemble(results))


def test_two_bit_plan_makes_every_job_once(flop2_run):
    expected = [f"{data}_{kind}_{edge}" for data in ("D0", "D1") for kind in ("setup", "hold") for edge in characterise.EDGES]
    expected += [f"pulse_{edge}" for edge in characterise.EDGES]
    expected += [f"CK_arcs_{data}_slew{index}" for data in ("D0", "D1") for index in range(3)]
    expected += [f"CK_held_D0{first}_D1{second}" for first in (0, 1) for second in (0, 1)]
    expected += [f"{data}_held_CK{level}" for data in ("D0", "D1") for level in (0, 1)] + ["leakage"]
    assert sorted(flop2_run.names) == sorted(expected)


def test_two_bit_flip_flop_states_each_bit():
    cell = cells.Cell("swff2_x1", FLOP2, root=FLOP2)
    clock, bits = characterise.flop_bits(cell)
    assert clock == "CK" and [(bit.state, bit.data, bit.outputs) for bit in bits] == [("IQ0", "D0", ("Q0",)), ("IQ1", "D1", ("Q1",))]


@pytest.mark.parametrize("bit, scale", [(0, 1), (1, 0.5)])
def test_two_bit_setup_of_each_data_pin_follows_its_own_master(flop2_run, bit, scale):
    settings = flop2_run.settings
    constraints = flop2_run.data["inputs"][f"D{bit}"]["constraints"]
    ramp = settings.ramp(settings.constraints.slews[0])
    resolution = (2 * ramp + 2 * settings.constraints.margin) / 2 ** STEPS
    for edge, share in (("rise", RISE_SHARE), ("fall", FALL_SHARE)):
        expected = share * scale * MASTER_RC
        assert expected - 2e-12 <= constraints["setup_rising"][edge][0][0] <= expected + resolution + 2e-12


@pytest.mark.parametrize("bit, scale", [(0, 1), (1, 2)])
def test_two_bit_clock_arcs_follow_each_slave(flop2_run, bit, scale):
    arc, = flop2_run.data["outputs"][f"Q{bit}"]["clock_arcs"]
    assert arc["related"] == "CK"
    expected = {"cell_rise": scale * SLAVE_RC * np.log(1.2 / 0.84), "cell_fall": scale * SLAVE_RC * np.log(1.2 / 0.36)}
    for name, seconds in expected.items():
        assert np.array(arc[name]) == pytest.approx(np.full((3, 3), seconds), rel=0.02), name


def test_two_bit_pin_capacitances_and_clock_energy_conditions(flop2_run):
    inputs = flop2_run.data["inputs"]
    for pin, farads in (("CK", 1e-15), ("D0", 22e-15), ("D1", 23e-15)):
        assert inputs[pin]["rise_capacitance"] == close(farads, rel=0.02), pin
    assert [state["when"] for state in inputs["CK"]["internal"]] == ["!D0&!D1&!Q0&!Q1", "!D0&D1&!Q0&Q1", "D0&!D1&Q0&!Q1", "D0&D1&Q0&Q1"]
    assert [state["when"] for state in inputs["D1"]["internal"]] == ["!CK", "CK"]


def test_two_bit_pulse_widths_wait_for_the_slower_bit(flop2_run):
    """Every bit stores new data in a pulse-width probe, so the high pulse waits for bit 1's slave and the low one for
    bit 0's master, as in the one-bit test."""
    settings = flop2_run.settings
    widths = flop2_run.data["inputs"]["CK"]["min_pulse_width"]
    resolution = settings.constraints.pulse / 2 ** STEPS
    slave, keeper = 2 * SLAVE_RC, KEEPER_RC
    reference = 1.1 * slave * np.log(1.2 / 0.36)
    high = (keeper * np.log(1.2 / 0.36) - reference) / (keeper / slave - 1)
    for edge, width in (("rise", high), ("fall", FALL_SHARE * MASTER_RC)):
        assert all(width - 2e-12 <= value <= width + resolution + 2e-12 for value in widths[edge]), (edge, widths[edge])


def test_two_bit_leakage_names_every_state_of_both_bits(flop2_run):
    whens = [state["when"] for state in flop2_run.data["leakage"]]
    assert len(whens) == len(set(whens)) == 32
    assert "D0&!D1&CK&!Q0&Q1" in whens and flop2_run.data["ff"]["bits"][1] == {"state": "IQ1", "inverse": "IQN1", "next_state": "D1"}


def test_a_flip_flop_whose_output_shows_no_bit_fails(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(FLOP2, case)
    toml = case / "cells" / "swff2_x1" / "cell.toml"
    toml.write_text(toml.read_text().replace('function = "IQ1"', 'function = "IQ0"'))
    with pytest.raises(characterise.CharError, match="drives an output"):
        characterise.flop_bits(cells.Cell("swff2_x1", case, root=case))
