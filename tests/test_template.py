import re
import tomllib
from pathlib import Path

import pytest

from scolt import template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GRID = 0.005


def write(tmp_path, data, name="template.toml"):
    lines = []
    for table, body in data.items():
        lines.append(f"[{table}]")
        for key, value in body.items():
            lines.append(f"{key} = {toml_value(value)}")
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def toml_value(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def shifted(key, side, delta):
    data = tomllib.loads(template.TEMPLATE.read_text())
    half, name = key.split(".")
    span = list(data[half][name])
    span[side] = round(span[side] + delta, 4)
    data[half][name] = span
    return data


def rules_broken(path):
    return {(rule, what) for rule, what, _, _ in template.violations(template.load(path))}


def test_template_meets_every_rule():
    assert template.violations(template.load()) == []


def test_template_rows_are_all_judged():
    rows = template.rule_values(template.load())
    assert {rule for rule, *_ in rows} >= {"TGO.c", "TGO.a", "TGO.b", "NW.b1", "NW.c", "NW.c1", "NW.d", "NW.d1", "NW.e",
                                            "pSD.i", "pSD.i1", "pSD.j", "pSD.j1", "pSD.d1", "Act.b", "M1.b"}


def test_thick_oxide_027_from_gate_is_rejected():
    broken = rules_broken(CASES / "template_tgo_027.toml")
    assert ("TGO.c", "ThickGateOx beyond the hv PMOS gate across its width") in broken


# one grid step past each limit, on the side that the rule reads
PAST = [
    ("hv.thick_oxide", 0, +GRID, "TGO.c", "hv PMOS gate"),
    ("hv.thick_oxide", 1, -0.66 - GRID, "TGO.c", "hv NMOS gate"),
    ("hv.thick_oxide", 1, -GRID, "TGO.a", "upper substrate tie"),
    ("hv.thick_oxide", 0, -GRID, "TGO.b", "VDDH tie"),
    ("hv.nwell", 0, -GRID, "NW.b1", "two NWells"),
    ("lv.nwell", 0, +GRID, "NW.c", "lv PMOS"),
    ("hv.nwell", 1, -GRID, "NW.c1", "hv PMOS"),
    ("lv.nmos_active", 1, +0.14 + GRID, "NW.d", "lv NMOS"),
    ("hv.nmos_active", 0, -GRID, "NW.d1", "hv NMOS"),
    ("lv.nwell", 1, -GRID, "NW.e", "VDD tie"),
    ("hv.nwell", 0, +GRID, "NW.e", "VDDH tie"),
    ("lv.psd", 0, +GRID, "pSD.i", "lv PMOS gate"),
    ("hv.psd", 0, +GRID, "pSD.i1", "hv PMOS gate"),
    ("lv.psd", 1, +GRID, "pSD.d1", "VDD tie"),
    ("lv.nmos_active", 0, -GRID, "pSD.j", "lower tie pSD to the lv NMOS"),
    ("lv.substrate_tie_psd", 0, -GRID, "pSD.j", "flipped row"),
    ("hv.nmos_active", 1, +GRID, "pSD.j1", "upper tie pSD to the hv NMOS"),
    ("hv.substrate_tie_psd", 1, +GRID, "pSD.j1", "flipped row"),
]


@pytest.mark.parametrize("key,side,delta,rule,what", PAST)
def test_one_step_past_each_limit_is_rejected(tmp_path, key, side, delta, rule, what):
    broken = rules_broken(write(tmp_path, shifted(key, side, delta)))
    assert any(found == rule and what in text for found, text in broken), broken


@pytest.mark.parametrize("key,side,delta,rule,what", PAST)
def test_the_limit_itself_is_accepted(tmp_path, key, side, delta, rule, what):
    # the same move, one grid step short, stays legal unless the step was the whole margin
    short = delta - GRID if delta > 0 else delta + GRID
    broken = rules_broken(write(tmp_path, shifted(key, side, short)))
    assert not any(found == rule and what in text for found, text in broken), broken


def test_enclosure_takes_the_nearer_side_in_both_orders():
    assert template._enclosure((0.0, 10.0), (1.0, 9.5)) == 0.5
    assert template._enclosure((0.0, 10.0), (0.5, 9.0)) == 0.5


def test_space_reads_both_orders():
    assert template._space((0.0, 1.0), (1.5, 2.0)) == 0.5
    assert template._space((1.5, 2.0), (0.0, 1.0)) == 0.5


def test_pin_on_track_25_breaks_m1b(tmp_path):
    data = tomllib.loads(template.TEMPLATE.read_text())
    data["pins"]["hv_tracks"] = [17, 25]
    data["pins"]["unusable_tracks"] = [1, 8, 10, 14, 16]
    broken = rules_broken(write(tmp_path, data))
    assert ("M1.b", "Via1 landing on pin track 25 to the nearest rail") in broken


def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.load(tmp_path / "none.toml")


def test_garbled_template_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[site\nname = ")
    with pytest.raises(template.TemplateError, match="not TOML"):
        template.load(path)


def test_template_missing_a_span_fails(tmp_path):
    data = tomllib.loads(template.TEMPLATE.read_text())
    del data["hv"]["thick_oxide"]
    with pytest.raises(template.TemplateError, match="thick_oxide"):
        template.load(write(tmp_path, data))


def test_template_without_fill_cells_fails(tmp_path):
    data = tomllib.loads(template.TEMPLATE.read_text())
    del data["fill"]
    with pytest.raises(template.TemplateError, match="fill"):
        template.load(write(tmp_path, data))


@pytest.mark.parametrize("fill", [[], "fill_4", ["fill_4", 4], ["fill_4", ""], ["fill_4", "fill_1", "fill_4"]],
                         ids=["empty", "not_a_list", "number", "blank", "twice"])
def test_garbled_fill_list_fails(fill):
    data = tomllib.loads(template.TEMPLATE.read_text())
    data["fill"]["cells"] = fill
    with pytest.raises(template.TemplateError, match="fill.cells must name each fill cell once"):
        template.Template(data)


def test_template_with_an_empty_span_fails(tmp_path):
    data = tomllib.loads(template.TEMPLATE.read_text())
    data["lv"]["pmos_active"] = [3.2, 2.06]
    with pytest.raises(template.TemplateError, match="empty"):
        template.load(write(tmp_path, data))


def test_height_must_be_whole_tracks(tmp_path):
    data = tomllib.loads(template.TEMPLATE.read_text())
    data["site"]["height"] = 10.5
    with pytest.raises(template.TemplateError, match="tracks"):
        template.load(write(tmp_path, data))


def test_no_other_source_repeats_the_row_height():
    height = re.compile(r"10\.92\b")
    sources = [path for pattern in ("scolt/*.py", "cells/*/layout.py") for path in ROOT.glob(pattern)]
    assert sources
    assert [path.name for path in sources if height.search(path.read_text())] == []


def test_via1_pads_take_the_kit_enclosure_in_both_orientations():
    assert template.load().via1_pads() == ((0.105, 0.145), (0.145, 0.105))


@pytest.mark.parametrize("enclosure", [[0.05, 0.01], [0.01, 0.05, 0.05], ["wide"]])
def test_garbled_via1_enclosure_fails(enclosure):
    data = tomllib.loads(template.TEMPLATE.read_text())
    data["pins"]["via1_enclosure"] = enclosure
    with pytest.raises(template.TemplateError):
        template.Template(data)
