import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scolt import bench, flop_clock, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flop_clock"
SETTINGS = ROOT / "characterisation.toml"


def close(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def spec():
    return flop_clock.settings()


class Written:
    """A context whose run writes the given files in place of ngspice."""

    def __init__(self, folder, files, netlist=None):
        self.folder, self.files, self.netlist = Path(folder), files, netlist
        self.vdd, self.vddh, self.corner = 1.2, 3.3, "written"

    def run(self, name, title, lines, control):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file, text in self.files.items():
            (folder / file).write_text(text)
        return folder


def waves(spec, low=1e-9, high=3e-9, rise_charge=2e-15, fall_charge=1e-15, clock_charge=1.5e-15):
    """Clock cycles in which VDD carries a steady current in each clock phase and a pulse of known charge just
    after each edge, and the clock source a pulse just after each rising edge."""
    time = np.linspace(0, spec.end, 400001)
    drawn = np.full_like(time, low)
    clock = np.zeros_like(time)
    width = 100e-12
    for cycle in range(spec.cycles):
        rise = spec.rise(cycle)
        fall = rise + spec.period / 2
        drawn[(time >= rise) & (time < fall)] = high
        drawn += rise_charge / width * ((time > rise) & (time < rise + width))
        drawn += fall_charge / width * ((time > fall) & (time < fall + width))
        clock += clock_charge / width * ((time > rise) & (time < rise + width))
    return {"time": time, "i(vvdd)": -drawn, "i(vck)": -clock}


# energy of one cycle
def test_energy_takes_off_the_leakage_of_each_phase(spec):
    found = flop_clock.cycle_energy(waves(spec), 1.2, spec)
    assert found["supply"] == close(1.2 * 3e-15, 1e-3)
    assert found["clock"] == close(1.2 * 1.5e-15, 1e-3)
    assert found["leakage"] == close(1.2 * (1e-9 + 3e-9) * spec.period / 2, 1e-3)
    assert found["total"] == close(1.2 * 4.5e-15, 1e-3)


@pytest.mark.parametrize("low, high", [(1e-9, 5e-9), (5e-9, 1e-9)])
def test_energy_is_the_same_whichever_phase_leaks_more(spec, low, high):
    found = flop_clock.cycle_energy(waves(spec, low, high), 1.2, spec)
    assert found["supply"] == close(1.2 * 3e-15, 1e-3)
    assert found["leakage"] == close(1.2 * 6e-9 * spec.period / 2, 1e-3)


def test_clock_charge_on_the_falling_edge_is_not_counted(spec):
    given = waves(spec)
    time = given["time"]
    for cycle in range(spec.cycles):
        fall = spec.rise(cycle) + spec.period / 2
        given["i(vck)"] = given["i(vck)"] + 1.5e-15 / 100e-12 * ((time > fall) & (time < fall + 100e-12))
    assert flop_clock.cycle_energy(given, 1.2, spec)["clock"] == close(1.2 * 1.5e-15, 1e-3)


# hand calculation on ideal switches
def test_switch_flops_by_hand(tmp_path, spec):
    context = bench.Context(CASE / "header.spice", CASE / "switch_flops.spice", tmp_path, spice.spiceinit(tmp_path / "spice"),
                            "hand", 1.2, 3.3, 25.0)
    printed = flop_clock.figures(context, ["dff_x1", "dff2_x1"], spec)
    energy = {"dff_x1_d0_fj": 5 * 1.44, "dff_x1_d1_fj": 6 * 1.44, "kit_d0_fj": 12 * 1.44, "kit_d1_fj": 10 * 1.44,
              "dff2_x1_d0_fj": 9 * 1.44, "dff2_x1_d1_fj": 10 * 1.44, "dff2_x1_bit_d0_fj": 4.5 * 1.44,
              "dff2_x1_bit_d1_fj": 5 * 1.44, "dff2_x1_bit_mean_fj": 4.75 * 1.44}
    for name, expected in energy.items():
        assert float(printed[name]) == close(expected, 0.01), name
    assert float(printed["dff_x1_d0_ck_pin_fj"]) == close(2 * 1.44, 0.01)
    assert float(printed["kit_d1_ck_pin_fj"]) == close(4 * 1.44, 0.01)
    assert float(printed["dff_x1_d0_leakage_fj"]) == close(1.2 * 100e-9 * spec.period * 1e15, 0.01)
    assert float(printed["dff_x1_mean_fj"]) == close(5.5 * 1.44, 0.01)
    assert float(printed["dff_x1_d0_vs_kit"]) == close(5 / 12, 0.01)
    assert float(printed["dff_x1_d1_vs_kit"]) == close(0.6, 0.01)
    assert float(printed["dff_x1_mean_vs_kit"]) == close(0.5, 0.01)
    assert float(printed["dff_x1_vs_kit"]) == close(0.6, 0.01)
    assert float(printed["dff2_x1_d1_ck_pin_fj"]) == close(3 * 1.44, 0.01)
    assert float(printed["dff2_x1_vs_kit"]) == close(1.0, 0.01)
    # per bit, the greater ratio is D high's against the kit and D low's against dff_x1
    assert float(printed["dff2_x1_bit_vs_kit"]) == close(0.5, 0.01)
    assert float(printed["dff2_x1_bit_vs_dff_x1"]) == close(0.9, 0.01)
    assert not [name for name in printed if name.startswith("dff_x1_bit")]


def test_script_prints_the_switch_flop_figures(tmp_path):
    arguments = ["--config", str(ROOT / "signoff" / "central.toml"), "--corner", "typ_1p20V_3p30V_25C",
                 "--netlist", str(CASE / "switch_flops.spice"), "--out", str(tmp_path), "dff_x1"]
    done = subprocess.run([sys.executable, str(ROOT / "scolt" / "flop_clock.py"), *arguments], cwd=ROOT, text=True,
                          capture_output=True, env=dict(os.environ, PDK=spice.KIT))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["dff_x1_d0_fj"]) == close(5 * 1.44, 0.01)
    assert float(printed["kit_d1_fj"]) == close(10 * 1.44, 0.01)
    assert float(printed["dff_x1_vs_kit"]) == close(0.6, 0.01)
    assert not [name for name in printed if "_bit" in name]


# the ratio that the stretch row judges
@pytest.mark.parametrize("ours, expected", [({0: 3.0, 1: 2.0}, 0.3), ({0: 2.0, 1: 3.0}, 0.3)])
def test_greatest_ratio_in_either_order(ours, expected):
    assert flop_clock.greatest_ratio(ours, {0: 10.0, 1: 10.0}) == close(expected)


def test_greatest_ratio_is_over_levels_not_energies():
    assert flop_clock.greatest_ratio({0: 3.0, 1: 2.0}, {0: 10.0, 1: 4.0}) == close(0.5)
    assert flop_clock.greatest_ratio({0: 2.0, 1: 3.0}, {0: 4.0, 1: 10.0}) == close(0.5)


@pytest.mark.parametrize("ours, kit", [({0: 1.0, 1: None}, {0: 1.0, 1: 1.0}), ({0: 1.0, 1: 1.0}, {0: 1.0, 1: 0.0}),
                                       ({0: 1.0, 1: 1.0}, {0: 1.0, 1: float("nan")}), ({0: 1.0}, {0: 1.0, 1: 1.0})])
def test_ratio_with_a_missing_or_zero_figure_is_unmeasured(ours, kit):
    assert flop_clock.greatest_ratio(ours, kit) is None


# per bit
def test_energy_per_bit_is_the_cell_energy_over_its_bits():
    assert flop_clock.per_bit({0: 6.0, 1: 9.0}, 2) == {0: close(3.0), 1: close(4.5)}
    assert flop_clock.per_bit({0: 6.0, 1: 9.0}, 3) == {0: close(2.0), 1: close(3.0)}
    assert flop_clock.per_bit({0: 6.0, 1: 9.0}, 1) == {0: close(6.0), 1: close(9.0)}


def given_energies(monkeypatch, table):
    """Run figures on energies by hand: table is {cell: (D low, D high)} in femtojoules."""
    monkeypatch.setattr(flop_clock, "transient", lambda context, spec, name, device, level, outputs: (name, level))
    monkeypatch.setattr(flop_clock, "cycle_energy", lambda key, vdd, spec: dict(
        total=table[key[0]][key[1]] * 1e-15, supply=table[key[0]][key[1]] * 1e-15, clock=0.0, leakage=0.0))


@pytest.mark.parametrize("two, kit, single, vs_kit, vs_single", [
    ((8.0, 6.0), (10.0, 10.0), (5.0, 5.0), 0.4, 0.8), ((6.0, 8.0), (10.0, 10.0), (5.0, 5.0), 0.4, 0.8),
    ((8.0, 6.0), (10.0, 5.0), (8.0, 4.0), 0.6, 0.75), ((6.0, 8.0), (5.0, 10.0), (4.0, 8.0), 0.6, 0.75)])
def test_per_bit_ratios_take_the_greater_level_in_either_order(monkeypatch, tmp_path, spec, two, kit, single, vs_kit,
                                                                vs_single):
    given_energies(monkeypatch, {"dff2_x1": two, "sg13g2_dfrbp_1": kit, "dff_x1": single})
    printed = flop_clock.figures(Written(tmp_path, {}, CASE / "switch_flops.spice"), ["dff_x1", "dff2_x1"], spec)
    assert [float(printed[f"dff2_x1_bit_d{level}_fj"]) for level in (0, 1)] == [close(two[0] / 2), close(two[1] / 2)]
    assert float(printed["dff2_x1_bit_mean_fj"]) == close(sum(two) / 4)
    assert float(printed["dff2_x1_bit_vs_kit"]) == close(vs_kit)
    assert float(printed["dff2_x1_bit_vs_dff_x1"]) == close(vs_single)
    assert float(printed["dff2_x1_vs_kit"]) == close(2 * vs_kit)
    assert [float(printed[f"dff2_x1_d{level}_fj"]) for level in (0, 1)] == [close(two[0]), close(two[1])]


def test_per_bit_figures_without_a_single_bit_cell(monkeypatch, tmp_path, spec):
    given_energies(monkeypatch, {"dff2_x1": (8.0, 6.0), "sg13g2_dfrbp_1": (10.0, 10.0)})
    printed = flop_clock.figures(Written(tmp_path, {}, CASE / "switch_flops.spice"), ["dff2_x1"], spec)
    assert float(printed["dff2_x1_bit_vs_kit"]) == close(0.4)
    assert not [name for name in printed if "_bit_vs_dff" in name]


def test_per_bit_ratio_with_a_zero_reference_is_unmeasured(monkeypatch, tmp_path, spec):
    given_energies(monkeypatch, {"dff2_x1": (8.0, 6.0), "sg13g2_dfrbp_1": (10.0, 10.0), "dff_x1": (5.0, 0.0)})
    printed = flop_clock.figures(Written(tmp_path, {}, CASE / "switch_flops.spice"), ["dff_x1", "dff2_x1"], spec)
    assert printed["dff2_x1_bit_vs_dff_x1"] == "failed"


def test_each_output_of_two_bits_is_loaded_and_both_d_are_held(tmp_path, spec):
    decks = {}

    class Kept(Written):
        def run(self, name, title, lines, control):
            decks[name] = lines
            return super().run(name, title, lines, control)

    with pytest.raises(measure.MeasureError):
        flop_clock.figures(Kept(tmp_path, {}, CASE / "switch_flops.spice"), ["dff2_x1"], spec)
    lines = decks["dff2_x1_d0"]
    assert "xdut d d ck q0 q1 vdd vddh vss dff2_x1" in lines
    assert [line for line in lines if line.startswith("cload")] == ["cload0 q0 0 1.000000e-14", "cload1 q1 0 1.000000e-14"]
    assert [line for line in lines if line.startswith("vd ")] == ["vd d 0 0"]


# pins
def test_instance_puts_each_pin_on_its_node():
    path = CASE / "switch_flops.spice"
    assert flop_clock.instance(path, "dff_x1") == ("xdut d ck q vdd vddh vss dff_x1", ["q"])
    assert flop_clock.instance(path, "sg13g2_dfrbp_1") == ("xdut q qn ck d vdd vdd vss sg13g2_dfrbp_1", ["q"])
    assert flop_clock.instance(path, "dff2_x1") == ("xdut d d ck q0 q1 vdd vddh vss dff2_x1", ["q0", "q1"])


def test_bits_follow_the_pins_in_any_order(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt dff3_x1 Q2 VSS D1 Q0 D2 CK Q1 D0 VDD\n.ends\n")
    assert flop_clock.instance(path, "dff3_x1") == ("xdut q2 vss d q0 d ck q1 d vdd dff3_x1", ["q0", "q1", "q2"])


@pytest.mark.parametrize("text, says", [(".subckt dff_x1 D CK Q SE VDD VSS\n.ends\n", "SE"),
                                        (".subckt dff_x1 D Q VDD VSS\n.ends\n", "not one each"),
                                        (".subckt dff_x1 D CK CLK Q VDD VSS\n.ends\n", "not one each"),
                                        (".subckt inv_x1 A Y VDD VSS\n.ends\n", "0 .subckt dff_x1"),
                                        (".subckt dff_x1 D CK Q VDD VSS\n.ends\n.subckt dff_x1 D CK Q VDD VSS\n.ends\n",
                                         "2 .subckt dff_x1"),
                                        (".subckt dff_x1 D0 D1 CK Q0 VDD VSS\n.ends\n", "not one each"),
                                        (".subckt dff_x1 D0 D2 CK Q0 Q2 VDD VSS\n.ends\n", "not one each"),
                                        (".subckt dff_x1 D D0 CK Q Q0 VDD VSS\n.ends\n", "not one each"),
                                        (".subckt dff_x1 D0 D1 CK Q0 Q1 VDD\n.ends\n", "not one each"),
                                        (".subckt dff_x1 D0 D1 CK Q0 Q1 QN0 VDD VSS\n.ends\n", "QN0")])
def test_instance_of_a_missing_or_misported_flop_fails(tmp_path, text, says):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=says):
        flop_clock.instance(path, "dff_x1")


def test_kit_cell_is_not_taken_as_one_of_ours(tmp_path, spec):
    with pytest.raises(bench.BenchError, match="reference"):
        flop_clock.figures(Written(tmp_path, {}, CASE / "switch_flops.spice"), ["sg13g2_dfrbp_1"], spec)


# missing and garbled output
def test_missing_waves_fail(tmp_path, spec):
    with pytest.raises(measure.MeasureError, match="was not written"):
        flop_clock.figures(Written(tmp_path, {}, CASE / "switch_flops.spice"), ["dff_x1"], spec)


@pytest.mark.parametrize("text", ["time i(vvdd) i(vck)\n0 0 0\n1e-9 0 x\n", "time i(vvdd)\n0 0\n1e-9 0\n",
                                  "time i(vvdd) i(vck)\n0 0 0\n1e-9 0 0\n"])
def test_garbled_or_short_waves_fail(tmp_path, spec, text):
    with pytest.raises(measure.MeasureError):
        flop_clock.figures(Written(tmp_path, {"tran.txt": text}, CASE / "switch_flops.spice"), ["dff_x1"], spec)


@pytest.mark.parametrize("text", ["time i(vvdd) i(vck)\n0 0 0\n1e-9 0 x\n", "time i(vvdd) i(vck)\n0 0 0\n"])
def test_garbled_waves_of_two_bits_fail(tmp_path, spec, text):
    with pytest.raises(measure.MeasureError):
        flop_clock.figures(Written(tmp_path, {"tran.txt": text}, CASE / "switch_flops.spice"), ["dff2_x1"], spec)


def test_main_exits_1_on_garbled_waves(monkeypatch, tmp_path, capsys):
    context = Written(tmp_path, {"tran.txt": "time i(vvdd) i(vck)\n0 0 0\n1e-9 0 nan\n"}, CASE / "switch_flops.spice")
    monkeypatch.setattr(bench, "from_signoff", lambda: context)
    assert bench.main(flop_clock.figures, "flop_clock", ["dff_x1"]) == 1
    assert "cannot read" in capsys.readouterr().err


# settings
def test_settings_read_the_table(spec):
    assert (spec.period, spec.slew, spec.load, spec.cycles) == (close(10e-9), close(50e-12), close(10e-15), 3)
    (start, end), (rise, fall), low, high = spec.windows()
    assert end - start == close(spec.period)
    assert fall - rise == close(spec.period / 2)
    assert low[1] == close(rise) and high[1] == close(fall)


@pytest.mark.parametrize("old, new", [("cycles = 3", "cycles = 1"), ("cycles = 3", "cycles = 2.5"),
                                      ("period_ns = 10", 'period_ns = "10"'), ("quiet_ns = 1", "quiet_ns = 3"),
                                      ("period_ns = 10", "period_ns = nan"), ("[flop_clock]", "[flop]"),
                                      ("load_pf = 0.01", "load_pf = -0.01")])
def test_settings_missing_or_garbled_fail(tmp_path, old, new):
    text = SETTINGS.read_text()
    before, table = text.split("[flop_clock]")
    table = "[flop_clock]" + table
    assert old in table
    path = tmp_path / "characterisation.toml"
    path.write_text(before + table.replace(old, new))
    with pytest.raises(bench.BenchError):
        flop_clock.settings(path)


def test_failed_simulation_exits_1(tmp_path, config, typical, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASE / "switch_flops.spice").read_text().replace("swhigh\n", "nokit_switch\n", 1))
    arguments = ["--config", str(config.path), "--corner", typical.name, "--netlist", str(broken), "--out", str(tmp_path / "run"),
                 "dff_x1"]
    assert bench.main(flop_clock.figures, "flop_clock", arguments) == 1
    assert "ngspice failed" in capsys.readouterr().err
