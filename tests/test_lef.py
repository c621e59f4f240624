import tomllib

import klayout.db as db
import pytest

from scolt import access, draw, lef, template

NETLIST = """.subckt probe A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
.ends
"""


@pytest.fixture
def rules():
    return template.load()


# A's Via1 pad on the Metal2 track at x = 0.48 reaches x = 0.585, so Y at 0.765 keeps exactly M1.b
PIN_A = ("A", 0.40, 1.26, 0.56, 2.10)
PIN_Y = ("Y", 0.765, 0.55, 1.045, 3.10)


def devices(cell, gate_contact=True, drain_contact=True):
    """A gate under A's poly contact and a drain contact under Y, so both pins reach a device."""
    cell.rect("Activ", 0.11, 0.48, 1.00, 1.30)
    cell.rect("GatPoly", 0.45, 0.30, 0.58, 1.90)
    if gate_contact:
        cell.poly_contact(0.48, 1.68)
    if drain_contact:
        cell.rect("Cont", 0.82, 0.81, 0.98, 0.97)


def drawn(tmp_path, rules, pins=(PIN_A, PIN_Y), sites=3, extra=(), **contacts):
    cell = draw.CellDrawing("probe", sites, rules)
    cell.frame()
    devices(cell, **contacts)
    for name, *box in pins:
        cell.pin(name, *box)
    cell.rect("Metal1", 0.18, 0.0, 0.34, 1.02)
    for box in extra:
        cell.rect("Metal1", *box)
    return cell.write(tmp_path / "probe.gds")


def landings(tmp_path, rules, **options):
    found = {}
    lef.macro(drawn(tmp_path, rules, **options), "probe", netlist(tmp_path), rules, found)
    return found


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
    gds = drawn(tmp_path, rules, pins=(PIN_A,))
    with pytest.raises(lef.LefError, match=r"without pins \['Y'\]"):
        lef.macro(gds, "probe", netlist(tmp_path), rules)


def test_pin_not_in_schematic_fails(tmp_path, rules):
    gds = drawn(tmp_path, rules, pins=(PIN_A, PIN_Y, ("Z", 1.18, 1.26, 1.34, 2.10)))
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


@pytest.mark.parametrize("name", ["fill_1", "fill_4"])
def test_fill_is_a_spacer(tmp_path, rules, name):
    assert name in rules.fill
    cell = draw.CellDrawing(name, 1, rules)
    cell.frame()
    gds = cell.write(tmp_path / "fill.gds")
    path = tmp_path / "fill.spice"
    path.write_text(f".subckt {name} VDD VDDH VSS\n*.PININFO VDD:B VDDH:B VSS:B\n.ends\n")
    assert "  CLASS CORE SPACER ;" in lef.macro(gds, name, path, rules)


def test_other_cell_with_no_signal_pin_is_plain_core(tmp_path, rules):
    cell = draw.CellDrawing("probe", 1, rules)
    cell.frame()
    gds = cell.write(tmp_path / "probe.gds")
    path = tmp_path / "probe.spice"
    path.write_text(".subckt probe VDD VDDH VSS\n*.PININFO VDD:B VDDH:B VSS:B\n.ends\n")
    assert "  CLASS CORE ;" in lef.macro(gds, "probe", path, rules)


def test_cell_without_boundary_fails(tmp_path, rules):
    cell = draw.CellDrawing("probe", 3, rules)
    cell.pin("A", 0.40, 1.26, 0.56, 2.10)
    with pytest.raises(lef.LefError, match="prBoundary"):
        lef.macro(cell.write(tmp_path / "probe.gds"), "probe", netlist(tmp_path), rules)


# Via1 landings

def test_pad_at_m1b_from_a_neighbour_lands(tmp_path, rules):
    found = landings(tmp_path, rules)
    # track 3 is lost to the strap's corner (0.10 um away), tracks 4 and 5 remain, and Y lands on tracks 2 to 7
    assert [(x, y) for x, y, _ in found["A"]] == [(480, 1680), (480, 2100)]
    assert found["A"][0][2].right == 585
    assert [(x, y) for x, y, _ in found["Y"]] == [(960, 840 + 420 * step) for step in range(6)]


def test_pad_0155_from_a_neighbour_fails(tmp_path, rules):
    # the first inv_x1: Y at x = 0.74, so A's pad stands 0.155 um from it
    gds = drawn(tmp_path, rules, pins=(PIN_A, ("Y", 0.74, 0.55, 1.02, 3.10)))
    with pytest.raises(lef.LefError, match="probe: pin A has no Via1 landing"):
        lef.macro(gds, "probe", netlist(tmp_path), rules)


def test_pad_touching_a_neighbour_fails(tmp_path, rules):
    gds = drawn(tmp_path, rules, pins=(PIN_A, ("Y", 0.585, 0.55, 1.045, 3.10)))
    with pytest.raises(lef.LefError, match="pin A has no Via1 landing"):
        lef.macro(gds, "probe", netlist(tmp_path), rules)


def test_pin_off_every_metal2_track_fails(tmp_path, rules):
    # A between the tracks at x = 0.48 and 0.96
    cell = draw.CellDrawing("probe", 3, rules)
    cell.frame()
    cell.rect("Activ", 0.11, 0.48, 1.32, 1.30)
    cell.rect("GatPoly", 0.61, 0.30, 0.74, 1.90)
    cell.poly_contact(0.675, 1.68)
    cell.pin("A", 0.595, 1.26, 0.755, 2.10)
    cell.rect("Cont", 1.10, 0.81, 1.26, 0.97)
    cell.pin("Y", 1.10, 0.55, 1.26, 3.10)
    gds = cell.write(tmp_path / "probe.gds")
    with pytest.raises(lef.LefError, match="pin A has no Via1 landing"):
        lef.macro(gds, "probe", netlist(tmp_path), rules)


def test_pad_that_leaves_a_notch_in_its_own_pin_fails(tmp_path, rules):
    # Metal1 of A's own net 0.175 um right of the pad, joined to A below track 4
    extra = [(0.76, 1.26, 0.92, 2.10), (0.40, 1.10, 0.92, 1.26)]
    gds = drawn(tmp_path, rules, pins=(PIN_A, ("Y", 1.10, 0.55, 1.30, 3.10)), extra=extra)
    with pytest.raises(lef.LefError, match="pin A has no Via1 landing"):
        lef.macro(gds, "probe", netlist(tmp_path), rules)


def test_upright_pad_where_only_it_fits(tmp_path, rules):
    # a shape 0.185 um left of the upright pad, which the lying pad would reach within 0.145 um
    found = landings(tmp_path, rules, extra=[(0.09, 1.50, 0.19, 1.90)])
    widths = {y: pad.width() for x, y, pad in found["A"]}
    assert widths == {1680: 210, 2100: 210}


def test_lying_pad_where_only_it_fits(tmp_path, rules):
    # a shape above track 5 that the upright pad would reach within 0.155 um and the lying pad within 0.195 um
    found = landings(tmp_path, rules, pins=(PIN_A, ("Y", 0.81, 0.55, 1.09, 3.10)), extra=[(0.40, 2.40, 0.56, 2.60)])
    widths = {y: pad.width() for x, y, pad in found["A"]}
    assert widths == {1680: 210, 2100: 290}


def side_template(enclosure):
    data = tomllib.loads(template.TEMPLATE.read_text())
    data["pins"]["metal2_pitch"] = 0.24
    data["pins"]["via1_enclosure"] = [enclosure, enclosure]
    return template.Template(data)


def test_pad_at_half_m1b_from_the_side_lands_and_just_past_fails():
    pin = db.Region(db.Box(160, 1260, 320, 2100))
    # a pad of 0.30 um on the track at x = 0.24 ends 0.09 um from the side, one of 0.31 um 0.085 um
    assert [(x, y) for x, y, _ in access.landings(pin, pin, 480, side_template(0.055))] == [(240, 1260), (240, 1680), (240, 2100)]
    assert access.landings(pin, pin, 480, side_template(0.06)) == []


def test_template_with_a_site_off_the_metal2_pitch_fails():
    data = tomllib.loads(template.TEMPLATE.read_text())
    data["pins"]["metal2_pitch"] = 0.32
    with pytest.raises(template.TemplateError, match="Metal2 pitches"):
        template.Template(data)


def test_garbled_pin_label_fails(tmp_path, rules):
    cell = draw.CellDrawing("probe", 3, rules)
    cell.frame()
    devices(cell)
    cell.pin("A Y", *PIN_A[1:])
    cell.pin("Y", *PIN_Y[1:])
    with pytest.raises(lef.LefError, match=r"without pins \['A'\], pins not in the schematic \['A Y'\]"):
        lef.macro(cell.write(tmp_path / "probe.gds"), "probe", netlist(tmp_path), rules)


def test_pin_with_two_labels_fails(tmp_path, rules):
    cell = draw.CellDrawing("probe", 3, rules)
    cell.frame()
    devices(cell)
    cell.pin("A", *PIN_A[1:])
    cell.label("Metal1", "Y", 0.48, 1.30)
    cell.pin("Y", *PIN_Y[1:])
    with pytest.raises(lef.LefError, match=r"carries labels \['A', 'Y'\]"):
        lef.macro(cell.write(tmp_path / "probe.gds"), "probe", netlist(tmp_path), rules)


# antenna data

def test_input_and_output_carry_antenna_areas(tmp_path, rules):
    text = "\n".join(lef.macro(drawn(tmp_path, rules), "probe", netlist(tmp_path), rules))
    # the probe's gate is 0.13 um long across 0.82 um of Activ; Y's contact sits on 0.42 um by 0.82 um of drain
    assert "USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.1066 LAYER Metal1 ;\n    PORT" in text
    assert "USE SIGNAL ;\n    ANTENNADIFFAREA 0.3444 LAYER Metal1 ;\n    PORT" in text


def test_input_that_reaches_neither_gate_nor_diffusion_fails(tmp_path, rules):
    with pytest.raises(lef.LefError, match="input pin A reaches no gate or diffusion"):
        lef.macro(drawn(tmp_path, rules, gate_contact=False), "probe", netlist(tmp_path), rules)


def test_input_through_a_transmission_gate_carries_its_diffusion_area(tmp_path, rules):
    cell = draw.CellDrawing("probe", 4, rules)
    cell.frame()
    # A and Y on the two sides of one gate, as at a transmission gate's terminals
    cell.rect("Activ", 0.11, 0.48, 1.30, 1.30)
    cell.rect("GatPoly", 0.67, 0.30, 0.80, 1.48)
    cell.rect("Cont", 0.40, 0.81, 0.56, 0.97)
    cell.pin("A", 0.40, 0.76, 0.56, 2.10)
    cell.rect("Cont", 0.91, 0.81, 1.07, 0.97)
    cell.pin("Y", 0.91, 0.76, 1.07, 2.10)
    text = "\n".join(lef.macro(cell.write(tmp_path / "probe.gds"), "probe", netlist(tmp_path), rules))
    # A's side of the gate: (0.67 - 0.11) by 0.82 um
    assert "PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA 0.4592 LAYER Metal1 ;\n    PORT" in text


def test_output_that_reaches_no_diffusion_fails(tmp_path, rules):
    with pytest.raises(lef.LefError, match="output pin Y reaches no diffusion"):
        lef.macro(drawn(tmp_path, rules, drain_contact=False), "probe", netlist(tmp_path), rules)


def test_metal1_at_half_m1b_from_the_side_passes_and_just_past_fails(tmp_path, rules):
    lef.macro(drawn(tmp_path, rules, extra=[(1.19, 4.40, 1.35, 5.20)]), "probe", netlist(tmp_path), rules)
    with pytest.raises(lef.LefError, match="within 90 nm of a side"):
        lef.macro(drawn(tmp_path, rules, extra=[(1.195, 4.40, 1.355, 5.20)]), "probe", netlist(tmp_path), rules)


def test_metal1_on_a_rail_may_reach_the_side(tmp_path, rules):
    lef.macro(drawn(tmp_path, rules, extra=[(0.0, 3.60, 0.16, 3.96)]), "probe", netlist(tmp_path), rules)


def test_main_writes_the_cell_and_the_site(tmp_path, rules, capsys):
    out, site = tmp_path / "probe.lef", tmp_path / "site.lef"
    arguments = ["--cell", "probe", "--gds", str(drawn(tmp_path, rules)), "--netlist", str(netlist(tmp_path)),
                 "--out", str(out), "--site", str(site)]
    assert lef.main(arguments) == 0
    text = out.read_text()
    assert text.startswith("# written by scolt/lef.py\nVERSION 5.8 ;") and text.endswith("END LIBRARY\n")
    assert "MACRO probe\n" in text and "END probe\n" in text
    assert f"SITE {rules.site_name}\n" in site.read_text()
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" has ")[0] for line in printed] == ["lef: probe pin A", "lef: probe pin Y"]


def test_main_without_its_template_fails(tmp_path, capsys):
    assert lef.main(["--template", str(tmp_path / "absent.toml"), "--site", str(tmp_path / "site.lef")]) == 1
    assert "lef: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "site.lef").exists()


def test_main_with_a_broken_drawing_fails(tmp_path, rules, capsys):
    out = tmp_path / "probe.lef"
    arguments = ["--cell", "probe", "--gds", str(drawn(tmp_path, rules, pins=(PIN_A,))), "--netlist", str(netlist(tmp_path)),
                 "--out", str(out)]
    assert lef.main(arguments) == 1
    assert "without pins ['Y']" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("gap, tracks", [(0.21, [1260, 1680, 2100]), (0.205, [1260, 1680])])
def test_pad_near_the_cells_own_metal2_lands_only_at_m2b(gap, tracks):
    pin = db.Region(db.Box(400, 1260, 560, 2100))
    # the upright pad at track 5 (y 2.10) reaches y 2.245, the lying one y 2.205
    edge = access.nm(2.205 + gap)
    metal2 = db.Region(db.Box(0, edge, 960, edge + 200))
    assert [y for _, y, _ in access.landings(pin, pin, 960, template.load(), metal2)] == tracks


def fingers(tmp_path, rules, bar_right):
    """Y as two drain fingers on the Metal2 tracks at x = 0.96 and 1.44, with a bar on track 4 from the first."""
    cell = draw.CellDrawing("probe", 4, rules)
    cell.frame()
    cell.rect("Activ", 0.11, 0.48, 1.70, 1.30)
    cell.rect("GatPoly", 0.65, 0.30, 0.78, 1.90)
    cell.poly_contact(0.48, 1.68)
    cell.rect("GatPoly", 0.48, 1.60, 0.78, 1.76)
    cell.pin("A", 0.40, 1.26, 0.56, 2.10)
    for x in (0.96, 1.44):
        cell.rect("Cont", x - 0.08, 0.81, x + 0.08, 0.97)
        cell.pin("Y", x - 0.08, 0.55, x + 0.08, 3.10)
    cell.pin("Y", 0.88, 1.60, bar_right, 1.76)
    return cell.write(tmp_path / "probe.gds")


def port_rectangles(lines, pin):
    start = lines.index(f"  PIN {pin}")
    end = lines.index(f"  END {pin}")
    return [tuple(round(float(value) * 1000) for value in line.split()[1:5])
            for line in lines[start:end] if line.strip().startswith("RECT")]


def test_fingers_joined_in_metal1_are_one_port_of_disjoint_rectangles(tmp_path, rules):
    found = {}
    lines = lef.macro(fingers(tmp_path, rules, 1.52), "probe", netlist(tmp_path), rules, found)
    rectangles = port_rectangles(lines, "Y")
    drawn_area = 2 * 160 * 2550 + 320 * 160
    assert sum((right - left) * (top - bottom) for left, bottom, right, top in rectangles) == drawn_area
    assert db.Region([db.Box(*box) for box in rectangles]).merged().area() == drawn_area
    assert {x for x, y, _ in found["Y"]} == {960, 1440}


def test_fingers_that_metal1_leaves_5nm_apart_fail(tmp_path, rules):
    with pytest.raises(lef.LefError, match="probe: pin Y is drawn in 2 pieces that its Metal1 does not join"):
        lef.macro(fingers(tmp_path, rules, 1.355), "probe", netlist(tmp_path), rules)


TIE_NETLIST = """.subckt probe HI LO VDD VDDH VSS
*.PININFO HI:O LO:O VDD:B VDDH:B VSS:B
.ends
"""


def tie(tmp_path, rules, hi_on_diffusion=True):
    """A cell without inputs: HI on a gate's poly contact and, unless told otherwise, on a PMOS diffusion contact;
    LO on an NMOS drain."""
    cell = draw.CellDrawing("probe", 3, rules)
    cell.frame()
    devices(cell)
    cell.rect("Activ", 0.11, 2.06, 1.00, 3.20)
    top = 2.10
    if hi_on_diffusion:
        cell.rect("Cont", 0.40, 2.50, 0.56, 2.66)
        top = 2.71
    cell.pin("HI", 0.40, 1.26, 0.56, top)
    cell.pin("LO", *PIN_Y[1:])
    return cell.write(tmp_path / "probe.gds")


def test_cell_without_inputs_has_outputs_only_with_their_antenna_areas(tmp_path, rules):
    text = "\n".join(lef.macro(tie(tmp_path, rules), "probe", netlist(tmp_path, TIE_NETLIST), rules))
    assert "DIRECTION INPUT" not in text
    hi = text[text.index("  PIN HI"):text.index("  END HI")]
    lo = text[text.index("  PIN LO"):text.index("  END LO")]
    assert "DIRECTION OUTPUT" in hi and "ANTENNADIFFAREA" in hi and "ANTENNAGATEAREA" in hi
    assert "ANTENNADIFFAREA" in lo and "ANTENNAGATEAREA" not in lo


def test_output_of_a_cell_without_inputs_on_a_gate_alone_fails(tmp_path, rules):
    with pytest.raises(lef.LefError, match="output pin HI reaches no diffusion"):
        lef.macro(tie(tmp_path, rules, hi_on_diffusion=False), "probe", netlist(tmp_path, TIE_NETLIST), rules)


def hv_probe(tmp_path, rules, a_tracks):
    """An inverter on hv devices alone, with A's bar across a_tracks of the 3.3 V half."""
    cell = draw.CellDrawing("probe", 3, rules)
    cell.frame()
    cell.rect("Activ", 0.11, 9.36, 1.30, 10.34)
    cell.rect("GatPoly", 0.40, 8.60, 0.85, 10.52)
    cell.poly_contact(0.55, 8.82)
    cell.rect("Cont", 0.96, 9.80, 1.12, 9.96)
    low, high = (rules.track_y(track) for track in a_tracks)
    cell.pin("A", 0.40, low - 0.08, 0.56, high + 0.08)
    cell.pin("Y", 0.91, 9.45, 1.17, 10.15)
    return cell.write(tmp_path / "probe.gds")


def test_pin_in_the_3v3_half_lands_on_its_tracks_and_takes_oxide2(tmp_path, rules):
    found = {}
    text = "\n".join(lef.macro(hv_probe(tmp_path, rules, (20, 22)), "probe", netlist(tmp_path), rules, found))
    assert {y for _, y, _ in found["A"]} <= {round(rules.track_y(track) * 1000) for track in range(17, 25)}
    assert found["A"]
    assert "ANTENNAMODEL OXIDE2 ;" in text and "ANTENNAMODEL OXIDE1" not in text


def test_pin_on_the_track_beside_the_upper_vss_rail_alone_fails(tmp_path, rules):
    # track 25 is unusable, so a bar that reaches no other track has no landing
    with pytest.raises(lef.LefError, match="pin A has no Via1 landing"):
        lef.macro(hv_probe(tmp_path, rules, (25, 25)), "probe", netlist(tmp_path), rules)
