import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from scolt import antenna, draw, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"


def close(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


def layout_of(drawing, tmp_path):
    path = drawing.write(tmp_path / f"{drawing.name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(drawing.name)


def test_inv_x1_areas_match_the_hand_calculation(tmp_path):
    spec = importlib.util.spec_from_file_location("inv_x1_layout", ROOT / "cells" / "inv_x1" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout, cell = layout_of(module.build(template.load()), tmp_path)
    areas = antenna.layout_areas(layout, cell, ["A", "Y"])
    # gate: (0.82 + 1.14) um wide, 0.13 um long; drain: from the gate's edge at 0.58 to the Activ edge at 1.00
    assert areas["A"] == {"OXIDE1": close((0.82 + 1.14) * 0.13), "OXIDE2": 0.0, "diff": 0.0}
    assert areas["Y"] == {"OXIDE1": 0.0, "OXIDE2": 0.0, "diff": close((0.82 + 1.14) * (1.00 - 0.58))}


def test_gate_under_thick_oxide_counts_as_oxide2(tmp_path):
    cell = draw.CellDrawing("probe", 3)
    cell.frame()
    # an hv NMOS 0.45 um long and 0.98 um wide, reached from pin B through a poly contact
    cell.rect("Activ", 0.11, 9.36, 1.30, 10.34)
    cell.rect("GatPoly", 0.45, 8.90, 0.90, 10.52)
    cell.poly_contact(0.675, 9.05)
    cell.pin("B", 0.595, 8.80, 0.755, 9.30)
    layout, top = layout_of(cell, tmp_path)
    assert antenna.layout_areas(layout, top, ["B"])["B"] == {"OXIDE1": 0.0, "OXIDE2": close(0.45 * 0.98), "diff": 0.0}


def test_net_drawn_in_pieces_counts_every_piece(tmp_path):
    cell = draw.CellDrawing("probe", 4)
    cell.frame()
    # pin B in two Metal1 pieces, its poly in three: a contact pad, a jog, and an hv gate 0.45 by 0.96
    cell.rect("Activ", 0.11, 9.36, 1.30, 10.32)
    cell.poly_contact(0.30, 5.00)
    cell.rect("GatPoly", 0.20, 4.90, 0.80, 5.10)
    cell.rect("GatPoly", 0.60, 4.90, 0.80, 9.18)
    cell.rect("GatPoly", 0.45, 9.18, 0.90, 10.50)
    cell.pin("B", 0.22, 4.60, 0.38, 5.10)
    cell.rect("Metal1", 0.22, 4.95, 0.60, 5.11)
    layout, top = layout_of(cell, tmp_path)
    assert antenna.layout_areas(layout, top, ["B"])["B"] == {"OXIDE1": 0.0, "OXIDE2": close(0.45 * 0.96), "diff": 0.0}


def test_unlabelled_net_fails(tmp_path):
    cell = draw.CellDrawing("probe", 3)
    cell.frame()
    layout, top = layout_of(cell, tmp_path)
    with pytest.raises(antenna.AntennaError, match="no net A"):
        antenna.layout_areas(layout, top, ["A"])


def test_netlist_areas_by_net_and_oxide():
    areas = antenna.netlist_areas((CASES / "probe.spice").read_text(), "probe")
    assert areas["A"] == {"OXIDE1": close((1.14 + 0.82) * 0.13), "OXIDE2": 0.0, "diff": 0.0}
    assert areas["B"] == {"OXIDE1": 0.0, "OXIDE2": close(2 * 1.0 * 0.45), "diff": 0.0}
    assert areas["Y"]["diff"] == close(0.4788 + 0.3444 + 2 * 0.1)


@pytest.mark.parametrize("spelling", ["ad=200f", "ad=0.0002n", "ad=2e-13"])
def test_area_in_any_prefix_reads_the_same(spelling):
    text = (CASES / "probe.spice").read_text()
    expected = antenna.netlist_areas(text, "probe")["VSS"]["diff"]
    assert antenna.netlist_areas(text.replace("ad=0.2p", spelling), "probe")["VSS"]["diff"] == close(expected)


@pytest.mark.parametrize("change, message", [
    (("w=1u", "w=1q"), "unreadable w"),
    (("w=1u ", ""), "has no 'w'"),
    (("Cw0", "Lw0"), "unexpected line"),
    ((".ends probe", ""), "no .ends"),
    ((".subckt probe", ".subckt other"), "0 subcircuits probe"),
])
def test_garbled_netlist_fails(change, message):
    text = (CASES / "probe.spice").read_text().replace(*change)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.netlist_areas(text, "probe")


def test_lef_areas_of_signal_pins():
    areas = antenna.lef_areas((CASES / "probe.lef").read_text(), "probe")
    assert sorted(areas) == ["A", "B", "Y"]
    assert areas["B"] == {"OXIDE1": 0.0, "OXIDE2": 0.9, "diff": 0.0}


@pytest.mark.parametrize("change, message", [
    (("OXIDE2", "OXIDE3"), "unknown antenna model OXIDE3"),
    (("0.2548 LAYER Metal1", "0.2548 LAYER Metal2"), "unreadable antenna line"),
    (("END probe", "END other"), "no complete macro probe"),
])
def test_garbled_lef_fails(change, message):
    text = (CASES / "probe.lef").read_text().replace(*change)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.lef_areas(text, "probe")


@pytest.mark.parametrize("extracted", [1.0095, 0.9905])
def test_areas_just_inside_the_tolerance_agree(extracted):
    assert antenna.compare({"A": {"OXIDE1": 1.0, "OXIDE2": 0.0, "diff": 0.0}},
                           {"A": {"OXIDE1": extracted, "OXIDE2": 0.0, "diff": 0.0}}) == []


@pytest.mark.parametrize("written, extracted", [(1.0, 1.0105), (1.0105, 1.0)])
def test_areas_just_past_the_tolerance_differ_in_either_order(written, extracted):
    problems = antenna.compare({"Y": {"OXIDE1": 0.0, "OXIDE2": 0.0, "diff": written}},
                               {"Y": {"OXIDE1": 0.0, "OXIDE2": 0.0, "diff": extracted}})
    assert problems == [f"pin Y diff: LEF {written:.4f} um2, extracted netlist {extracted:.4f} um2"]


def test_pin_that_the_netlist_lacks_differs():
    assert antenna.compare({"A": {"OXIDE1": 0.2548, "OXIDE2": 0.0, "diff": 0.0}}, {}) == [
        "pin A OXIDE1: LEF 0.2548 um2, extracted netlist 0.0000 um2"]


def test_main_agrees_on_the_case_and_fails_on_a_missing_file(capsys):
    antenna.main(["--cell", "probe", "--lef", str(CASES / "probe.lef"), "--extracted", str(CASES / "probe.spice")])
    assert "antenna probe B: OXIDE2 0.9000 um2, as in the extracted netlist" in capsys.readouterr().out
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.main(["--cell", "probe", "--lef", str(CASES / "none.lef"), "--extracted", str(CASES / "probe.spice")])
