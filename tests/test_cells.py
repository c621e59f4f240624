import shutil
import tomllib
from pathlib import Path

import pytest

from scolt import cells, template

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "switch_x1"
GOOD = {"type": "LH", "input_volts": [0.95, 1.32], "output_volts": [3.0, 3.6]}


def test_level_shifter_table_is_read():
    assert cells.level_shifter("c", GOOD) == {"type": "LH", "input_volts": (0.95, 1.32), "output_volts": (3.0, 3.6)}


@pytest.mark.parametrize("table, message", [
    (None, "needs a \\[level_shifter\\] table"),
    (GOOD | {"type": "up"}, "LH or HL"),
    (GOOD | {"input_volts": [1.32, 0.95]}, "low above 0 and below high"),
    (GOOD | {"input_volts": [1.2, 1.2]}, "low above 0 and below high"),
    (GOOD | {"output_volts": [3.0]}, "low above 0 and below high"),
    (GOOD | {"output_volts": ["3.0", "3.6"]}, "low above 0 and below high"),
    (GOOD | {"input_volts": [True, 1.32]}, "low above 0 and below high"),
    (GOOD | {"input_volts": [0.95, 3.0]}, "disagree"),
    (GOOD | {"type": "HL"}, "disagree"),
])
def test_garbled_level_shifter_table_fails(table, message):
    with pytest.raises(cells.CellError, match=message):
        cells.level_shifter("c", table)


def test_ranges_that_just_clear_each_other_pass():
    assert cells.level_shifter("c", GOOD | {"input_volts": [0.95, 2.99]})["input_volts"] == (0.95, 2.99)


def test_level_shifter_table_without_the_role_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    path = tmp_path / "case" / "cells" / "switch_x1" / "cell.toml"
    path.write_text(path.read_text() + '\n[level_shifter]\ntype = "LH"\n')
    with pytest.raises(cells.CellError, match="needs role"):
        cells.Cell("switch_x1", tmp_path / "case", root=tmp_path / "case")


def test_level_shifter_role_is_read_from_cell_toml(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    path = tmp_path / "case" / "cells" / "switch_x1" / "cell.toml"
    path.write_text('role = "level_shifter"\n' + path.read_text() + '\n[level_shifter]\ntype = "LH"\n'
                    'input_volts = [0.95, 1.32]\noutput_volts = [3.0, 3.6]\n')
    cell = cells.Cell("switch_x1", tmp_path / "case", root=tmp_path / "case")
    assert cell.level_shifter["type"] == "LH" and cells.Cell("switch_x1", CASE, root=CASE).level_shifter is None


def test_unknown_role_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    path = tmp_path / "case" / "cells" / "switch_x1" / "cell.toml"
    path.write_text('role = "levelshifter"\n' + path.read_text())
    with pytest.raises(cells.CellError, match="none of logic, tap, level_shifter"):
        cells.Cell("switch_x1", tmp_path / "case", root=tmp_path / "case")


def test_fill_role_comes_from_the_template():
    assert cells.Cell("switch_x1", CASE, root=CASE, fill=["fill_4", "switch_x1"]).role == "fill"
    assert cells.Cell("switch_x1", CASE, root=CASE, fill=["fill_4", "fill_1"]).role == "logic"


@pytest.mark.parametrize("fill", [["fill_4"], ["switch_x1"]], ids=["cell_toml_only", "both"])
def test_fill_role_in_cell_toml_fails(tmp_path, fill):
    shutil.copytree(CASE, tmp_path / "case")
    path = tmp_path / "case" / "cells" / "switch_x1" / "cell.toml"
    path.write_text('role = "fill"\n' + path.read_text())
    with pytest.raises(cells.CellError, match=r"listed under \[fill\] in template.toml"):
        cells.Cell("switch_x1", tmp_path / "case", root=tmp_path / "case", fill=fill)


@pytest.mark.parametrize("role", ["logic", "tap"])
def test_fill_cell_with_a_role_of_its_own_fails(role):
    with pytest.raises(cells.CellError, match=f"fill cell in template.toml, and its cell.toml gives role '{role}'"):
        cells.role("fill_4", {"role": role}, ["fill_4", "fill_1"])


def test_garbled_fill_list_stops_the_cell(monkeypatch):
    data = tomllib.loads(template.TEMPLATE.read_text())
    data["fill"]["cells"] = ["fill_4", "fill_4"]
    monkeypatch.setattr(template, "load", lambda: template.Template(data))
    with pytest.raises(cells.CellError, match="fill.cells must name each fill cell once"):
        cells.Cell("switch_x1", CASE, root=CASE)


def test_project_cells_agree_with_the_fill_list():
    fill = template.load().fill
    found = {path.parent.name: cells.role(path.parent.name, tomllib.loads(path.read_text()), fill)
             for path in (ROOT / "cells").glob("*/cell.toml")}
    assert set(fill) <= set(found)
    assert sorted(name for name, role in found.items() if role == "fill") == sorted(fill)


def test_fill_cells_are_listed_widest_first():
    # every cell takes the row's height, so area orders them by width
    fill = template.load().fill
    areas = [cells.lef_area(ROOT / "lef" / f"{name}.lef", name) for name in fill]
    assert len(areas) > 1 and areas == sorted(set(areas), reverse=True)


def test_fill_cell_without_a_size_fails(tmp_path):
    lines = (ROOT / "lef" / "fill_4.lef").read_text().splitlines()
    path = tmp_path / "fill_4.lef"
    path.write_text("\n".join(line for line in lines if not line.strip().startswith("SIZE")))
    with pytest.raises(cells.CellError, match="no SIZE for fill_4"):
        cells.lef_area(path, "fill_4")


FLOP = Path(__file__).resolve().parent / "cases" / "swff_x1"
GOOD_FF = {"clocked_on": "CK", "next_state": "D", "nets": {"m": "!CK & D | CK & IQ", "s": "IQ"}}


def test_ff_table_is_read():
    found = cells.flip_flop("c", GOOD_FF, ["D", "CK"], {"m", "s"})
    assert found["clocked_on"] == "CK"
    assert [(bit["state"], bit["inverse"], bit["next_state"].text) for bit in found["bits"]] == [("IQ", "IQN", "D")]
    assert found["nets"]["m"]({"CK": 1, "D": 0, "IQ": 1}) == 1 and found["nets"]["m"]({"CK": 0, "D": 0, "IQ": 1}) == 0


TWO_BITS = {"clocked_on": "CK", "next_state": {"IQ0": "D0", "IQ1": "D1"},
            "nets": {"m0": "!CK & D0 | CK & IQ0", "m1": "!CK & D1 | CK & IQ1"}}


def test_ff_table_of_two_bits_is_read():
    found = cells.flip_flop("c", TWO_BITS, ["D0", "D1", "CK"], {"m0", "m1"})
    assert [(bit["state"], bit["inverse"], bit["next_state"].text) for bit in found["bits"]] == [("IQ0", "IQN0", "D0"), ("IQ1", "IQN1", "D1")]
    assert found["nets"]["m1"]({"CK": 1, "D0": 0, "D1": 0, "IQ0": 0, "IQ1": 1}) == 1


@pytest.mark.parametrize("next_state, message", [
    ({}, "a table of functions"),
    (["D0"], "a table of functions"),
    ({"IQ": "D0", "IQ1": "D1"}, "state 'IQ'"),
    ({"IQX": "D0", "IQ1": "D1"}, "state 'IQX'"),
    ({"IQ0": "D0", "IQ1": "CK"}, "no data inputs"),
    ({"IQ0": "D0", "IQ1": "D1 |"}, "readable function"),
])
def test_garbled_ff_table_of_two_bits_fails(next_state, message):
    with pytest.raises(cells.CellError, match=message):
        cells.flip_flop("c", TWO_BITS | {"next_state": next_state}, ["D0", "D1", "CK"], {"m0", "m1"})


def test_storage_net_of_two_bits_that_names_a_state_of_no_bit_fails():
    with pytest.raises(cells.CellError, match="names IQ2"):
        cells.flip_flop("c", TWO_BITS | {"nets": {"m0": "IQ2"}}, ["D0", "D1", "CK"], {"m0", "m1"})


@pytest.mark.parametrize("table, message", [
    ("CK", "must be a table"),
    (GOOD_FF | {"clear": "R"}, "unknown keys clear"),
    (GOOD_FF | {"clocked_on": "C"}, "must name an input"),
    ({key: value for key, value in GOOD_FF.items() if key != "next_state"}, "next_state is missing"),
    (GOOD_FF | {"next_state": "D &"}, "readable function"),
    (GOOD_FF | {"next_state": "CK"}, "no data inputs"),
    (GOOD_FF | {"next_state": "E"}, "no data inputs"),
    (GOOD_FF | {"nets": {}}, "level of each storage net"),
    (GOOD_FF | {"nets": {"m": "D", "x": "IQ"}}, "x is not in the extracted netlist"),
    (GOOD_FF | {"nets": {"m": "D & Q"}}, "names Q"),
    (GOOD_FF | {"nets": {"m": "D +"}}, "ff.nets.m"),
])
def test_garbled_ff_table_fails(table, message):
    with pytest.raises(cells.CellError, match=message):
        cells.flip_flop("c", table, ["D", "CK"], {"m", "s"})


def test_flip_flop_output_that_names_an_input_fails(tmp_path):
    shutil.copytree(FLOP, tmp_path / "case")
    toml = tmp_path / "case" / "cells" / "swff_x1" / "cell.toml"
    toml.write_text(toml.read_text().replace('function = "IQ"', 'function = "D"'))
    with pytest.raises(cells.CellError, match="state variables"):
        cells.Cell("swff_x1", tmp_path / "case", root=tmp_path / "case")


def test_flip_flop_cell_is_read_with_its_storage_nets():
    cell = cells.Cell("swff_x1", FLOP, root=FLOP)
    assert cell.inputs == ["D", "CK"] and cell.outputs == ["Q"] and sorted(cell.ff["nets"]) == ["m", "s"]
    assert cells.Cell("switch_x1", CASE, root=CASE).ff is None
