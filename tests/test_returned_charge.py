import shutil
import types
from pathlib import Path

import pytest

from scolt import cells, characterise, measure, returned_charge, spice


def close(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would swallow figures in joules and coulombs."""
    return pytest.approx(expected, rel=rel, abs=0)


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "returned_charge"
SMALL = CASES / "characterisation_small.toml"


def inverter():
    return returned_charge.subcircuit((CASE / "inverter.spice").read_text(), "inv_x1")


def test_supply_terminals_split_into_channel_well_and_wiring():
    circuit = inverter()
    moved, parts = returned_charge.split(circuit, "VDD", returned_charge.supply_part)
    assert list(parts) == ["channel", "well", "wiring to A", "wiring to VDDH", "wiring to VSS", "wiring to Y"]
    text, sources = returned_charge.write(circuit, {"VDD": (moved, parts)})
    lines = text.split("\n")
    assert lines[1].startswith("X0 Y A VDD_part0 VDD_part1 sg13_lv_pmos") and lines[1].endswith("w=1.14u l=0.13u pre_layout=0")
    assert "Cw0 A VDD_part2 1.606e-17" in lines and "Cw1 A VDD_part2 5.601e-17" in lines
    assert "vpart_vdd0 VDD VDD_part0 0" in lines and "vpart_vdd5 VDD VDD_part5 0" in lines
    assert sources[("VDD", "well")] == "vpart_vdd1"
    assert not any(" VDD " in f" {line} " for line in lines[1:] if not line.startswith("vpart_"))


def test_input_terminals_split_by_the_devices_they_drive():
    circuit = inverter()
    supply = returned_charge.split(circuit, "VDD", returned_charge.supply_part)
    classify = returned_charge.input_part("VDD", returned_charge.devices_on(circuit, "VDD"))
    pin = returned_charge.split(circuit, "A", classify)
    assert list(pin[1]) == ["gates of VDD devices", "other gates", "wiring to VDD", "other wiring"]
    text, sources = returned_charge.write(circuit, {"VDD": supply, "A": pin})
    assert "Cw0 A_part2 VDD_part2 1.606e-17" in text.split("\n")
    found = returned_charge.probes("A", "VDD", sources)
    assert [(probe.name, probe.vector, probe.sign) for probe in found[:3]] == [
        ("supply", "i(vvdd)", -1.0), ("input", "i(va)", -1.0), ("supply:channel", "i(v.xdut.vpart_vdd0)", 1.0)]


def test_netlist_with_no_device_on_the_supply_fails():
    circuit = returned_charge.subcircuit((CASE / "no_device.spice").read_text(), "nodev_x1")
    with pytest.raises(returned_charge.ChargeError, match="no device"):
        returned_charge.split(circuit, "VDD", returned_charge.supply_part)
    assert returned_charge.split(circuit, "VDDH", returned_charge.supply_part)[1]


@pytest.mark.parametrize("old, new, says", [("Rfloat0 well_0_5_97 0 1e15", "Vx well_0_5_97 0 0", "nodes of Vx"),
                                            ("Cw4 A Y 1.6602e-16", ".include other.spice", "holds .include"),
                                            (".ends inv_x1", "", "no .ends"),
                                            ("Cw9 VDD VSS", "Cw9 VDD VDD_part0", "already has a net")])
def test_netlist_that_cannot_be_split_fails(old, new, says):
    text = (CASE / "inverter.spice").read_text().replace(old, new)
    with pytest.raises(returned_charge.ChargeError, match=says):
        circuit = returned_charge.subcircuit(text, "inv_x1")
        returned_charge.split(circuit, "VDD", returned_charge.supply_part)


def test_parts_that_add_up_pass_and_a_missing_part_fails():
    parts = {"channel": -1.065e-15, "well": 0.4826e-15, "wiring to A": -0.0865e-15, "wiring to Y": 0.1207e-15}
    total = sum(parts.values())
    assert abs(returned_charge.add_up(total * (1 + 1e-6), parts)) < 1e-21
    with pytest.raises(returned_charge.ChargeError, match="sum to"):
        returned_charge.add_up(total, {key: value for key, value in parts.items() if key != "wiring to Y"})
    with pytest.raises(returned_charge.ChargeError, match="sum to"):
        returned_charge.add_up(total + 2e-3 * 1.065e-15, parts)
    for bad in ({}, {"channel": float("nan")}):
        with pytest.raises(returned_charge.ChargeError, match="cannot add up"):
            returned_charge.add_up(total, bad)


@pytest.mark.parametrize("entry", [-0.673e-15, 0.673e-15])
@pytest.mark.parametrize("share, good", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_energy_just_inside_the_tolerance_passes_and_just_past_fails(entry, share, good):
    simulated = entry * (1 + share)
    if good:
        returned_charge.check(simulated, entry, {}, 0.02)
    else:
        with pytest.raises(returned_charge.ChargeError, match="past 2.00%"):
            returned_charge.check(simulated, entry, {}, 0.02)


@pytest.mark.parametrize("simulated, entry", [(0.673e-15, -0.673e-15), (-0.673e-15, 0.673e-15), (0.0, -0.673e-15),
                                              (-0.673e-15, 0.0), (float("nan"), -0.673e-15)])
def test_sign_flip_zero_or_nan_fails(simulated, entry):
    with pytest.raises(returned_charge.ChargeError, match="sign|cannot compare"):
        returned_charge.check(simulated, entry, {}, 0.02)


def test_swapped_entry_within_the_tolerance_fails():
    swapped = {"fall_power VDD": 19.3e-15, "rise_power VDDH": -0.68e-15}
    returned_charge.check(-0.673e-15, -0.673e-15, {"fall_power VDD": 19.3e-15, "rise_power VDDH": 135.6e-15}, 0.02)
    with pytest.raises(returned_charge.ChargeError, match="rise_power VDDH entry as well"):
        returned_charge.check(-0.673e-15, -0.673e-15, swapped, 0.02)
    for tolerance in (0, 1, -0.02):
        with pytest.raises(returned_charge.ChargeError, match="tolerance"):
            returned_charge.check(-0.673e-15, -0.673e-15, {}, tolerance)


def probes():
    return [returned_charge.Probe("supply", "i(vvdd)", -1.0), returned_charge.Probe("input", "i(va)", -1.0),
            returned_charge.Probe("supply:wiring to A", "i(v.xdut.vpart_vdd0)", 1.0),
            returned_charge.Probe("supply:wiring to Y", "i(v.xdut.vpart_vdd1)", 1.0)]


def test_measurements_are_read_signed_and_less_the_standing_current():
    found = returned_charge.charges((CASE / "measured.txt").read_text(), probes(), (1e-9, 5e-9))
    assert found["supply"][0] == close(-1e-15 - 1e-7 * 4e-9)
    assert found["supply"][1] == close(1e-7)
    assert found["input"][0] == close(6e-15)
    assert found["supply:wiring to A"][0] == close(-3.6e-15)
    assert found["supply:wiring to Y"][0] == close(2.4e-15 - 1e-7 * 4e-9)


@pytest.mark.parametrize("old, new", [("charge2 = -3.600000000e-15\n", ""), ("current3 = 1.0000000000e-07", "current3 = nan"),
                                      ("charge1 = -6.000000000e-15", "charge1 = -6.0000.00e-15"),
                                      ("charge0 = 1.0000000000e-15", "charge0 = 1.0000000000e-15\ncharge0 = 0"),
                                      ("charge1 = -6.000000000e-15", "charge1 ="), ("current0 = -1.000000000e-07", "")])
def test_missing_or_garbled_measurement_fails(old, new):
    text = (CASE / "measured.txt").read_text()
    assert old in text
    with pytest.raises(measure.MeasureError):
        returned_charge.charges(text.replace(old, new), probes(), (1e-9, 5e-9))


@pytest.fixture(scope="module")
def small():
    return characterise.Settings(SMALL)


def shift_cell():
    return types.SimpleNamespace(name="shift_x1", powers=["VDD", "VDDH"], used=["VDD", "VDDH"])


@pytest.mark.parametrize("at, edge, own, other_edge, other_supply", [((1, 0), "rise", -0.53e-15, 19.3e-15, 133e-15),
                                                                     ((0, 1), "rise", -0.52e-15, 19.2e-15, 132e-15),
                                                                     ((1, 1), "fall", 19.4e-15, -0.54e-15, 174e-15)])
def test_liberty_entry_and_its_swapped_edge_and_supply(typical, small, at, edge, own, other_edge, other_supply):
    table, swapped = returned_charge.expected(CASE / "probe_typ.lib", typical, shift_cell(), "A", "X", "VDD", edge, at, small, 1.2)
    other = "fall" if edge == "rise" else "rise"
    assert table == close(own)
    assert swapped == {f"{other}_power VDD": close(other_edge), f"{edge}_power VDDH": close(other_supply)}


def test_liberty_without_the_supply_table_or_off_the_corner_fails(config, typical, small):
    library = CASE / "probe_typ.lib"
    both = types.SimpleNamespace(name="probe_x1", powers=["VDD", "VDDH"], used=["VDD", "VDDH"])
    with pytest.raises(returned_charge.ChargeError, match="for A and VDDH"):
        returned_charge.expected(library, typical, both, "A", "Y", "VDD", "fall", (1, 0), small, 1.2)
    with pytest.raises(returned_charge.ChargeError, match="voltage_map"):
        returned_charge.expected(library, typical, shift_cell(), "A", "X", "VDD", "rise", (1, 0), small, 1.08)
    slow = next(corner for corner in config.corners if corner.process == "ss")
    with pytest.raises(returned_charge.ChargeError, match="nom_temperature"):
        returned_charge.expected(library, slow, shift_cell(), "A", "X", "VDD", "rise", (1, 0), small, 1.2)
    with pytest.raises(returned_charge.ChargeError, match="index_1"):
        returned_charge.expected(library, typical, shift_cell(), "A", "X", "VDD", "rise", (1, 0), characterise.Settings(), 1.2)


@pytest.fixture(scope="module")
def probe_run(config, typical, tmp_path_factory):
    """probe_x1 at the typical corner, A rising at 100 ps into 1 fF: A returns 3 fF times 1.2 V into VDD through its
    wiring, and Y falling draws 2 fF times 1.2 V from VDD."""
    folder = tmp_path_factory.mktemp("probe")
    cell = cells.Cell("probe_x1", CASE / "probe_x1", root=CASE / "probe_x1")
    settings = characterise.Settings(SMALL)
    figures = returned_charge.simulate(cell, typical, config, settings, folder / "run", spice.spiceinit(folder / "spice", config),
                                       "A", "Y", "VDD", "rise", (1, 0))
    return cell, settings, figures


def test_probe_cell_charge_splits_as_drawn(probe_run, typical):
    _, _, figures = probe_run
    vdd = typical.vdd
    parts = figures["supply parts"]
    assert figures["edge"] == "fall"
    assert parts["wiring to A"] == close(-3e-15 * vdd, rel=0.01)
    assert parts["wiring to Y"] == close(2e-15 * vdd, rel=0.01)
    assert abs(parts["other devices"]) < 0.01e-15
    assert figures["standing"] == close(vdd / 1e6, rel=1e-3)
    assert figures["energy"] == close(-1e-15 * vdd ** 2, rel=0.02)
    assert figures["input"] == close(5e-15 * vdd, rel=0.01)
    assert figures["input parts"]["wiring to VDD"] == close(3e-15 * vdd, rel=0.01)


def test_probe_cell_against_its_table(probe_run, typical):
    cell, settings, figures = probe_run
    table, swapped = returned_charge.expected(CASE / "probe_typ.lib", typical, cell, "A", "Y", "VDD", figures["edge"], (1, 0),
                                              settings, figures["volts"])
    assert swapped == {"rise_power VDD": close(12.3e-15)}
    returned_charge.check(figures["energy"], table, swapped, 0.02)
    with pytest.raises(returned_charge.ChargeError, match="sign"):
        returned_charge.check(figures["energy"], swapped["rise_power VDD"], {}, 0.02)


def test_a_measurement_that_ngspice_cannot_make_fails(monkeypatch, config, typical, tmp_path):
    cell = cells.Cell("probe_x1", CASE / "probe_x1", root=CASE / "probe_x1")
    original = returned_charge.probes

    def misspelt(pin, supply, sources):
        found = original(pin, supply, sources)
        found[2].vector = "i(v.xdut.vpart_none)"
        return found

    monkeypatch.setattr(returned_charge, "probes", misspelt)
    with pytest.raises((spice.SpiceError, measure.MeasureError)):
        returned_charge.simulate(cell, typical, config, characterise.Settings(SMALL), tmp_path / "run",
                                 spice.spiceinit(tmp_path / "spice", config), "A", "Y", "VDD", "rise", (1, 0))


@pytest.mark.parametrize("entry, good", [("-0.00144", True), ("-0.00151", False), ("0.00144", False)])
def test_run_on_the_probe_cell(tmp_path, capsys, entry, good):
    shutil.copytree(CASE / "probe_x1", tmp_path / "case")
    library = tmp_path / "probe_typ.lib"
    library.write_text((CASE / "probe_typ.lib").read_text().replace('"-0.00144, -0.00134"', f'"{entry}, -0.00134"'))
    status = returned_charge.main(["--config", str(ROOT / "signoff" / "central.toml"), "--build", str(tmp_path / "case"),
                                   "--root", str(tmp_path / "case"), "--settings", str(SMALL), "--lib", str(library),
                                   "--cell", "probe_x1", "--slew-index", "1", "--load-index", "0"])
    out, err = capsys.readouterr()
    assert status == (0 if good else 1)
    assert f"entry = {float(entry) * 1e3:.4f} fJ" in out.split("\n")
    assert "swapped rise_power VDD = 12.3000 fJ" in out.split("\n")
    assert (out.rstrip().endswith("check = pass") and not err) if good else err.startswith("returned_charge: the table entry")


def test_report_names_the_output_and_the_supply_in_their_places(tmp_path, capsys, typical):
    shutil.copytree(CASE / "probe_x1", tmp_path / "case")
    status = returned_charge.main(["--config", str(ROOT / "signoff" / "central.toml"), "--build", str(tmp_path / "case"),
                                   "--root", str(tmp_path / "case"), "--settings", str(SMALL), "--lib", str(CASE / "probe_typ.lib"),
                                   "--cell", "probe_x1", "--slew-index", "1", "--load-index", "0"])
    assert status == 0
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["table"] == "fall_power of Y, related_pin A, related_pg_pin VDD"
    assert [name for name in printed if name.split()[0] in ("VDD", "A", "Y")] == [
        "VDD charge", "VDD other devices", "VDD wiring to A", "VDD wiring to Y", "VDD parts left over", "VDD standing current",
        "A charge", "A other devices", "A wiring to VDD", "A other wiring", "A parts left over"]
    figures = {name: float(value.split()[0]) for name, value in printed.items() if name.split()[0] in ("VDD", "A")}
    vdd = typical.vdd
    assert figures["VDD wiring to A"] == close(-3 * vdd, rel=0.01)
    assert figures["VDD wiring to Y"] == close(2 * vdd, rel=0.01)
    assert figures["VDD standing current"] == close(vdd / 1e6 * 1e12, rel=1e-3)
    assert figures["A wiring to VDD"] == close(3 * vdd, rel=0.01)


def test_run_without_a_build_fails(tmp_path, capsys):
    status = returned_charge.main(["--config", str(ROOT / "signoff" / "central.toml"), "--build", str(tmp_path), "--cell", "inv_x1"])
    assert status == 1
    assert capsys.readouterr().err.startswith("returned_charge: ")


@pytest.mark.parametrize("at", [(2, 0), (0, 2), (-1, 0), (0, -1)], ids=["slew_past", "load_past", "slew_below", "load_below"])
def test_table_point_just_past_the_grid_fails(tmp_path, config, typical, at):
    cell = cells.Cell("probe_x1", CASE / "probe_x1", root=CASE / "probe_x1")
    with pytest.raises(returned_charge.ChargeError, match="outside the 2 by 2 grid"):
        returned_charge.simulate(cell, typical, config, characterise.Settings(SMALL), tmp_path / "run",
                                 spice.spiceinit(tmp_path / "spice", config), "A", "Y", "VDD", "rise", at)
