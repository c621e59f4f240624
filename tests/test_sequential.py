import shutil
from pathlib import Path

import numpy as np
import pytest

from scolt import cells, characterise, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "characterisation_small.toml"
FLOP = CASES / "swff_x1"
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


@pytest.fixture(scope="module")
def flop_setup(config, typical, tmp_path_factory):
    """Setup tables of swff_x1 at the typical corner: a switched 1 kohm and 20 fF master, a 10 kohm and 10 fF slave,
    and an output that turns over where the slave passes 0.3 of VDD."""
    folder = tmp_path_factory.mktemp("swff")
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    settings = characterise.Settings(SMALL)
    jobs = [characterise.constraint_job(cell, typical, config, settings, folder / "runs", "setup", edge) for edge in (1, 0)]
    results, _ = characterise.run_jobs(jobs, 2, spice.spiceinit(folder / "spice"))
    return results, settings, jobs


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
        entries = results[job.name]["probes"]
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


# energy conditions

@pytest.mark.parametrize("pin, level, when", [("CK", 0, "!D&!Q"), ("CK", 1, "D&Q"), ("D", 0, "!CK"), ("D", 1, "CK")])
def test_clock_energy_names_the_standing_output_and_data_energy_does_not(pin, level, when):
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    assert characterise.held_condition(cell, pin, level) == when
