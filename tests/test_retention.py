import dataclasses
import runpy
import sys
from pathlib import Path

import numpy as np
import pytest

from scolt import bench, measure, retention, spice

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "retention"
SETTINGS = ROOT / "characterisation.toml"
VDD = 1.2


@pytest.fixture(scope="module")
def spec():
    return retention.settings()


class Written:
    """A context whose run writes the given files in place of ngspice."""

    def __init__(self, folder, files, netlist=CASE / "dff_x1.spice"):
        self.folder, self.files, self.netlist = Path(folder), files, netlist
        self.vdd, self.vddh, self.corner = VDD, 3.3, "written"

    def run(self, name, title, lines, control):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file, text in self.files.items():
            (folder / file).write_text(text)
        return folder


def waves(spec, stored):
    """Q and both storage nodes standing exactly on their rails through both pauses."""
    time = np.linspace(0, spec.end, 200001)
    levels = retention.levels(stored)
    return {"time": time, "v(q)": np.full_like(time, stored * VDD),
            "v(store_master)": np.full_like(time, levels["master"] * VDD),
            "v(store_slave)": np.full_like(time, levels["slave"] * VDD)}


def bump(given, name, at, volts, width=50e-9):
    """Move a wave by volts (towards the middle of the supply) around a time."""
    time = given["time"]
    shape = np.interp(time, [at - width, at - width / 2, at + width / 2, at + width], [0, 1, 1, 0])
    sign = -1 if given[name][np.searchsorted(time, at)] > VDD / 2 else 1
    given[name] = given[name] + sign * volts * shape


def middle(spec, latch):
    start, end = spec.window(latch)
    return (start + end) / 2


# the pass mark on Q
@pytest.mark.parametrize("share, holds", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("latch", ["master", "slave"])
def test_q_just_inside_and_past_the_mark(spec, latch, stored, share, holds):
    given = waves(spec, stored)
    bump(given, "v(q)", middle(spec, latch), share * spec.within * VDD)
    found = retention.judge(given, VDD, spec, stored)
    assert found[latch][2] is holds
    assert found[latch][0] == pytest.approx(share * spec.within * VDD, rel=1e-6)
    other = "slave" if latch == "master" else "master"
    assert found[other] == (0.0, 0.0, True)


@pytest.mark.parametrize("latch", ["master", "slave"])
def test_q_off_its_rail_at_the_end_of_a_pause_fails(spec, latch):
    given = waves(spec, 1)
    _, end = spec.window(latch)
    time = given["time"]
    moved = 1.001 * spec.within * VDD
    given["v(q)"] = given["v(q)"] - np.interp(time, [end - 1e-9, end - 0.3e-9, end + 0.3e-9, end + 1e-9], [0, moved, moved, 0])
    assert retention.judge(given, VDD, spec, 1)[latch][2] is False


def test_q_off_its_rail_before_the_settle_time_is_not_judged(spec):
    given = waves(spec, 0)
    start, _ = spec.window("master")
    bump(given, "v(q)", start - 2e-9, VDD / 2, width=1e-9)
    assert retention.judge(given, VDD, spec, 0)["master"] == (0.0, 0.0, True)


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
@pytest.mark.parametrize("name, index", [("v(q)", 0), ("v(store_master)", 1)])
def test_greatest_excursion_in_either_order(spec, name, index, first, second):
    given = waves(spec, 1)
    start, end = spec.window("master")
    bump(given, name, start + (end - start) / 3, first)
    bump(given, name, start + 2 * (end - start) / 3, second)
    assert retention.judge(given, VDD, spec, 1)["master"][index] == pytest.approx(0.03, rel=1e-6)


def test_storage_node_that_droops_far_while_q_holds_is_reported(spec):
    given = waves(spec, 0)
    bump(given, "v(store_slave)", middle(spec, "slave"), 0.4)
    assert retention.judge(given, VDD, spec, 0)["slave"] == (0.0, pytest.approx(0.4), True)


@pytest.mark.parametrize("volts, raises", [(0.499 * VDD, False), (0.501 * VDD, True)])
def test_probe_off_the_storage_net_raises(spec, volts, raises):
    given = waves(spec, 1)
    # the master net stands past the middle from the start while Q stands on its rail
    given["v(store_master)"] = given["v(store_master)"] - volts
    if raises:
        with pytest.raises(measure.MeasureError, match="not the node that the latch stores"):
            retention.judge(given, VDD, spec, 1)
    else:
        assert retention.judge(given, VDD, spec, 1)["master"][2] is True


def test_run_that_ends_early_fails(spec):
    given = waves(spec, 0)
    keep = given["time"] < spec.end - 1e-6
    with pytest.raises(measure.MeasureError, match="outside the run"):
        retention.judge({name: values[keep] for name, values in given.items()}, VDD, spec, 0)


# the stimulus
def test_disturbance_leaves_a_held_1_and_enters_a_held_0(spec):
    lines = retention.stimulus(VDD, spec, {retention.SINGLE: 1})
    master = next(line for line in lines if line.startswith("imaster"))
    slave = next(line for line in lines if line.startswith("islave"))
    assert " 1e-09" in master and " -1e-09" not in master
    assert " -1e-09" in slave
    times = [float(word) for word in master.split("(")[1].rstrip(")").split()[::2]]
    on, full, off, zero = times[1:5]
    assert full - on == pytest.approx(spec.disturb_edge) and zero - off == pytest.approx(spec.disturb_edge)
    assert off - full == pytest.approx(spec.disturb_length) and off - full >= 5e-6
    start, end = spec.window("master")
    assert start < on and zero < end


def test_data_opposes_the_stored_value_after_the_storing_edge(spec):
    data = next(line for line in retention.stimulus(VDD, spec, {retention.SINGLE: 0}) if line.startswith("vd "))
    words = data.split("(")[1].rstrip(")").split()
    points = list(zip(map(float, words[::2]), map(float, words[1::2])))
    assert points[1] == (pytest.approx(spec.store + spec.d_delay), 0.0)
    assert points[2][1] == VDD and points[2][0] < spec.window("master")[0]


# the probed copy of the netlist
def test_probed_copy_adds_the_storage_ports_and_leaves_the_input(tmp_path):
    source = CASE / "dff_x1.spice"
    before = source.read_text()
    device, slices = retention.probed_netlist(source, "dff_x1", tmp_path / "probed.spice")
    assert device == "xdut d ck q vdd vddh vss store_master store_slave dff_x1"
    assert slices == [retention.SINGLE]
    assert source.read_text() == before
    assert ".subckt dff_x1 D CK Q VDD VDDH VSS master slave" in (tmp_path / "probed.spice").read_text()


def test_probed_copy_joins_continued_lines(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".subckt dff_x1 D CK\n+ Q VDD VDDH VSS\nX1 master CK\n+ slave VSS sg13_lv_nmos w=1u\n.ends\n")
    assert retention.probed_netlist(source, "dff_x1", tmp_path / "probed.spice")[0].endswith("store_slave dff_x1")


@pytest.mark.parametrize("text, says", [(".subckt dff_x1 D CK Q VDD VSS\nX1 master slave VSS VSS nmos\n.ends\n", "ports"),
                                        (".subckt dff_x1 D CK Q VDD VDDH VSS\nX1 master q VSS VSS nmos\n.ends\n",
                                         "storage net slave"),
                                        (".subckt dff_x1 D CK Q VDD VDDH VSS\nX1 master q VSS VSS nmos\nC1 slave VSS 1f\n"
                                         ".ends\n", "storage net slave"),
                                        (".subckt dff_x1 D CK Q VDD VDDH VSS\nX1 master slave VSS VSS nmos\n", "no .ends"),
                                        (".subckt inv_x1 A Y VDD VDDH VSS\n.ends\n", "0 .subckt dff_x1")])
def test_probed_copy_of_a_netlist_without_the_storage_nets_fails(tmp_path, text, says):
    source = tmp_path / "cells.spice"
    source.write_text(text)
    with pytest.raises(bench.BenchError, match=says):
        retention.probed_netlist(source, "dff_x1", tmp_path / "probed.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        retention.probed_netlist(tmp_path / "none.spice", "dff_x1", tmp_path / "probed.spice")


# missing and garbled output
def test_missing_waves_fail(tmp_path, spec):
    with pytest.raises(measure.MeasureError, match="was not written"):
        retention.figures(Written(tmp_path, {}), ["dff_x1"], spec)


@pytest.mark.parametrize("text", ["time v(q) v(store_master) v(store_slave)\n0 0 0 0\n1e-9 0 0 x\n",
                                  "time v(q) v(store_master)\n0 0 0\n1e-9 0 0\n",
                                  "time v(q) v(store_master) v(store_slave)\n0 0 0 0\n1e-9 0 0 0\n"])
def test_garbled_or_short_waves_fail(tmp_path, spec, text):
    with pytest.raises(measure.MeasureError):
        retention.figures(Written(tmp_path, {"tran.txt": text}), ["dff_x1"], spec)


def test_main_exits_1_on_garbled_waves(monkeypatch, tmp_path, capsys):
    context = Written(tmp_path, {"tran.txt": "time v(q) v(store_master) v(store_slave)\n0 0 0 0\n1e-9 0 0 inf\n"})
    monkeypatch.setattr(bench, "from_signoff", lambda: context)
    assert bench.main(retention.figures, "retention", ["dff_x1"]) == 1
    assert "cannot read" in capsys.readouterr().err


# the script entry, with ngspice's waves written by hand, since the full pauses take about 20 s
def test_script_entry_judges_the_waves_of_each_stored_value(monkeypatch, tmp_path, capsys, config, typical, spec):
    decks = []

    def written(deck, folder, init):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        decks.append(deck)
        stored = int(folder.name.removeprefix("dff_x1_stored"))
        given = waves(spec, stored)
        bump(given, "v(q)", middle(spec, "slave"), 0.01 if stored == 0 else 0.1)
        columns = ["time", *retention.probes([retention.SINGLE])]
        rows = np.column_stack([given[name] for name in columns])[::10]
        np.savetxt(folder / "tran.txt", rows, header=" ".join(columns), comments="")
        return ""

    monkeypatch.setattr(spice, "run", written)
    monkeypatch.setattr(sys, "path", list(sys.path))
    monkeypatch.setattr(sys, "argv", ["retention.py", "--config", str(config.path), "--corner", typical.name,
                                      "--netlist", str(CASE / "dff_x1.spice"), "--out", str(tmp_path), "dff_x1"])
    with pytest.raises(SystemExit) as done:
        runpy.run_path(str(ROOT / "scolt" / "retention.py"), run_name="__main__")
    assert done.value.code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert len(decks) == 2 and all(f"vvdd vdd 0 {typical.vdd:.6g}" in deck.split("\n") for deck in decks)
    assert float(printed["dff_x1_slave_stored0_q_uv"]) == pytest.approx(1e4, rel=1e-6)
    assert float(printed["dff_x1_slave_stored1_q_uv"]) == pytest.approx(1e5, rel=1e-6)
    assert printed["dff_x1_slave_stored0_holds"] == "1" and printed["dff_x1_slave_stored1_holds"] == "0"
    assert printed["dff_x1_holds"] == "0"


# settings
def test_settings_read_the_table(spec):
    assert (spec.length, spec.current, spec.max_step, spec.within) == pytest.approx((10e-6, 1e-9, 1e-9, 0.05), rel=1e-9)
    assert spec.window("master")[1] < spec.starts()["slave"] < spec.window("slave")[0]
    assert spec.window("slave")[1] == spec.end


@pytest.mark.parametrize("old, new", [("disturb_us = 6", "disturb_us = 8"), ("disturb_start_us = 2", "disturb_start_us = 0.01"),
                                      ("q_within = 5", "q_within = 60"), ("current_na = 1", "current_na = 0"),
                                      ("settle_ns = 20", "settle_ns = 1"), ("pause_us = 10", 'pause_us = "10"'),
                                      ("[retention]", "[retain]"), ("max_step_ns = 1", "max_step_ns = inf")])
def test_settings_missing_or_garbled_fail(tmp_path, old, new):
    text = SETTINGS.read_text()
    before, table = text.split("[retention]")
    table = "[retention]" + table
    assert old in table
    path = tmp_path / "characterisation.toml"
    path.write_text(before + table.replace(old, new))
    with pytest.raises(bench.BenchError):
        retention.settings(path)


# the intact and the opened latch in ngspice, at the typical corner
@pytest.mark.parametrize("netlist, holds", [("dff_x1.spice", "1"), ("dff_x1_feedback_open.spice", "0")])
def test_intact_latch_holds_and_opened_master_does_not(tmp_path, config, typical, spec, netlist, holds):
    # pauses of 4 us with 3 us of disturbance keep the test short. The opened master flips about 1.2 us after the
    # current starts at this corner.
    short = dataclasses.replace(spec, length=4e-6, disturb_start=0.5e-6, disturb_length=3e-6)
    context = bench.from_config(config.path, typical.name, [CASE / netlist], tmp_path)
    printed = retention.figures(context, ["dff_x1"], short)
    assert printed["dff_x1_holds"] == holds
    if holds == "0":
        assert printed["dff_x1_master_stored0_holds"] == printed["dff_x1_master_stored1_holds"] == "0"
    else:
        assert all(float(printed[f"dff_x1_{latch}_stored{stored}_droop_uv"]) < 1000
                   for latch in ("master", "slave") for stored in (0, 1))


# the verdict over all four pauses
@pytest.mark.parametrize("failing", [(0, "master"), (0, "slave"), (1, "master"), (1, "slave"), None])
def test_cell_holds_only_when_every_pause_holds(monkeypatch, tmp_path, spec, failing):
    monkeypatch.setattr(retention, "transient", lambda context, spec, cell, stored, netlist, device: stored)
    monkeypatch.setattr(retention, "judge", lambda stored, vdd, spec, level, bit: {
        latch: (0.1 if (level, latch) == failing else 1e-6, 1e-5, (level, latch) != failing) for latch in retention.LATCHES})
    printed = retention.figures(Written(tmp_path, {}), ["dff_x1"], spec)
    assert printed["dff_x1_holds"] == ("1" if failing is None else "0")
    if failing:
        stored, latch = failing
        assert printed[f"dff_x1_{latch}_stored{stored}_holds"] == "0"
        assert printed[f"dff_x1_{latch}_stored{stored}_q_uv"] == "100000"


def test_failed_simulation_exits_1(tmp_path, config, typical, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASE / "dff_x1.spice").read_text().replace("sg13_lv_nmos", "nokit_nmos", 1))
    arguments = ["--config", str(config.path), "--corner", typical.name, "--netlist", str(broken), "--out", str(tmp_path / "run"),
                 "dff_x1"]
    assert bench.main(retention.figures, "retention", arguments) == 1
    assert "ngspice failed" in capsys.readouterr().err


# cells of two bits
BITS = [retention.Bit("0"), retention.Bit("1")]
TWO = CASE / "dff2_x1.spice"


def two_bit_waves(spec, stored):
    """Both bits standing on their rails through both pauses; stored is {bit: value}."""
    time = np.linspace(0, spec.end, 200001)
    given = {"time": time}
    for bit, value in stored.items():
        given[f"v({bit.output})"] = np.full_like(time, value * VDD)
        for latch, level in retention.levels(value).items():
            given[f"v({bit.node(latch)})"] = np.full_like(time, level * VDD)
    return given


@pytest.mark.parametrize("ports, indices", [("D CK Q VDD VDDH VSS", [""]), ("D0 D1 CK Q0 Q1 VDD VDDH VSS", ["0", "1"]),
                                            ("VSS Q1 D1 VDDH CK Q0 D0 VDD", ["0", "1"]),
                                            ("D0 D1 D2 CK Q0 Q1 Q2 VDD VDDH VSS", ["0", "1", "2"])])
def test_bits_follow_the_ports(ports, indices):
    assert retention.bits("cell", ports.split()) == [retention.Bit(index) for index in indices]


@pytest.mark.parametrize("ports", ["D0 D1 CK Q0 VDD VDDH VSS", "D0 D2 CK Q0 Q2 VDD VDDH VSS", "D D0 CK Q Q0 VDD VDDH VSS",
                                   "D0 D1 CK Q0 Q1 VDD VSS", "D0 D1 CK Q0 Q1 Q1 VDD VDDH VSS", "D1 D2 CK Q1 Q2 VDD VDDH VSS",
                                   "D0 D1 CK Q0 Q1 RN VDD VDDH VSS", "CK VDD VDDH VSS"])
def test_bits_of_misported_cells_fail(ports):
    with pytest.raises(bench.BenchError, match="has the ports"):
        retention.bits("cell", ports.split())


def test_figure_names_of_a_bit_read_clearly():
    assert retention.SINGLE.prefix("dff_x1") == "dff_x1"
    assert BITS[1].prefix("dff2_x1") == "dff2_x1_bit1"
    assert retention.probes(BITS) == ["v(q0)", "v(store_master0)", "v(store_slave0)", "v(q1)", "v(store_master1)",
                                      "v(store_slave1)"]


def test_each_bit_stores_0_and_1_opposite_its_neighbour():
    assert retention.runs(BITS) == [{BITS[0]: 0, BITS[1]: 1}, {BITS[0]: 1, BITS[1]: 0}]
    assert retention.runs([retention.SINGLE]) == [{retention.SINGLE: 0}, {retention.SINGLE: 1}]


def test_probed_copy_of_two_bits_adds_the_storage_ports_of_each(tmp_path):
    device, slices = retention.probed_netlist(TWO, "dff2_x1", tmp_path / "probed.spice")
    assert device == ("xdut d0 d1 ck q0 q1 vdd vddh vss store_master0 store_slave0 store_master1 store_slave1 "
                      "dff2_x1")
    assert slices == BITS
    assert (".subckt dff2_x1 D0 D1 CK Q0 Q1 VDD VDDH VSS master0 slave0 master1 slave1"
            in (tmp_path / "probed.spice").read_text())


@pytest.mark.parametrize("net", ["master1", "slave1", "master0"])
def test_missing_storage_net_of_either_bit_fails(tmp_path, net):
    source = tmp_path / "cells.spice"
    source.write_text(TWO.read_text().replace(f" {net} ", " renamed "))
    with pytest.raises(bench.BenchError, match=f"storage net {net}$"):
        retention.probed_netlist(source, "dff2_x1", tmp_path / "probed.spice")


def test_stimulus_opposes_and_disturbs_each_bit_by_its_own_value(spec):
    lines = retention.stimulus(VDD, spec, {BITS[0]: 0, BITS[1]: 1})
    sources = {line.split()[0]: line for line in lines}
    assert sorted(sources) == ["imaster0", "imaster1", "islave0", "islave1", "vck", "vd0", "vd1"]
    assert sources["vd0"].startswith("vd0 d0 0 pwl(0.000000000000e+00 0 ")
    assert sources["vd1"].startswith(f"vd1 d1 0 pwl(0.000000000000e+00 {VDD:g} ")
    # a held 0 takes current in, a held 1 gives it out
    assert " -1e-09" in sources["imaster0"] and " -1e-09" not in sources["imaster1"]
    assert " -1e-09" not in sources["islave0"] and " -1e-09" in sources["islave1"]
    assert sources["imaster1"].startswith("imaster1 store_master1 0 ")


@pytest.mark.parametrize("share, holds", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("moved, kept", [(0, 1), (1, 0)])
def test_q_of_one_bit_past_the_mark_fails_that_bit_alone(spec, moved, kept, share, holds):
    stored = {BITS[0]: 1, BITS[1]: 0}
    given = two_bit_waves(spec, stored)
    bump(given, f"v(q{moved})", middle(spec, "master"), share * spec.within * VDD)
    assert retention.judge(given, VDD, spec, stored[BITS[moved]], BITS[moved])["master"][2] is holds
    assert retention.judge(given, VDD, spec, stored[BITS[kept]], BITS[kept])["master"] == (0.0, 0.0, True)


def test_probe_off_the_storage_net_of_bit_1_raises(spec):
    stored = {BITS[0]: 0, BITS[1]: 1}
    given = two_bit_waves(spec, stored)
    given["v(store_slave1)"] = given["v(store_slave1)"] + 0.501 * VDD
    assert retention.judge(given, VDD, spec, 0, BITS[0])["slave"][2] is True
    with pytest.raises(measure.MeasureError, match="slave1 net .* not the node that the latch stores"):
        retention.judge(given, VDD, spec, 1, BITS[1])


@pytest.mark.parametrize("failing", [(0, 0, "master"), (0, 1, "slave"), (1, 0, "slave"), (1, 1, "master"), None])
def test_two_bit_cell_holds_only_when_every_pause_of_every_bit_holds(monkeypatch, tmp_path, spec, failing):
    def written(context, spec, cell, stored, netlist, device):
        given = two_bit_waves(spec, stored)
        if failing:
            index, value, latch = failing
            if stored[BITS[index]] == value:
                bump(given, f"v(q{index})", middle(spec, latch), 0.1)
        return given

    monkeypatch.setattr(retention, "transient", written)
    printed = retention.figures(Written(tmp_path, {}, TWO), ["dff2_x1"], spec)
    names = [f"dff2_x1_bit{index}_{latch}_stored{value}_{kind}" for index in (0, 1) for latch in retention.LATCHES
             for value in (0, 1) for kind in ("q_uv", "droop_uv", "holds")]
    assert sorted(printed) == sorted([*names, "dff2_x1_bit0_holds", "dff2_x1_bit1_holds", "dff2_x1_holds"])
    assert printed["dff2_x1_holds"] == ("1" if failing is None else "0")
    for index in (0, 1):
        assert printed[f"dff2_x1_bit{index}_holds"] == ("0" if failing and failing[0] == index else "1")
    if failing:
        index, value, latch = failing
        assert printed[f"dff2_x1_bit{index}_{latch}_stored{value}_holds"] == "0"
        assert printed[f"dff2_x1_bit{index}_{latch}_stored{value}_q_uv"] == "100000"
        assert sum(value == "0" for name, value in printed.items() if name.endswith("_holds")) == 3


@pytest.mark.parametrize("text", ["time v(q0) v(store_master0) v(store_slave0) v(q1) v(store_master1) v(store_slave1)\n"
                                  "0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 x\n",
                                  "time v(q) v(store_master) v(store_slave)\n0 0 0 0\n1e-9 0 0 0\n",
                                  "time v(q0) v(store_master0) v(store_slave0)\n0 0 0 0\n1e-9 0 0 0\n"])
def test_garbled_or_short_waves_of_two_bits_fail(tmp_path, spec, text):
    with pytest.raises(measure.MeasureError):
        retention.figures(Written(tmp_path, {"tran.txt": text}, TWO), ["dff2_x1"], spec)


@pytest.mark.parametrize("netlist, holds", [("dff2_x1.spice", ("1", "1")), ("dff2_x1_bit1_feedback_open.spice", ("1", "0"))])
def test_intact_bits_hold_and_opened_master_of_bit_1_does_not(tmp_path, config, typical, spec, netlist, holds):
    # as for dff_x1, with a 4 ns step, which took about a third off the two runs
    short = dataclasses.replace(spec, length=4e-6, disturb_start=0.5e-6, disturb_length=3e-6, max_step=4e-9)
    context = bench.from_config(config.path, typical.name, [CASE / netlist], tmp_path)
    printed = retention.figures(context, ["dff2_x1"], short)
    assert (printed["dff2_x1_bit0_holds"], printed["dff2_x1_bit1_holds"]) == holds
    assert printed["dff2_x1_holds"] == str(int(holds == ("1", "1")))
    if holds[1] == "0":
        assert printed["dff2_x1_bit1_master_stored0_holds"] == printed["dff2_x1_bit1_master_stored1_holds"] == "0"
    assert all(float(printed[f"dff2_x1_bit0_{latch}_stored{stored}_droop_uv"]) < 1000
               for latch in retention.LATCHES for stored in (0, 1))
