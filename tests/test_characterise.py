import json
import math
import os
import re
import shutil
import time
import types
from pathlib import Path

import numpy as np
import pytest

from scolt import cells, characterise, measure, spice


def close(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would swallow figures in seconds and farads."""
    return pytest.approx(expected, rel=rel, abs=0)


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "characterisation_small.toml"


def test_settings_read_the_grids():
    settings = characterise.Settings(SMALL)
    assert settings.slews == close([0.02e-9, 0.1e-9])
    assert settings.ramp(0.6e-9) == close(1e-9)


@pytest.mark.parametrize("old, new", [("slews_ns = [0.02, 0.1]", "slews_ns = [0.1, 0.02]"), ("input = 50", "input = 80"),
                                      ("[capacitance]", "[capacity]"), ("loads_pf = [0.001, 0.03]", "loads_pf = [0.001, 0.03")])
def test_settings_out_of_order_missing_or_garbled_fail(tmp_path, old, new):
    path = tmp_path / "settings.toml"
    path.write_text(SMALL.read_text().replace(old, new))
    with pytest.raises(characterise.CharError):
        characterise.Settings(path)


def test_supplies_come_from_the_corner_and_bias(config, typical):
    assert config.supply("VDD", typical) == typical.vdd
    assert config.supply("VDDH", typical) == typical.param("vddh")
    assert config.supply("VSS", typical) == 0
    with pytest.raises(spice.SpiceError):
        config.supply("VDDX", typical)


@pytest.mark.parametrize("order", [(0.0, 1.0), (1.0, 0.0)])
def test_arc_tables_take_the_slowest_side_state_in_either_order(monkeypatch, config, typical, order):
    settings = characterise.Settings(SMALL)

    def point(cell, corner, config, settings, windows, waves, pin, side, out, load):
        extra = waves
        return {edge: {"delay": 10e-12 + extra * 5e-12, "slew": 20e-12 + extra * 7e-12,
                       "energy": {"VDD": 1e-15 + extra * 1e-15}, "internal": {"VDD": 2e-15 + extra * 1e-15}}
                for edge in characterise.EDGES}

    monkeypatch.setattr(characterise, "arc_points", point)
    cell = types.SimpleNamespace(used=["VDD"])
    loads = len(settings.loads)
    results = {f"p/A_Y_side{side}_slew{index}": [order[side]] * loads for side in (0, 1) for index in range(len(settings.slews))}
    tables = characterise.arc_tables(cell, typical, config, settings, results, "p", "A", "Y", "positive_unate", [{"B": 0}, {"B": 1}])
    assert tables["cell_rise"][0][0] == close(15e-12)
    assert tables["transition_fall"][1][1] == close(27e-12)
    assert tables["internal"]["rise_VDD"][0][1] == close(3e-15)
    assert tables["supplied"]["fall_VDD"][1][0] == close(2e-15)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_input_capacitance_is_the_greatest_over_side_states(order):
    values = {"a": {"rise": 2e-15, "fall": 5e-15}, "b": {"rise": 3e-15, "fall": 4e-15}}
    found = characterise.input_capacitance({key: values[key] for key in order})
    assert (found["rise_capacitance"], found["fall_capacitance"]) == (3e-15, 5e-15)
    assert found["capacitance"] == close(4e-15)


@pytest.mark.parametrize("charge, good", [(1e-18, True), (-1e-18, False)])
def test_capacitance_needs_charge_drawn_in_the_edge_direction(config, typical, charge, good):
    settings = characterise.Settings(SMALL)
    windows = settings.windows(settings.capacitance_slew)
    time = np.linspace(0, windows[1][1], 2001)
    # one pulse of current in each window, charge coulombs on the rising edge and minus that on the falling one
    amperes = np.zeros_like(time)
    for (start, end), sign in zip(windows, (1, -1)):
        inside = (time > start + 0.1e-9) & (time < start + 0.2e-9)
        amperes[inside] = sign * charge / 0.1e-9
    cell = types.SimpleNamespace(name="probe", related={"A": ("VDD", "VSS")})
    waves = {"time": time, "i(va)": -amperes}
    if good:
        found = characterise.capacitance_points(cell, typical, config, windows, waves, "A")
        assert found["rise"] == close(charge / typical.vdd, rel=0.05)
        assert found["fall"] == close(charge / typical.vdd, rel=0.05)
    else:
        with pytest.raises(measure.MeasureError, match="drew"):
            characterise.capacitance_points(cell, typical, config, windows, waves, "A")


def test_standby_power_counts_an_input_against_its_related_supply(config, typical):
    cell = types.SimpleNamespace(used=["VDD", "VDDH"], inputs=["A"], related={"A": ("VDD", "VSS")})
    volts = {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}
    state = characterise.standby(cell, typical, config, {"A": 1}, {"VDD": 1e-9, "VDDH": 2e-9, "A": 3e-9}, volts)
    assert state["when"] == "A"
    assert state["power"]["VDD"] == close(1.2e-9 + typical.vdd * 3e-9)
    assert state["power"]["VDDH"] == close(6.6e-9)
    assert state["current"] == {"VDD": 1e-9, "VDDH": 2e-9}


@pytest.fixture(scope="module")
def switch_cell(config, typical, tmp_path_factory):
    """switch_x1 characterised at the typical corner: ideal switches charge 10 fF on Y from VDD and 5 fF on H from
    VDDH while A is low, 2 fF load A, and 1 Mohm and 3.3 Mohm join VDD and VDDH to VSS."""
    folder = tmp_path_factory.mktemp("switch")
    case = CASES / "switch_x1"
    cell = cells.Cell("switch_x1", case, root=case)
    settings = characterise.Settings(SMALL)
    jobs, assemble = characterise.plan(cell, typical, config, settings, folder / "runs")
    results, _ = characterise.run_jobs(jobs, 2, spice.spiceinit(folder / "spice"))
    return assemble(results), settings


def test_switch_cell_energy_by_supply_and_edge(switch_cell, typical):
    data, settings = switch_cell
    arc = data["outputs"]["Y"]["arcs"][0]
    vdd, vddh = typical.vdd, typical.param("vddh")
    for slew_index in range(len(settings.slews)):
        for load_index, load in enumerate(settings.loads):
            at = (slew_index, load_index)
            supplied = {key: table[at[0]][at[1]] for key, table in arc["supplied"].items()}
            internal = {key: table[at[0]][at[1]] for key, table in arc["internal"].items()}
            assert supplied["rise_VDD"] == close((10e-15 + load) * vdd ** 2, rel=0.02)
            assert supplied["rise_VDDH"] == close(5e-15 * vddh ** 2, rel=0.02)
            assert internal["rise_VDD"] == close(10e-15 * vdd ** 2, rel=0.02)
            assert internal["rise_VDDH"] == close(5e-15 * vddh ** 2, rel=0.02)
            for key in ("fall_VDD", "fall_VDDH"):
                assert abs(supplied[key]) < 0.01e-15 and abs(internal[key]) < 0.01e-15


@pytest.mark.xfail(strict=True, reason="listed miss char:energy_fast_edges of signoff/pending")
def test_switch_cell_with_picosecond_edges_energy(tmp_path, config, typical):
    """The same cell with 100 ohm switches, whose edges last about 1 ps, a tenth of the longest time step."""
    case = tmp_path / "case"
    shutil.copytree(CASES / "switch_x1", case)
    netlist = case / "extracted" / "switch_x1.spice"
    netlist.write_text(netlist.read_text().replace("ron=10k", "ron=100"))
    cell = cells.Cell("switch_x1", case, root=case)
    settings = characterise.Settings(SMALL)
    jobs, assemble = characterise.plan(cell, typical, config, settings, tmp_path / "runs")
    results, _ = characterise.run_jobs(jobs, 2, spice.spiceinit(tmp_path / "spice"))
    arc = assemble(results)["outputs"]["Y"]["arcs"][0]
    vdd, vddh = typical.vdd, typical.param("vddh")
    for row in arc["internal"]["rise_VDD"]:
        assert row == [close(10e-15 * vdd ** 2, rel=0.02)] * len(row)
    for row in arc["internal"]["rise_VDDH"]:
        assert row == [close(5e-15 * vddh ** 2, rel=0.02)] * len(row)


def test_switch_cell_standby_current_by_supply(switch_cell, typical):
    data, _ = switch_cell
    vdd, vddh = typical.vdd, typical.param("vddh")
    assert [state["when"] for state in data["leakage"]] == ["!A", "A"]
    for state in data["leakage"]:
        assert state["current"]["VDD"] == close(vdd / 1e6, rel=1e-3)
        assert state["current"]["VDDH"] == close(vddh / 3.3e6, rel=1e-3)
        assert state["power"]["VDD"] == close(vdd ** 2 / 1e6, rel=1e-3)
        assert state["power"]["VDDH"] == close(vddh ** 2 / 3.3e6, rel=1e-3)


def test_switch_cell_pin_capacitance(switch_cell):
    data, _ = switch_cell
    pin = data["inputs"]["A"]
    assert pin["rise_capacitance"] == close(2e-15, rel=0.02)
    assert pin["fall_capacitance"] == close(2e-15, rel=0.02)


def test_held_side_input_stands_on_its_own_rail(tmp_path, config, typical):
    """swnand2_x1 characterised at the typical corner: A swings to VDD and B to VDDH, so each moving input holds the
    other at its own high rail. Y falls through 20 kohm and rises through 10 kohm onto 10 fF and the load."""
    case = CASES / "swnand2_x1"
    cell = cells.Cell("swnand2_x1", case, root=case)
    settings = characterise.Settings(SMALL)
    jobs, assemble = characterise.plan(cell, typical, config, settings, tmp_path / "runs")
    vdd, vddh = typical.vdd, typical.param("vddh")
    held = {"A": ("vb ", f"vb b 0 {vddh:.6g}"), "B": ("va ", f"va a 0 {vdd:.6g}")}
    edges = [job for job in jobs if not job.name.endswith("/leakage")]
    assert len(edges) == 6
    for job in edges:
        start, line = held[job.name.split("/")[-1].split("_")[0]]
        assert [text for text in job.deck.split("\n") if text.startswith(start)] == [line], job.name

    results, _ = characterise.run_jobs(jobs, 2, spice.spiceinit(tmp_path / "spice"))
    data = assemble(results)
    arcs = {arc["related"]: arc for arc in data["outputs"]["Y"]["arcs"]}
    assert {pin: arc["sides"] for pin, arc in arcs.items()} == {"A": ["B"], "B": ["A"]}
    for arc in arcs.values():
        for edge, ohms in (("fall", 20e3), ("rise", 10e3)):
            for row in arc[f"cell_{edge}"]:
                assert row == [close(ohms * (10e-15 + load) * math.log(2), rel=0.02) for load in settings.loads]
    assert data["inputs"]["A"]["capacitance"] == close(2e-15, rel=0.02)
    assert data["inputs"]["B"]["capacitance"] == close(3e-15, rel=0.02)


def test_a_failed_ngspice_job_fails_the_run(tmp_path, config, typical):
    case = tmp_path / "case"
    shutil.copytree(CASES / "switch_x1", case)
    netlist = case / "extracted" / "switch_x1.spice"
    netlist.write_text(netlist.read_text().replace("open_high\n", "no_such_model\n", 1))
    cell = cells.Cell("switch_x1", case, root=case)
    jobs, _ = characterise.plan(cell, typical, config, characterise.Settings(SMALL), tmp_path / "runs")
    with pytest.raises(characterise.CharError, match="ngspice jobs failed"):
        characterise.run_jobs(jobs, 2, spice.spiceinit(tmp_path / "spice"))


def test_a_missing_wave_file_fails_the_job(tmp_path, config, typical):
    case = CASES / "switch_x1"
    cell = cells.Cell("switch_x1", case, root=case)
    jobs, _ = characterise.plan(cell, typical, config, characterise.Settings(SMALL), tmp_path / "runs")
    job = jobs[0]
    job.deck = job.deck.replace("wrdata run1.txt", "echo skipped run1.txt")
    with pytest.raises(characterise.CharError, match="not written"):
        characterise.run_jobs([job], 1, spice.spiceinit(tmp_path / "spice"))


def test_cell_without_cell_toml_fails(tmp_path):
    shutil.copytree(CASES / "switch_x1", tmp_path / "case")
    (tmp_path / "case" / "cells" / "switch_x1" / "cell.toml").unlink()
    with pytest.raises(cells.CellError, match="cell.toml"):
        cells.Cell("switch_x1", tmp_path / "case", root=tmp_path / "case")


def test_cell_whose_ports_differ_from_the_schematic_fails(tmp_path):
    shutil.copytree(CASES / "switch_x1", tmp_path / "case")
    schematic = tmp_path / "case" / "netlist" / "switch_x1.spice"
    schematic.write_text(schematic.read_text().replace(" VDDH:B", ""))
    with pytest.raises(cells.CellError, match="differ"):
        cells.Cell("switch_x1", tmp_path / "case", root=tmp_path / "case")


def test_a_supply_reached_only_by_capacitance_is_not_used(tmp_path):
    case = CASES / "switch_x1"
    assert cells.Cell("switch_x1", case, root=case).used == ["VDD", "VDDH"]
    shutil.copytree(case, tmp_path / "case")
    netlist = tmp_path / "case" / "extracted" / "switch_x1.spice"
    text = netlist.read_text().replace("s_hup VDDH H", "c_hup VDDH H").replace("r_vddh VDDH VSS 3.3meg", "c_vddh VDDH VSS 1f")
    netlist.write_text(text)
    assert cells.Cell("switch_x1", tmp_path / "case", root=tmp_path / "case").used == ["VDD"]


def shifter_case(input_volts, output_volts):
    return types.SimpleNamespace(name="shift_case", inputs=["A"], outputs=["X"],
                                 related={"A": ("VDD", "VSS"), "X": ("VDDH", "VSS")},
                                 level_shifter={"type": "LH", "input_volts": input_volts, "output_volts": output_volts})


@pytest.mark.parametrize("input_volts, output_volts", [((0.95, 1.32), (3.0, 3.6)), ((1.2, 1.32), (3.0, 3.3))])
def test_level_shifter_ranges_that_hold_the_corner_pass(config, typical, input_volts, output_volts):
    characterise.shifter_ranges(shifter_case(input_volts, output_volts), typical, config)


@pytest.mark.parametrize("input_volts, output_volts, pin", [((0.95, 1.19), (3.0, 3.6), "A"),
                                                           ((1.21, 1.32), (3.0, 3.6), "A"),
                                                           ((0.95, 1.32), (3.31, 3.6), "X"),
                                                           ((0.95, 1.32), (3.0, 3.29), "X")])
def test_level_shifter_range_just_past_the_corner_fails(config, typical, input_volts, output_volts, pin):
    with pytest.raises(characterise.CharError, match=f"{pin} swings to"):
        characterise.shifter_ranges(shifter_case(input_volts, output_volts), typical, config)


def test_main_characterises_the_switch_cell_at_both_corners(tmp_path, capsys, config):
    case = tmp_path / "case"
    shutil.copytree(CASES / "switch_x1", case)
    arguments = ["--config", str(ROOT / "signoff" / "central.toml"), "--build", str(case), "--root", str(case),
                 "--settings", str(SMALL), "--workers", "2", "switch_x1"]
    started = time.monotonic()
    assert characterise.main(arguments) == 0
    elapsed = time.monotonic() - started

    for corner in config.corners:
        assert "cell (switch_x1) {" in (case / "lib" / f"scolt_{corner.name}.lib").read_text()
        assert json.loads((case / "char" / corner.name / "switch_x1.json").read_text())["corner"] == corner.name
    # per corner: two edge jobs of two loads each, one capacitance run and one leakage job
    printed = re.fullmatch(r"characterise: 1 cells simulated and 0 reused at 2 corners, 8 ngspice jobs, 10 transients, (\S+) s of ngspice "
                           r"\(\S+ s per transient\) on 2 workers, (\S+) s in all\n", capsys.readouterr().out)
    assert printed, "the summary line is missing or names other counts"
    ngspice_seconds, wall = float(printed.group(1)), float(printed.group(2))
    assert 0 < wall <= elapsed + 0.1
    assert 0 < ngspice_seconds <= 2 * elapsed


def test_main_without_its_configuration_fails(tmp_path, capsys):
    case = tmp_path / "case"
    shutil.copytree(CASES / "switch_x1", case)
    arguments = ["--config", str(tmp_path / "absent.toml"), "--build", str(case), "--root", str(case),
                 "--settings", str(SMALL), "switch_x1"]
    assert characterise.main(arguments) == 1
    assert "characterise: cannot read" in capsys.readouterr().err
    assert not (case / "lib").exists()


def test_run_jobs_counts_the_ngspice_seconds(tmp_path, config, typical):
    case = CASES / "switch_x1"
    cell = cells.Cell("switch_x1", case, root=case)
    jobs, _ = characterise.plan(cell, typical, config, characterise.Settings(SMALL), tmp_path / "runs")
    started = time.monotonic()
    _, seconds = characterise.run_jobs(jobs[:2], 1, spice.spiceinit(tmp_path / "spice"))
    assert 0 < seconds <= time.monotonic() - started


def test_main_adds_a_reused_cell_to_the_library_in_its_own_folder(tmp_path, capsys, config):
    case = tmp_path / "case"
    shutil.copytree(CASES / "switch_x1", case)
    shutil.copytree(CASES / "swnand2_x1", case, dirs_exist_ok=True)
    common = ["--config", str(ROOT / "signoff" / "central.toml"), "--build", str(case), "--root", str(case),
              "--settings", str(SMALL), "--workers", "2"]
    assert characterise.main(common + ["switch_x1"]) == 0
    assert characterise.main(common + ["--lib-dir", str(tmp_path / "library"), "--reuse", "switch_x1", "swnand2_x1"]) == 0
    assert "1 cells simulated and 1 reused at 2 corners" in capsys.readouterr().out
    for corner in config.corners:
        text = (tmp_path / "library" / f"scolt_{corner.name}.lib").read_text()
        assert "cell (switch_x1) {" in text and "cell (swnand2_x1) {" in text
        assert "swnand2_x1" not in (case / "lib" / f"scolt_{corner.name}.lib").read_text()


def test_main_that_would_simulate_and_reuse_one_cell_fails(tmp_path, capsys):
    case = tmp_path / "case"
    shutil.copytree(CASES / "switch_x1", case)
    arguments = ["--config", str(ROOT / "signoff" / "central.toml"), "--build", str(case), "--root", str(case),
                 "--settings", str(SMALL), "--reuse", "switch_x1", "switch_x1"]
    assert characterise.main(arguments) == 1
    assert "switch_x1 cannot be both simulated and reused" in capsys.readouterr().err


def reuse_case(tmp_path, typical, **changes):
    """build/char/CORNER/switch_x1.json as an earlier run left it, with changes, beside its extracted netlist."""
    settings = characterise.Settings(SMALL)
    (tmp_path / "extracted").mkdir()
    netlist = tmp_path / "extracted" / "switch_x1.spice"
    netlist.write_text((CASES / "switch_x1" / "extracted" / "switch_x1.spice").read_text())
    supplies = {"VDD": {"volts": typical.vdd}, "VDDH": {"volts": typical.param("vddh")}, "VSS": {"volts": 0.0}}
    data = {"cell": "switch_x1", "corner": typical.name, "slews": settings.slews, "loads": settings.loads,
            "supplies": supplies} | changes
    path = tmp_path / "char" / typical.name / "switch_x1.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(data))
    return settings, path, netlist


def test_reused_data_as_new_as_its_netlist_is_taken_and_a_second_older_fails(tmp_path, typical, config):
    settings, path, netlist = reuse_case(tmp_path, typical)
    made = netlist.stat().st_mtime
    os.utime(path, (made, made))
    assert characterise.reused(tmp_path, typical, config, "switch_x1", settings)["cell"] == "switch_x1"
    os.utime(path, (made - 1, made - 1))
    with pytest.raises(characterise.CharError, match="is older than"):
        characterise.reused(tmp_path, typical, config, "switch_x1", settings)


@pytest.mark.parametrize("changes, message", [({"cell": "swnand2_x1"}, "holds no data of switch_x1"),
                                              ({"corner": "slow_1p08V_3p00V_125C"}, "holds no data of switch_x1"),
                                              ({"slews": "other"}, "other slews"),
                                              ({"loads": []}, "other loads")])
def test_reused_data_of_another_cell_corner_or_grid_fails(tmp_path, typical, config, changes, message):
    settings, _, _ = reuse_case(tmp_path, typical, **changes)
    with pytest.raises(characterise.CharError, match=message):
        characterise.reused(tmp_path, typical, config, "switch_x1", settings)


def test_reused_data_made_on_a_grid_just_off_the_settings_fails(tmp_path, typical, config):
    settings = characterise.Settings(SMALL)
    _, path, _ = reuse_case(tmp_path, typical, loads=[*settings.loads[:-1], settings.loads[-1] * (1 + 1e-8)])
    with pytest.raises(characterise.CharError, match="other loads"):
        characterise.reused(tmp_path, typical, config, "switch_x1", settings)


def test_reused_data_that_is_missing_or_garbled_fails(tmp_path, typical, config):
    settings, path, _ = reuse_case(tmp_path, typical)
    path.write_text('{"cell": "switch_x1", ')
    with pytest.raises(characterise.CharError, match="no readable data"):
        characterise.reused(tmp_path, typical, config, "switch_x1", settings)
    path.unlink()
    with pytest.raises(characterise.CharError, match="cannot reuse"):
        characterise.reused(tmp_path, typical, config, "switch_x1", settings)


@pytest.fixture(scope="module")
def vddh_buffer(config, typical, tmp_path_factory):
    """swbufh_x1 at the typical corner: A and X on VDDH, ideal switches charge 10 fF on X from VDDH while A is high,
    2 fF load A, and 3.3 Mohm joins VDDH to VSS."""
    folder = tmp_path_factory.mktemp("vddh")
    case = CASES / "swbufh_x1"
    cell = cells.Cell("swbufh_x1", case, root=case)
    settings = characterise.Settings(SMALL)
    jobs, assemble = characterise.plan(cell, typical, config, settings, folder / "runs")
    results, _ = characterise.run_jobs(jobs, 2, spice.spiceinit(folder / "spice"))
    return assemble(results), settings


def test_cell_on_vddh_alone_takes_energy_capacitance_and_standby_from_vddh(vddh_buffer, typical):
    data, settings = vddh_buffer
    vddh = typical.param("vddh")
    assert [port for port, supply in data["supplies"].items() if supply["used"]] == ["VDDH"]
    assert data["inputs"]["A"]["related"] == ("VDDH", "VSS")
    assert data["inputs"]["A"]["capacitance"] == close(2e-15, rel=0.02)
    arc = data["outputs"]["X"]["arcs"][0]
    assert sorted(arc["internal"]) == ["fall_VDDH", "rise_VDDH"]
    for slew_index in range(len(settings.slews)):
        for load_index, load in enumerate(settings.loads):
            assert arc["supplied"]["rise_VDDH"][slew_index][load_index] == close((10e-15 + load) * vddh ** 2, rel=0.02)
            assert arc["internal"]["rise_VDDH"][slew_index][load_index] == close(10e-15 * vddh ** 2, rel=0.02)
            assert abs(arc["internal"]["fall_VDDH"][slew_index][load_index]) < 0.01e-15
    for state in data["leakage"]:
        assert state["current"] == {"VDDH": close(vddh / 3.3e6, rel=1e-3)}


def test_cell_on_vddh_driven_from_vdd_fails(config, typical, tmp_path):
    # the same switches turn at 1.5 V, past the 1.2 V that A reaches when it is related to VDD
    case = tmp_path / "case"
    shutil.copytree(CASES / "swbufh_x1", case)
    toml = case / "cells" / "swbufh_x1" / "cell.toml"
    toml.write_text(toml.read_text().replace('[inputs.A]\nrelated_power = "VDDH"', '[inputs.A]\nrelated_power = "VDD"'))
    cell = cells.Cell("swbufh_x1", case, root=case)
    jobs, assemble = characterise.plan(cell, typical, config, characterise.Settings(SMALL), tmp_path / "runs")
    with pytest.raises(measure.MeasureError, match="not within 1% of 3.3 V"):
        results, _ = characterise.run_jobs(jobs, 2, spice.spiceinit(tmp_path / "spice"))
        assemble(results)


def test_cell_without_inputs_has_one_standby_state_and_no_arcs(tmp_path, config):
    case = tmp_path / "case"
    shutil.copytree(CASES / "swtie_x1", case)
    arguments = ["--config", str(ROOT / "signoff" / "central.toml"), "--build", str(case), "--root", str(case),
                 "--settings", str(SMALL), "--workers", "2", "swtie_x1"]
    assert characterise.main(arguments) == 0
    for corner in config.corners:
        data = json.loads((case / "char" / corner.name / "swtie_x1.json").read_text())
        vdd, vddh = corner.vdd, corner.param("vddh")
        [state] = data["leakage"]
        assert state["when"] == ""
        assert state["current"] == {"VDD": close(vdd / 1e6, rel=1e-3), "VDDH": close(vddh / 3.3e6, rel=1e-3)}
        assert data["inputs"] == {} and [entry["arcs"] for entry in data["outputs"].values()] == [[], []]
        text = (case / "lib" / f"scolt_{corner.name}.lib").read_text()
        cell = text[text.index("cell (swtie_x1) {"):]
        assert 'function : "1";' in cell and 'function : "0";' in cell
        assert "timing ()" not in cell and "when :" not in cell


@pytest.mark.parametrize("function, message", [("A", "names A, which are no inputs"), ("1 +", "readable function")])
def test_cell_without_inputs_whose_output_names_an_input_or_is_garbled_fails(tmp_path, function, message):
    case = tmp_path / "case"
    shutil.copytree(CASES / "swtie_x1", case)
    toml = case / "cells" / "swtie_x1" / "cell.toml"
    toml.write_text(toml.read_text().replace('function = "1"', f'function = "{function}"'))
    with pytest.raises(cells.CellError, match=message):
        cells.Cell("swtie_x1", case, root=case)


def test_reused_data_older_than_the_settings_fails(tmp_path, typical, config):
    settings, path, netlist = reuse_case(tmp_path, typical)
    settings.path = tmp_path / "settings.toml"
    settings.path.write_text("")
    made = max(netlist.stat().st_mtime, settings.path.stat().st_mtime)
    os.utime(path, (made, made))
    assert characterise.reused(tmp_path, typical, config, "switch_x1", settings)["cell"] == "switch_x1"
    os.utime(settings.path, (made + 1, made + 1))
    with pytest.raises(characterise.CharError, match="is older than .*settings.toml"):
        characterise.reused(tmp_path, typical, config, "switch_x1", settings)


@pytest.mark.parametrize("port, volts", [("VDDH", 3.31), ("VDD", 1.19), ("VDD", "1.2")])
def test_reused_data_made_at_other_supplies_fails(tmp_path, typical, config, port, volts):
    supplies = {"VDD": {"volts": typical.vdd}, "VDDH": {"volts": typical.param("vddh")}, "VSS": {"volts": 0.0}}
    supplies[port] = {"volts": volts}
    reuse_case(tmp_path, typical, supplies=supplies)
    with pytest.raises(characterise.CharError, match=f"has {port} at"):
        characterise.reused(tmp_path, typical, config, "switch_x1", characterise.Settings(SMALL))


def test_reused_data_without_supplies_fails(tmp_path, typical, config):
    reuse_case(tmp_path, typical, supplies={})
    with pytest.raises(characterise.CharError, match="gives no supplies"):
        characterise.reused(tmp_path, typical, config, "switch_x1", characterise.Settings(SMALL))
