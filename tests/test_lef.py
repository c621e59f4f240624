import pytest

from scolt import draw, lef, template

NETLIST = """.subckt probe A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
.ends
"""


@pytest.fixture
def rules():
    return template.load()


def drawn(tmp_path, rules, pins=(("A", 0.40, 1.26, 0.56, 2.10), ("Y", 0.74, 0.55, 1.02, 3.10)), sites=3):
    cell = draw.CellDrawing("probe", sites, rules)
    cell.frame()
    for name, *box in pins:
        cell.pin(name, *box)
    cell.rect("Metal1", 0.18, 0.0, 0.34, 1.02)
    return cell.write(tmp_path / "probe.gds")


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "probe.spice"
    path.write_text(text)
    return path


def test_macro_lists_pins_rails_and_obstruction(tmp_path, rules):
    lines = lef.macro(drawn(tmp_path, rules), "probe", netlist(tmp_path), rules)
    text = "\n".join(lines)
    assert "  SIZE 1.440 BY 10.920 ;" in lines
    assert "  CLASS CORE ;" in lines
    assert "PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in text
    assert "PIN Y\n    DIRECTION OUTPUT ;" in text
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;" in text
    assert "        RECT 0.000 -0.220 1.440 0.220 ;\n        RECT 0.000 10.700 1.440 11.140 ;" in text
    # the strap's part outside the rail is an obstruction, its part on the rail belongs to the pin
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 0.180 0.220 0.340 1.020 ;\n  END" in text


def test_pins_follow_the_schematic_order(tmp_path, rules):
    lines = lef.macro(drawn(tmp_path, rules), "probe", netlist(tmp_path), rules)
    order = [line.split()[1] for line in lines if line.startswith("  PIN ")]
    assert order == ["A", "Y", "VDD", "VDDH", "VSS"]


def test_netlist_without_pininfo_fails(tmp_path, rules):
    with pytest.raises(lef.LefError, match="PININFO"):
        lef.macro(drawn(tmp_path, rules), "probe", netlist(tmp_path, ".subckt probe A Y VDD VDDH VSS\n.ends\n"), rules)


def test_garbled_pin_direction_fails(tmp_path, rules):
    with pytest.raises(lef.LefError, match="direction"):
        lef.macro(drawn(tmp_path, rules), "probe", netlist(tmp_path, NETLIST.replace("A:I", "A:Q")), rules)


def test_missing_netlist_fails(tmp_path, rules):
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.macro(drawn(tmp_path, rules), "probe", tmp_path / "none.spice", rules)


def test_schematic_port_without_pin_fails(tmp_path, rules):
    gds = drawn(tmp_path, rules, pins=(("A", 0.40, 1.26, 0.56, 2.10),))
    with pytest.raises(lef.LefError, match=r"without pins \['Y'\]"):
        lef.macro(gds, "probe", netlist(tmp_path), rules)


def test_pin_not_in_schematic_fails(tmp_path, rules):
    gds = drawn(tmp_path, rules, pins=(("A", 0.40, 1.26, 0.56, 2.10), ("Y", 0.74, 0.55, 1.02, 3.10), ("Z", 1.20, 1.26, 1.36, 2.10)))
    with pytest.raises(lef.LefError, match=r"not in the schematic \['Z'\]"):
        lef.macro(gds, "probe", netlist(tmp_path), rules)


def test_unlabelled_pin_shape_fails(tmp_path, rules):
    cell = draw.CellDrawing("probe", 3, rules)
    cell.frame()
    cell.rect("Metal1.pin", 0.40, 1.26, 0.56, 2.10)
    gds = cell.write(tmp_path / "probe.gds")
    with pytest.raises(lef.LefError, match="labels none"):
        lef.macro(gds, "probe", netlist(tmp_path), rules)


def test_gds_without_the_cell_fails(tmp_path, rules):
    with pytest.raises(lef.LefError, match="no cell other"):
        lef.macro(drawn(tmp_path, rules), "other", netlist(tmp_path), rules)


def test_cell_off_the_site_grid_fails(tmp_path, rules):
    cell = draw.CellDrawing("probe", 3, rules)
    cell.width = 1.5
    cell.frame()
    with pytest.raises(lef.LefError, match="whole number of sites"):
        lef.macro(cell.write(tmp_path / "probe.gds"), "probe", netlist(tmp_path), rules)


def test_contact_column_fits_exactly_and_one_short(rules):
    cell = draw.CellDrawing("probe", 3, rules)
    # two contacts need 0.16 + 0.18 + 0.16 = 0.50 um
    assert cell.contact_column(0.5, 1.0, 1.5) == (1.0, 1.5)
    low, high = cell.contact_column(0.5, 2.0, 2.495)
    assert round(high - low, 3) == 0.16
    with pytest.raises(ValueError, match="no room"):
        cell.contact_column(0.5, 3.0, 3.155)


def test_tap_is_a_welltap(tmp_path, rules):
    cell = draw.CellDrawing(rules.tap["cell"], 2, rules)
    cell.frame()
    gds = cell.write(tmp_path / "tap.gds")
    path = tmp_path / "tap.spice"
    path.write_text(f".subckt {rules.tap['cell']} VDD VDDH VSS\n*.PININFO VDD:B VDDH:B VSS:B\n.ends\n")
    assert "  CLASS CORE WELLTAP ;" in lef.macro(gds, rules.tap["cell"], path, rules)


def test_cell_without_boundary_fails(tmp_path, rules):
    cell = draw.CellDrawing("probe", 3, rules)
    cell.pin("A", 0.40, 1.26, 0.56, 2.10)
    with pytest.raises(lef.LefError, match="prBoundary"):
        lef.macro(cell.write(tmp_path / "probe.gds"), "probe", netlist(tmp_path), rules)
