import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from scolt import draw, template

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.py"))
ZONES = {"lv.nmos_active": False, "lv.pmos_active": False, "hv.pmos_active": True, "hv.nmos_active": True}


def built(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.build(template.load())


def region(drawing, key):
    return db.Region(drawing.cell.begin_shapes_rec(drawing.layer[key])).merged()


def stray_gates(drawing, t):
    """Gates outside every device zone, and gates whose oxide is not their zone's."""
    gates = region(drawing, "GatPoly") & region(drawing, "Activ")
    thick = region(drawing, "ThickGateOx")
    dbu = drawing.layout.dbu
    found = []
    for gate in gates.each():
        box = gate.bbox()
        low, high = box.bottom * dbu, box.top * dbu
        zone = next((key for key in ZONES if t.span(key)[0] - 1e-6 <= low and high <= t.span(key)[1] + 1e-6), None)
        under = not (db.Region(gate) - thick).is_empty()
        if zone is None or under == ZONES[zone]:
            found.append((zone, box))
    return found


@pytest.mark.parametrize("name", CELLS)
def test_every_gate_lies_in_a_device_zone_of_its_oxide(name):
    assert stray_gates(built(name), template.load()) == []


def labels_off_metal1(drawing):
    """Metal1 labels that lie on no Metal1 shape, and so name no net."""
    metal1 = region(drawing, "Metal1")
    found = []
    for shape in drawing.cell.shapes(drawing.layer["Metal1.text"]).each():
        spot = db.Region(db.Box(shape.text.position(), shape.text.position()).enlarged(1))
        if metal1.interacting(spot).is_empty():
            found.append(shape.text.string)
    return sorted(found)


@pytest.mark.parametrize("name", CELLS)
def test_every_metal1_label_sits_on_metal1(name):
    assert labels_off_metal1(built(name)) == []


def test_a_label_off_metal1_is_found():
    cell = draw.CellDrawing("probe", 4, template.load())
    cell.frame()
    cell.rect("Metal1", 0.40, 1.00, 0.56, 2.00)
    cell.label("Metal1", "on", 0.48, 1.50)
    cell.label("Metal1", "off", 0.70, 1.50)
    assert labels_off_metal1(cell) == ["off"]


def test_a_gate_off_the_zones_is_found():
    t = template.load()
    cell = draw.CellDrawing("probe", 4, t)
    cell.frame()
    # a poly riser crossing an Activ between the two halves, and a thin gate in the hv NMOS zone
    cell.rect("Activ", 0.11, 4.50, 1.00, 5.00)
    cell.rect("GatPoly", 0.40, 4.30, 0.60, 5.20)
    cell.layout.clear_layer(cell.layer["ThickGateOx"])
    cell.rect("Activ", 1.10, 9.36, 1.80, 10.32)
    cell.rect("GatPoly", 1.30, 9.18, 1.75, 10.50)
    zones = sorted(str(zone) for zone, _ in stray_gates(cell, t))
    assert zones == ["None", "hv.nmos_active"]


def test_strip_places_columns_and_gates_by_the_contact_rules():
    cell = draw.CellDrawing("probe", 4)
    columns, gates = cell.strip(0.11, [0.45, 1.00])
    # contact centre 0.07 + 0.08 into the Activ, 0.08 + 0.11 from a contact's centre to a gate
    assert columns == [0.26, 1.09, 2.47]
    assert gates == [(0.45, 0.90), (1.28, 2.28)]
    assert cell.strip_end(columns) == 2.62
