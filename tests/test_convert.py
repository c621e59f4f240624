import copy
import dataclasses
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scolt import bench, cells, characterise, convert, convert_check, kit_compare, libwrite, measure, spice, verilog

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "convert"
TYPICAL_LIB = ROOT / "lib" / "scolt_typ_1p20V_3p30V_25C.lib"


def close(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def spec():
    return convert.edges()


@pytest.fixture
def context(tmp_path):
    return bench.Context(CASE / "header.spice", CASE / "switch_converter.spice", tmp_path, tmp_path, "hand", 1.2, 3.3, 25.0)


class Written:
    """A context whose run writes the given files in place of ngspice."""

    def __init__(self, folder, files, vdd=1.2, vddh=3.3):
        self.folder, self.files, self.vdd, self.vddh, self.corner = Path(folder), files, vdd, vddh, "written"

    def run(self, name, title, lines, control):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file, text in self.files.items():
            (folder / file).write_text(text)
        return folder


def ramp(time, start, length, low, high):
    return np.interp(time, [start, start + length], [low, high])


def waves(spec, out_delay=(100e-12, 100e-12), out_ramp=50e-12, vdd=1.2, vddh=3.3):
    """An input edge each way and an output that follows each after out_delay, with no supply current."""
    first, second, end = spec.times()
    time = np.linspace(0, end, 200001)
    half = spec.ramp / 2
    a = ramp(time, first - half, spec.ramp, 0, vdd) - ramp(time, second - half, spec.ramp, 0, vdd)
    x = ramp(time, first + out_delay[0] - out_ramp / 2, out_ramp, 0, vddh) - ramp(time, second + out_delay[1] - out_ramp / 2, out_ramp, 0, vddh)
    zero = np.zeros_like(time)
    return {"time": time, "v(a)": a, "v(x)": x, "i(vvdd)": zero.copy(), "i(vvddh)": zero.copy(), "i(va)": zero.copy()}


# the flip mark
@pytest.mark.parametrize("delay, flips", [(4.99e-9, 1), (5.01e-9, 0)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_flip_mark_just_inside_and_past_its_limit(spec, edge, delay, flips):
    ramp_length = 10e-12
    # the far level lies 0.4 of a ramp past the ramp's middle on either edge
    moved = delay - 0.4 * ramp_length
    given = (moved, 100e-12) if edge == "rise" else (100e-12, moved)
    found = convert.edge_figures(waves(spec, given, ramp_length), Written(".", {}), spec)
    assert found["flips"] == flips


def test_output_stuck_high_never_flips(spec):
    found = waves(spec)
    found["v(x)"] = np.full_like(found["time"], 3.3)
    figures = convert.edge_figures(found, Written(".", {}), spec)
    assert figures["flips"] == 0 and figures["delay_rise"] is None and figures["delay_fall"] is None


def test_input_that_never_moves_fails(spec):
    found = waves(spec)
    found["v(a)"] = np.zeros_like(found["time"])
    with pytest.raises(measure.MeasureError, match="input crosses"):
        convert.edge_figures(found, Written(".", {}), spec)


def test_energy_by_supply_and_edge_from_known_charges(spec):
    found = waves(spec)
    time = found["time"]
    (rise_start, _), (fall_start, _) = spec.windows()
    # 1 mA for 100 ps from VDDH on the rise, 0.5 mA for 100 ps from VDD on the fall, over a steady 1 uA
    found["i(vvddh)"] = -(1e-6 + 1e-3 * ((time > rise_start + 1e-9) & (time < rise_start + 1.1e-9)))
    found["i(vvdd)"] = -(1e-6 + 0.5e-3 * ((time > fall_start + 1e-9) & (time < fall_start + 1.1e-9)))
    figures = convert.edge_figures(found, Written(".", {}), spec)
    assert figures["energy_vddh_rise"] == close(3.3 * 1e-13, 1e-3)
    assert abs(figures["energy_vddh_fall"]) < 1e-18
    assert figures["energy_vdd_fall"] == close(1.2 * 0.5e-13, 1e-3)
    assert abs(figures["energy_vdd_rise"]) < 1e-18


def test_input_capacitance_is_charge_over_swing_on_both_edges(spec):
    found = waves(spec)
    time = found["time"]
    (rise_start, _), (fall_start, _) = spec.windows()
    # 6 fC into A on the rise and 3.6 fC out of it on the fall
    found["i(va)"] = -(6e-6 * ((time > rise_start + 1e-9) & (time < rise_start + 2e-9))
                       - 3.6e-6 * ((time > fall_start + 1e-9) & (time < fall_start + 2e-9)))
    figures = convert.edge_figures(found, Written(".", {}), spec)
    assert figures["capacitance_rise"] == close(5e-15, 1e-3)
    assert figures["capacitance_fall"] == close(3e-15, 1e-3)


# hand calculation on ideal switches
def test_switch_converter_energy_standby_and_capacitance_by_hand(context, spec):
    context.init = spice.spiceinit(context.folder / "spice")
    printed = convert.figures(context, ["lsup_x1"], spec)
    load = spec.load * 3.3 ** 2
    assert float(printed["lsup_evddh_rise_fj"]) == close(load * 1e15, 0.01)
    assert abs(float(printed["lsup_evddh_fall_fj"])) < 0.01
    assert abs(float(printed["lsup_evdd_rise_fj"])) < 0.01 and abs(float(printed["lsup_evdd_fall_fj"])) < 0.01
    assert float(printed["lsup_cin_ff"]) == close(5.0, 0.01)
    assert float(printed["lsup_ivddh_low_na"]) == close(10.0, 0.001)
    assert float(printed["lsup_ivddh_high_na"]) == close(10.0, 0.001)
    assert float(printed["lsup_ivdd_low_na"]) == close(1.0, 0.001)
    # 10 kohm into 10 fF: the middle is reached after R C ln 2
    assert float(printed["lsup_tplh_ps"]) == close(100 * math.log(2), 0.02)
    assert float(printed["lsup_tphl_ps"]) == close(100 * math.log(2), 0.02)
    assert printed["lsup_flips"] == "1"


# garbled and missing inputs
def test_missing_waves_fail(tmp_path, spec):
    with pytest.raises(measure.MeasureError, match="was not written"):
        convert.transient(Written(tmp_path, {}), spec, "lsup_x1", "xdut a x vdd vddh vss lsup_x1")


def test_garbled_waves_fail(tmp_path, spec):
    text = "time v(a) v(x) i(vvdd) i(vvddh) i(va)\n0 0 0 0 0 0\n1e-9 0.1 0 0 0 oops\n"
    with pytest.raises(measure.MeasureError, match="cannot read"):
        convert.transient(Written(tmp_path, {"tran.txt": text}), spec, "lsup_x1", "xdut a x vdd vddh vss lsup_x1")


def test_standby_with_a_missing_print_fails(tmp_path, spec):
    log = "ivdd_low = 1e-12\nivddh_low = 1e-12\nivdd_high = 1e-12\n"
    with pytest.raises(measure.MeasureError, match="ivddh_high 0 times"):
        convert.standby(Written(tmp_path, {"ngspice.log": log}), spec, "lsup_x1", "xdut a x vdd vddh vss lsup_x1")


def test_standby_reads_each_supply_and_state(tmp_path, spec):
    log = "ivdd_low = 1e-12\nivddh_low = 2e-12\nivdd_high = 3e-12\nivddh_high = 4e-12\n"
    found = convert.standby(Written(tmp_path, {"ngspice.log": log}), spec, "lsup_x1", "xdut a x vdd vddh vss lsup_x1")
    assert found == {("vdd", "low"): 1e-12, ("vddh", "low"): 2e-12, ("vdd", "high"): 3e-12, ("vddh", "high"): 4e-12}


def test_instance_follows_the_netlist_port_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lsup_x1 VSS VDDH VDD X A\n.ends\n")
    assert convert.instance(netlist, "lsup_x1") == "xdut vss vddh vdd x a lsup_x1"


@pytest.mark.parametrize("netlist, cell, says", [("wrong_ports.spice", "lsdcvs_x1", "no .subckt lsdcvs_x1"),
                                                 ("wrong_ports.spice", "lsup_x1", "not A X VDD VDDH VSS"),
                                                 ("no_such.spice", "lsup_x1", "cannot read")])
def test_instance_of_a_missing_or_misported_cell_fails(netlist, cell, says):
    with pytest.raises(bench.BenchError, match=says):
        convert.instance(CASE / netlist, cell)


@pytest.mark.parametrize("old, new, says", [("[convert]", "[other]", "'convert'"),
                                            ("flip_low = 10", "flip_low = 95", "flip levels"),
                                            ("within_ns = 5", "within_ns = 10", "within_ns"),
                                            ("spacing_ns = 10", "spacing_ns = \"long\"", "ValueError")])
def test_garbled_settings_fail(tmp_path, old, new, says):
    text = (ROOT / "characterisation.toml").read_text()
    assert old in text
    path = tmp_path / "characterisation.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bench.BenchError, match=says):
        convert.edges(path)


# the signoff environment
def environment(tmp_path):
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SPICE_USERINIT_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ",
            "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "3.3", "SIGNOFF_TEMP": "25"}


def test_context_from_the_signoff_environment(tmp_path):
    context = bench.from_signoff(environment(tmp_path))
    assert (context.vdd, context.vddh, context.temp, context.netlist) == (1.2, 3.3, 25.0, tmp_path / "cells.spice")


@pytest.mark.parametrize("key, value, says", [("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
                                              ("SIGNOFF_VDDH", None, "SIGNOFF_VDDH is not set"),
                                              ("SIGNOFF_VDD", "1.2V", "no number"), ("SIGNOFF_TEMP", "nan", "not finite")])
def test_missing_or_garbled_environment_fails(tmp_path, key, value, says):
    given = environment(tmp_path)
    if value is None:
        del given[key]
    else:
        given[key] = value
    with pytest.raises(bench.BenchError, match=says):
        bench.from_signoff(given)


def test_main_exits_1_outside_signoff_without_a_configuration(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main(convert.figures, "convert", ["lsup_x1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unmeasured_figure_prints_failed():
    assert bench.figure(None) == "failed" and bench.figure(math.nan) == "failed" and bench.figure(2.5e-10, 1e12) == "250"


# script entries
def run_script(name, tmp_path):
    arguments = ["--config", str(ROOT / "signoff" / "central.toml"), "--corner", "typ_1p20V_3p30V_25C",
                 "--netlist", str(CASE / "switch_converter.spice"), "--out", str(tmp_path), "lsup_x1"]
    done = subprocess.run([sys.executable, str(ROOT / "scolt" / name), *arguments], cwd=ROOT, text=True, capture_output=True,
                          env=dict(os.environ, PDK=spice.KIT))
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.strip().split("\n"))


def test_convert_script_prints_the_switch_converter_figures(tmp_path):
    printed = run_script("convert.py", tmp_path)
    assert float(printed["lsup_tplh_ps"]) == close(100 * math.log(2), 0.02)
    assert float(printed["lsup_tphl_ps"]) == close(100 * math.log(2), 0.02)
    assert float(printed["lsup_evddh_rise_fj"]) == close(10 * 3.3 ** 2, 0.01)
    assert float(printed["lsup_cin_ff"]) == close(5.0, 0.01)
    assert float(printed["lsup_ivddh_low_na"]) == close(10.0, 0.001)
    assert printed["lsup_flips"] == "1"


def test_kit_compare_script_prints_the_switch_converter_over_the_kit(tmp_path):
    printed = run_script("kit_compare.py", tmp_path)
    figures = {name: float(value) for name, value in printed.items()}
    assert min(figures.values()) > 0
    kit_delay = (figures["kit_tplh_ps"] + figures["kit_tphl_ps"]) / 2
    assert figures["lsup_delay_vs_kit"] * kit_delay == close(100 * math.log(2), 0.02)
    assert figures["lsup_energy_vs_kit"] * figures["kit_energy_fj"] == close(10 * 3.3 ** 2, 0.01)
    assert figures["lsup_cin_vs_kit"] * figures["kit_cin_ff"] == close(5.0, 0.01)


# kit_compare
def test_kit_instance_puts_its_pins_on_the_bench_nodes():
    assert kit_compare.kit_instance(CASE / "level_up_reordered.spi") == "xdut a x vss vddh vdd sg13g2_LevelUp"


def test_kit_instance_of_the_kit_netlist():
    assert kit_compare.kit_instance(kit_compare.kit_netlist()) == "xdut vdd vddh vss a x sg13g2_LevelUp"


def test_missing_kit_netlist_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(bench.BenchError, match="missing"):
        kit_compare.kit_netlist()


def test_kit_netlist_without_the_converter_fails():
    with pytest.raises(bench.BenchError, match="no .subckt sg13g2_LevelUp"):
        kit_compare.kit_instance(CASE / "wrong_ports.spice")


def test_ratios_by_hand():
    ours = {"delay_rise": 100e-12, "delay_fall": 300e-12, **{f"energy_{s}_{e}": 1e-15 for s in ("vdd", "vddh") for e in ("rise", "fall")}}
    kit = {"delay_rise": 400e-12, "delay_fall": 400e-12, **{f"energy_{s}_{e}": 2e-15 for s in ("vdd", "vddh") for e in ("rise", "fall")}}
    assert kit_compare.ratio(kit_compare.mean_delay(ours), kit_compare.mean_delay(kit)) == close(0.5)
    assert kit_compare.ratio(kit_compare.cycle_energy(ours), kit_compare.cycle_energy(kit)) == close(0.5)
    assert kit_compare.ratio(kit_compare.mean_delay(kit), kit_compare.mean_delay(ours)) == close(2.0)


def test_ratio_over_a_missing_or_zero_kit_figure_is_unmeasured():
    assert kit_compare.mean_delay({"delay_rise": None, "delay_fall": 1e-10}) is None
    assert kit_compare.ratio(1.0, None) is None and kit_compare.ratio(1.0, 0.0) is None and kit_compare.ratio(None, 1.0) is None


# convert_check
@pytest.mark.parametrize("measured, fails", [(1.0199e-10, False), (1.0201e-10, True), (0.9801e-10, False), (0.9799e-10, True)])
def test_comparison_just_inside_and_past_its_tolerance(measured, fails):
    _, failed = convert_check.compare({"delay_rise": (measured, 1e-10)}, floors={"delay": 0.0})
    assert bool(failed) == fails


# each pair lies about 10 % apart, past the tolerance, so only the floor can let it pass
@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)], ids=["inside", "past"])
@pytest.mark.parametrize("name, floor", [("delay_rise", 1e-12), ("energy_vdd_rise", 1e-16), ("standby_vddh_low", 1e-15)],
                         ids=["delay", "energy", "standby"])
def test_comparison_just_inside_and_past_each_floor(name, floor, share, fails):
    reference = 10 * floor
    for measured in (reference + share * floor, reference - share * floor):
        _, failed = convert_check.compare({name: (measured, reference)})
        assert failed == ([name] if fails else []), measured


def test_comparison_with_a_missing_side_fails():
    _, failed = convert_check.compare({"delay_rise": (None, 1e-10), "delay_fall": (1e-10, 0.0)})
    assert failed == ["delay_rise", "delay_fall"]


def test_liberty_point_of_the_committed_typical_library(spec):
    found = convert_check.liberty_point(TYPICAL_LIB, "lsup_x1", spec)
    library = verilog.read(TYPICAL_LIB)
    cell = next(group for group in library.get_groups("cell") if verilog._text(group.args[0]) == "lsup_x1")
    timing = cell.get_groups("pin")[-1].get_groups("timing")[0]
    templates = {verilog._text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    table = timing.get_groups("cell_fall")[0]
    expected = verilog.interpolate(table, templates[verilog._text(table.args[0])], 0.05, 0.01) * 1e-9
    assert found["delay_fall"] == close(expected)
    assert found["delay_fall"] > 2 * found["delay_rise"]
    assert found["energy_vddh_fall"] > found["energy_vddh_rise"] > 5 * found["energy_vdd_fall"] > 0


def test_liberty_point_of_a_cell_that_is_not_there_fails(spec):
    with pytest.raises(convert_check.CheckError, match="0 cells named nocell_x1"):
        convert_check.liberty_point(TYPICAL_LIB, "nocell_x1", spec)


def test_garbled_liberty_fails(tmp_path, spec):
    path = tmp_path / "garbled.lib"
    path.write_text(TYPICAL_LIB.read_text()[:3000])
    with pytest.raises(verilog.VerilogError, match="no readable Liberty"):
        convert_check.liberty_point(path, "lsup_x1", spec)


def test_input_capacitance_ratio_of_the_two_converters(monkeypatch, tmp_path, spec):
    figures = {"delay_rise": 1e-10, "delay_fall": 1e-10, "slew_rise": 1e-10, "slew_fall": 1e-10, "flips": 1,
               **{f"energy_{s}_{e}": 1e-15 for s in ("vdd", "vddh") for e in ("rise", "fall")}}
    given = {"lsup_x1": 14e-15, "lsdcvs_x1": 10e-15}
    monkeypatch.setattr(convert, "instance", lambda netlist, cell: cell)
    monkeypatch.setattr(convert, "transient", lambda context, spec, name, device: device)
    monkeypatch.setattr(convert, "edge_figures", lambda waves, context, spec: figures | {
        "capacitance_rise": given[waves], "capacitance_fall": given[waves]})
    monkeypatch.setattr(convert, "standby", lambda context, spec, name, device: {})
    context = Written(tmp_path, {})
    context.netlist = None
    assert convert.figures(context, ["lsdcvs_x1", "lsup_x1"], spec)["cin_lsup_over_lsdcvs"] == "1.4"
    assert "cin_lsup_over_lsdcvs" not in convert.figures(context, ["lsup_x1"], spec)


def test_settings_of_the_converter_benches(spec):
    assert (spec.slew, spec.load, spec.within, spec.spacing) == (close(50e-12), close(10e-15), close(5e-9), close(10e-9))
    assert (spec.high, spec.low, spec.input, spec.output) == (close(0.9), close(0.1), close(0.5), close(0.5))
    assert spec.ramp == close(50e-12 / 0.6)


def test_main_with_a_configuration_but_no_netlist_fails(capsys):
    assert bench.main(convert.figures, "convert", ["--config", "signoff/central.toml", "--corner", "typ", "lsup_x1"]) == 1
    assert "--config needs --corner and --netlist" in capsys.readouterr().err


def test_check_takes_the_load_off_the_rising_vddh_energy_only(monkeypatch, tmp_path, spec):
    energies = {f"energy_{s}_{e}": 1e-13 for s in ("vdd", "vddh") for e in ("rise", "fall")}
    load = spec.load * 3.3 ** 2
    bench_figures = {"delay_rise": 1e-10, "delay_fall": 3e-10, **energies, "energy_vddh_rise": 1e-13 + load}
    states = {(supply, level): 1e-12 for supply, level in convert_check.STATES}
    monkeypatch.setattr(convert, "instance", lambda netlist, cell: cell)
    monkeypatch.setattr(convert, "transient", lambda *arguments: None)
    monkeypatch.setattr(convert, "edge_figures", lambda *arguments: bench_figures)
    monkeypatch.setattr(convert, "standby", lambda *arguments: states)
    monkeypatch.setattr(convert_check, "plain_standby", lambda *arguments: states)
    monkeypatch.setattr(convert_check, "liberty_point", lambda *arguments: {"delay_rise": 1e-10, "delay_fall": 3e-10, **energies})
    context = Written(tmp_path, {})
    context.netlist = None
    lines, failed = convert_check.check(context, "lsup_x1", None, None, spec)
    assert failed == [] and len(lines) == 10
    monkeypatch.setattr(convert_check, "liberty_point", lambda *arguments: {"delay_rise": 3e-10, "delay_fall": 1e-10, **energies})
    assert convert_check.check(context, "lsup_x1", None, None, spec)[1] == ["delay_rise", "delay_fall"]


@pytest.fixture(scope="module")
def switch_shifter(config, typical, tmp_path_factory):
    """tests/cases/convert_check/switch_shifter.spice characterised as lsup_x1, with lsup_x1's cell.toml, at the
    typical corner on the two by two grid. Its switches turn at 0.6 V, half of VDD there, so its delay does not depend
    on the slew and grows in step with the load, and a bilinear read of its tables is close at the bench's point."""
    folder = tmp_path_factory.mktemp("switch_shifter")
    for part in ("cells/lsup_x1", "extracted", "netlist", "lef"):
        (folder / part).mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "lsup_x1" / "cell.toml", folder / "cells" / "lsup_x1")
    shutil.copy(ROOT / "tests" / "cases" / "convert_check" / "switch_shifter.spice", folder / "extracted" / "lsup_x1.spice")
    (folder / "netlist" / "lsup_x1.spice").write_text(".subckt lsup_x1 A X VDD VDDH VSS\n*.PININFO A:I X:O VDD:B VDDH:B VSS:B\n.ends\n")
    (folder / "lef" / "lsup_x1.lef").write_text("MACRO lsup_x1\n  SIZE 2.880 BY 10.920 ;\nEND lsup_x1\n")
    cell = cells.Cell("lsup_x1", folder, root=folder)
    settings = characterise.Settings(ROOT / "tests" / "cases" / "characterisation_small.toml")
    jobs, assemble = characterise.plan(cell, typical, config, settings, folder / "runs")
    results, _ = characterise.run_jobs(jobs, 2, spice.spiceinit(folder / "spice"))
    return assemble(results), settings, folder


@pytest.mark.parametrize("scale, status", [(1.0, 0), (1.03, 1)])
def test_main_fails_when_a_liberty_delay_lies_past_the_tolerance(switch_shifter, typical, tmp_path, capsys, scale, status):
    data, settings, folder = switch_shifter
    data = copy.deepcopy(data)
    arc, = data["outputs"]["X"]["arcs"]
    arc["cell_rise"] = (np.array(arc["cell_rise"]) * scale).tolist()
    library = tmp_path / "switch_shifter.lib"
    library.write_text(libwrite.library(typical, [data], settings))
    arguments = ["--config", str(ROOT / "signoff" / "central.toml"), "--corner", typical.name, "--cell", "lsup_x1",
                 "--lib", str(library), "--deck", str(ROOT / "tests" / "cases" / "convert_check" / "lsup_x1_standby.sp"),
                 "--extracted", str(folder / "extracted" / "lsup_x1.spice"), "--out", str(tmp_path / "bench")]
    assert convert_check.main(arguments) == status
    out, err = capsys.readouterr()
    delay = next(line for line in out.splitlines() if line.startswith("delay_rise: "))
    assert float(delay.split(", ")[2].rstrip("%")) == pytest.approx(100 / scale - 100, abs=0.5)
    assert err == ("convert_check: delay_rise differ by more than 2% and their floor\n" if status else "")


@pytest.mark.xfail(strict=True, reason="the converters share hv gate area on A, not input capacitance (pending row "
                                       "bench:convert_equal_input_capacitance)")
@pytest.mark.parametrize("corner", ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C"])
def test_converters_have_equal_input_capacitance(corner):
    library = verilog.read(ROOT / "lib" / f"scolt_{corner}.lib")
    found = {}
    for group in library.get_groups("cell"):
        name = verilog._text(group.args[0])
        if name in ("lsup_x1", "lsdcvs_x1"):
            pin = next(pin for pin in group.get_groups("pin") if verilog._text(pin.args[0]) == "A")
            found[name] = float(pin["capacitance"])
    assert len(found) == 2
    assert found["lsup_x1"] == pytest.approx(found["lsdcvs_x1"], rel=0.02)
