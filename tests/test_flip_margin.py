import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from scolt import bench, flip_margin, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flip_margin"
STAND_IN = CASE / "lshalf_x1.spice"
SETTINGS = ROOT / "characterisation.toml"
LOW, HIGH, STEPS = 0.6, 1.32, 6
STEP = (HIGH - LOW) / 2 ** STEPS


def grid(index):
    return LOW + index * STEP


def search(threshold):
    probes = []

    def flips(vdd):
        probes.append(vdd)
        return vdd >= threshold

    return flip_margin.bisect(flips, LOW, HIGH, STEPS), probes


def test_settings_read_the_table():
    margin = flip_margin.settings(SETTINGS)
    assert (margin.vdd_low, margin.vdd_high, margin.steps) == (LOW, HIGH, STEPS)
    labels = [condition.label for condition in margin.conditions()]
    assert len(labels) == 8
    assert labels[0] == "sf_m40c_3p0v" and labels[-1] == "ss_125c_3p6v"


@pytest.mark.parametrize("old, new", [("steps = 6", "steps = 0"), ("steps = 6", "steps = 6.5"), ("steps = 6", ""),
                                      ('processes = ["sf", "ss"]', 'processes = ["sf", "slow"]'),
                                      ("vdd_low = 0.6", "vdd_low = 1.4"), ("vdd_high = 1.32", 'vdd_high = "1.32"'),
                                      ("vddh = [3.0, 3.6]", "vddh = [3.0, 3.00]"), ("temperatures = [-40, 125]", "temperatures = []"),
                                      ("[flip_margin]", "[flip]"), ("vdd_low = 0.6", "vdd_low = 0.6.0")])
def test_settings_missing_or_garbled_fail(tmp_path, old, new):
    text = SETTINGS.read_text()
    assert old in text
    path = tmp_path / "characterisation.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(bench.BenchError):
        flip_margin.settings(path)


@pytest.mark.parametrize("threshold, expected", [(grid(27) + 1e-6, grid(28)), (grid(27) - 1e-6, grid(27))])
def test_bisection_returns_the_upper_bracket_either_side_of_a_step(threshold, expected):
    found, probes = search(threshold)
    assert found == pytest.approx(expected, abs=1e-12)
    assert len(probes) == STEPS + 1
    assert probes[0] == HIGH
    assert all(LOW < vdd < HIGH for vdd in probes[1:])


def test_no_flip_at_the_top_fails_after_one_probe():
    found, probes = search(HIGH + 0.01)
    assert found is None
    assert probes == [HIGH]


@pytest.mark.parametrize("threshold, expected", [(LOW - 0.1, LOW), (LOW, LOW), (LOW + STEP / 2, grid(1))])
def test_bisection_tries_the_floor_only_when_every_step_flipped(threshold, expected):
    found, probes = search(threshold)
    assert found == pytest.approx(expected, abs=1e-12)
    assert len(probes) == STEPS + 2
    assert probes[-1] == LOW


@pytest.mark.xfail(strict=True, reason="the bisection assumes that a converter flips at every VDD above one that flips, "
                                        "so a band that fails above the figure is never probed")
def test_a_failing_band_above_the_figure_is_found():
    def flips(vdd):
        return vdd >= 0.7 and not 1.0 < vdd < 1.1

    assert flip_margin.bisect(flips, LOW, HIGH, STEPS) >= 1.1


def conditions(*values):
    labels = ["sf_m40c_3p0v", "sf_m40c_3p6v", "ss_m40c_3p0v"]
    return {label: value for label, value in zip(labels, values)}


@pytest.mark.parametrize("values, expected", [((0.85, 0.9), ("sf_m40c_3p6v", 0.9)), ((0.9, 0.85), ("sf_m40c_3p0v", 0.9)),
                                              ((0.9, 0.9), ("sf_m40c_3p0v", 0.9)), ((0.85, None, 0.9), (None, None)),
                                              ((None, 0.85), (None, None)), ((0.85, math.nan), (None, None))])
def test_worst_condition_is_the_greatest_and_a_failed_condition_fails_it(values, expected):
    assert flip_margin.worst_condition(conditions(*values)) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        flip_margin.worst_condition({})


def sampled(thresholds, start=grid(30)):
    probes = []

    def flips(seed, vdd):
        probes.append((seed, vdd))
        return vdd >= thresholds[seed]

    return flip_margin.highest(flips, start, HIGH, STEPS, sorted(thresholds)), probes


def test_samples_that_flip_at_the_figure_cost_one_probe_each():
    found, probes = sampled({1: grid(29), 2: grid(30), 3: LOW})
    assert found == grid(30)
    assert probes == [(1, grid(30)), (2, grid(30)), (3, grid(30))]


@pytest.mark.parametrize("thresholds", [{1: grid(34) - 1e-6, 2: grid(32) - 1e-6}, {1: grid(32) - 1e-6, 2: grid(34) - 1e-6}])
def test_highest_sample_wins_in_either_order(thresholds):
    found, probes = sampled(thresholds)
    # the search above the figure has a step of (HIGH - figure) / 2 ** STEPS, so the answer is one such step above
    assert grid(34) - 1e-6 <= found <= grid(34) - 1e-6 + (HIGH - grid(30)) / 2 ** STEPS
    assert sum(seed == 1 for seed, _ in probes) >= STEPS + 1


def test_a_sample_that_never_flips_fails_the_figure():
    found, _ = sampled({1: grid(31), 2: HIGH + 0.01, 3: grid(31)})
    assert found is None


@pytest.fixture(scope="module")
def corner_header(config, typical):
    return spice.header(config, typical)


@pytest.mark.parametrize("process, diode", [("sf", "dio_tt"), ("ss", "dio_ss")])
def test_condition_header_is_the_one_spice_writes_for_the_condition(config, corner_header, process, diode):
    condition = flip_margin.Condition(process, -40.0, 3.6)
    written = flip_margin.condition_header(corner_header, condition, 0.9)
    assert written == spice.header(config, spice.Corner("condition", process, 0.9, -40.0, (("vddh", 3.6),)))
    lines = written.split("\n")
    assert sum(line.endswith(f" mos_{process}") for line in lines) == 2
    assert lines[5].endswith(f"cornerDIO.lib {diode}")
    assert ".temp -40" in lines and ".param vdd=0.9" in lines and ".param vddh=3.6" in lines


def test_condition_header_of_a_sample_takes_the_mismatch_sections_and_its_seed(corner_header):
    written = flip_margin.condition_header(corner_header, flip_margin.Condition("ss", -40.0, 3.6), 0.9, seed=7)
    lines = written.split("\n")
    assert sum(line.endswith(" mos_ss_mismatch") for line in lines) == 2
    assert [line for line in lines if line.startswith(".option")] == [".option seed=7"]
    with pytest.raises(bench.BenchError, match="seed"):
        flip_margin.condition_header(corner_header.replace("seed=1", "reltol=1e-3"), flip_margin.Condition("ss", -40.0, 3.6), 0.9, 7)


@pytest.mark.parametrize("change", [lambda text: re.sub(r"(?m)^.*cornerHBT.*\n", "", text),
                                    lambda text: re.sub(r"(?m)^\.param vddh=.*\n", "", text),
                                    lambda text: text + ".temp 27\n",
                                    lambda text: text.replace(".param vdd=1.2", ".param vdd=1.2 vddx=1")])
def test_condition_header_without_a_line_it_replaces_fails(corner_header, change):
    text = change(corner_header)
    assert text != corner_header
    with pytest.raises(bench.BenchError):
        flip_margin.condition_header(text, flip_margin.Condition("ss", 125.0, 3.0), 1.0)


def context(folder, header_text, netlist=STAND_IN):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text)
    return bench.Context(header, Path(netlist), folder / "run", folder, "typ_1p20V_3p30V_25C", 1.2, 3.3, 25.0)


def test_figures_name_every_condition_and_a_failed_one_fails_the_worst(monkeypatch, tmp_path, corner_header):
    values = {"sf_m40c_3p0v": 0.85, "ss_m40c_3p6v": 0.9125, "ss_125c_3p0v": None}
    lock, running, peak = threading.Lock(), [0], [0]

    def fake(context, spec, margin, cell, device, condition, base):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        assert device == "xdut a x vdd vddh vss lshalf_x1"
        return values.get(condition.label, 0.8)

    def mismatch(context, spec, margin, cell, device, condition, base, start):
        assert condition.label == "ss_m40c_3p6v" and margin.samples == 30
        return start + 0.01

    monkeypatch.setattr(flip_margin, "lowest_vdd", fake)
    monkeypatch.setattr(flip_margin, "under_mismatch", mismatch)
    printed = flip_margin.figures(context(tmp_path, corner_header), ["lshalf_x1"], parallel=3)
    assert list(printed)[0] == "lshalf_vdd_min_v" and len(printed) == 12
    assert printed["lshalf_vdd_min_v"] == "failed" and printed["lshalf_mismatch_vdd_min_v"] == "failed"
    assert printed["lshalf_ss_125c_3p0v_vdd_min_v"] == "failed"
    assert printed["lshalf_ss_m40c_3p6v_vdd_min_v"] == "0.9125"
    assert printed["lshalf_sf_125c_3p6v_vdd_min_v"] == "0.8"
    assert 2 <= peak[0] <= 3

    values["ss_125c_3p0v"] = 0.8
    again = flip_margin.figures(context(tmp_path, corner_header), ["lshalf_x1"])
    assert again["lshalf_vdd_min_v"] == "0.9225" and again["lshalf_nominal_vdd_min_v"] == "0.9125"
    assert again["lshalf_mismatch_vdd_min_v"] == "0.9225" and again["lshalf_mismatch_samples"] == "30"


def test_a_failed_run_stops_the_conditions_not_yet_started(monkeypatch, tmp_path, corner_header):
    started = []

    def fake(context, spec, margin, cell, device, condition, base):
        started.append(condition.label)
        if condition.label == "sf_m40c_3p0v":
            raise spice.SpiceError("ngspice failed")
        time.sleep(0.2)
        return 0.8

    monkeypatch.setattr(flip_margin, "lowest_vdd", fake)
    with pytest.raises(spice.SpiceError):
        flip_margin.figures(context(tmp_path, corner_header), ["lshalf_x1"], parallel=3)
    assert len(started) <= 4


def garbled(deck, folder, init):
    (Path(folder) / "tran.txt").write_text("time v(a) v(x) i(vvdd) i(vvddh) i(va)\n0 0 0 0 0 0\n1e-9 0 0.5 x 0 0\n")
    return ""


def missing(deck, folder, init):
    return ""


@pytest.mark.parametrize("run", [garbled, missing])
def test_garbled_or_missing_waves_fail(monkeypatch, tmp_path, corner_header, run):
    def fake(deck, folder, init):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return run(deck, folder, init)

    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(measure.MeasureError):
        flip_margin.figures(context(tmp_path, corner_header), ["lshalf_x1"])


def signoff_environment(monkeypatch, folder, header_text):
    found = context(folder, header_text)
    for name, value in {"SIGNOFF_HEADER": found.header, "SIGNOFF_NETLIST": found.netlist, "SIGNOFF_DIR": found.folder,
                        "SPICE_USERINIT_DIR": found.init, "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "3.3",
                        "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": found.corner}.items():
        monkeypatch.setenv(name, str(value))


def test_garbled_waves_under_signoff_exit_one(monkeypatch, tmp_path, capsys, corner_header):
    signoff_environment(monkeypatch, tmp_path, corner_header)

    def fake(deck, folder, init):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return garbled(deck, folder, init)

    monkeypatch.setattr(spice, "run", fake)
    assert bench.main(flip_margin.figures, "", ["lshalf_x1"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "cannot read" in err


@pytest.mark.parametrize("name, value", [("SIGNOFF_HEADER", None), ("SIGNOFF_NETLIST", None), ("SIGNOFF_DIR", None),
                                         ("SPICE_USERINIT_DIR", None), ("SIGNOFF_VDD", None), ("SIGNOFF_VDDH", "3.3V"),
                                         ("SIGNOFF_TEMP", None)])
def test_missing_environment_fails_before_any_run(monkeypatch, tmp_path, capsys, corner_header, name, value):
    signoff_environment(monkeypatch, tmp_path, corner_header)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)

    def never(deck, folder, init):
        raise AssertionError("ngspice ran without its environment")

    monkeypatch.setattr(spice, "run", never)
    assert bench.main(flip_margin.figures, "", ["lshalf_x1"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and name in err


def printed(text):
    lines = text.strip().split("\n")
    pairs = [re.fullmatch(r"(\w+) = (\S+)", line) for line in lines]
    assert all(pairs), text
    return {pair[1]: pair[2] for pair in pairs}


def expected_for(label):
    # the stand-in flips from VDD = 2 * 0.15 * VDDH, and the search ends on the first grid point above that
    vddh = 3.6 if label.endswith("3p6v") else 3.0
    return grid(math.ceil((0.3 * vddh - LOW) / STEP)), 0.3 * vddh


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flip")
    arguments = ["--config", str(ROOT / "signoff" / "central.toml"), "--corner", "typ_1p20V_3p30V_25C",
                 "--netlist", str(STAND_IN), "--out", str(folder), "lshalf_x1"]
    done = subprocess.run([sys.executable, str(ROOT / "scolt" / "flip_margin.py"), *arguments], cwd=ROOT, text=True,
                          capture_output=True, env=dict(os.environ, PDK=spice.KIT))
    return folder / "typ_1p20V_3p30V_25C", done


def test_stand_in_flips_at_twice_its_threshold(stand_in_run):
    folder, done = stand_in_run
    assert done.returncode == 0, done.stderr
    assert "error" not in done.stdout.lower()
    figures = printed(done.stdout)
    assert len(figures) == 12
    assert figures["lshalf_mismatch_samples"] == "30"
    for name in ("lshalf_vdd_min_v", "lshalf_nominal_vdd_min_v", "lshalf_mismatch_vdd_min_v"):
        assert float(figures.pop(name)) == pytest.approx(grid(43), abs=1e-9)
    del figures["lshalf_mismatch_samples"]
    for name, value in figures.items():
        found, flip = expected_for(name.removeprefix("lshalf_").removesuffix("_vdd_min_v"))
        assert float(value) == pytest.approx(found, abs=1e-9)
        assert 0 < float(value) - flip <= STEP


def test_stand_in_runs_each_probe_in_its_own_folder(stand_in_run):
    folder, _ = stand_in_run
    condition = folder / "lshalf_x1" / "ss_m40c_3p6v"
    runs = sorted(condition.glob("probe*_tran"), key=lambda path: int(path.name[5:].split("_")[0]))
    assert [path.name for path in runs[:3]] == ["probe0_1320mv_tran", "probe1_960mv_tran", "probe2_1140mv_tran"]
    assert len(runs) == STEPS + 1
    deck = (runs[0] / "deck.sp").read_text()
    assert f'.include "{condition / "probe0_1320mv.spice"}"' in deck and "vvddh vddh 0 3.6" in deck
    header = (condition / "probe0_1320mv.spice").read_text().split("\n")
    assert ".temp -40" in header and ".param vdd=1.32" in header and header[0].endswith("cornerMOSlv.lib mos_ss")


def test_stand_in_under_signoff_gives_the_same_figures(stand_in_run, tmp_path):
    folder, first = stand_in_run
    environment = dict(os.environ, PDK=spice.KIT, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SPICE_USERINIT_DIR=str(folder / "spice"),
                       SIGNOFF_VDD="1.2", SIGNOFF_VDDH="3.3", SIGNOFF_TEMP="25", SIGNOFF_CORNER="typ_1p20V_3p30V_25C",
                       SCOLT_FLIP_WORKERS="2")
    done = subprocess.run([sys.executable, "scolt/flip_margin.py", "lshalf_x1"], cwd=ROOT, text=True, capture_output=True,
                          env=environment)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == printed(first.stdout)
    assert len(list(tmp_path.glob("lshalf_x1/*/probe0_1320mv_tran/tran.txt"))) == 8


def test_ngspice_failure_exits_one(tmp_path, capsys):
    text = STAND_IN.read_text()
    assert "half rise ideal" in text
    broken = tmp_path / "broken.spice"
    broken.write_text(text.replace("half rise ideal", "half rise missing"))
    status = bench.main(flip_margin.figures, "", ["--config", str(ROOT / "signoff" / "central.toml"), "--corner",
                                                  "typ_1p20V_3p30V_25C", "--netlist", str(broken), "--out", str(tmp_path),
                                                  "lshalf_x1"])
    out, err = capsys.readouterr()
    assert status == 1
    assert out == "" and "ngspice failed" in err


def test_unknown_cell_or_workers_fail(tmp_path, corner_header, monkeypatch):
    with pytest.raises(bench.BenchError, match="no .subckt"):
        flip_margin.figures(context(tmp_path, corner_header), ["lsnone_x1"])
    with pytest.raises(bench.BenchError, match="share a short name"):
        flip_margin.figures(context(tmp_path, corner_header), ["lshalf_x1", "lshalf_x2"])
    for text in ("0", "three"):
        monkeypatch.setenv("SCOLT_FLIP_WORKERS", text)
        with pytest.raises(bench.BenchError):
            flip_margin.workers()
