import shutil
from pathlib import Path

import pytest

from scolt import cells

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
