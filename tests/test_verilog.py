from pathlib import Path

import pytest

from scolt import verilog

CASE = Path(__file__).resolve().parent / "cases" / "verilog_case.lib"


@pytest.fixture(scope="module")
def library():
    return verilog.read(CASE)


def cell(library, name):
    return next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == name)


def test_delays_are_interpolated_at_the_point(library):
    text = verilog.module(cell(library, "nand_case"), library, 0.05, 0.01)
    assert "module nand_case (A, B, Y);" in text
    assert "assign Y = ~(A & B);" in text
    assert "(A => Y) = (0.0400, 0.0500);" in text
    assert "(B => Y) = (0.0410, 0.0510);" in text


def test_delays_scale_to_ns(library):
    text = verilog.module(cell(library, "nand_case"), library, 0.01, 0.002, to_ns=1e-3)
    assert "(A => Y) = (0.0000, 0.0000);" in text


def test_a_cell_without_pins_has_an_empty_module(library):
    assert verilog.module(cell(library, "fill_case"), library, 0.05, 0.01) == "module fill_case;\nendmodule\n"


@pytest.mark.parametrize("slew, load", [(0.0099, 0.01), (0.0901, 0.01), (0.05, 0.0181), (0.05, 0.0019)])
def test_a_point_just_outside_the_tables_fails(library, slew, load):
    with pytest.raises(verilog.VerilogError, match="outside"):
        verilog.module(cell(library, "nand_case"), library, slew, load)


def test_an_output_without_function_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(CASE.read_text().replace('function : "!(A&B)";', ""))
    library = verilog.read(path)
    with pytest.raises(verilog.VerilogError, match="no function"):
        verilog.module(cell(library, "nand_case"), library, 0.05, 0.01)


def test_a_garbled_or_missing_library_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(CASE.read_text().replace("cell (fill_case) {", "cell (fill_case) {{"))
    with pytest.raises(verilog.VerilogError, match="no readable Liberty"):
        verilog.read(path)
    with pytest.raises(verilog.VerilogError, match="cannot read"):
        verilog.read(tmp_path / "absent.lib")
