from pathlib import Path

import pytest

from scolt import spice, verilog

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "verilog_case.lib"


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


CONFIG = ROOT / "signoff" / "central.toml"


def typical_build(tmp_path, text=None):
    """A build folder whose typical Liberty is the case library."""
    typical = next(corner for corner in spice.Config(CONFIG, ROOT).corners if corner.process == "tt")
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"scolt_{typical.name}.lib").write_text(CASE.read_text() if text is None else text)
    return tmp_path


def test_main_writes_one_model_per_cell(tmp_path):
    build = typical_build(tmp_path)
    assert verilog.main(["--config", str(CONFIG), "--build", str(build), "nand_case", "fill_case"]) == 0
    text = (build / "verilog" / "nand_case.v").read_text()
    assert text.startswith("// written by scolt/verilog.py; path delays from the typical Liberty at 50 ps input slew "
                           "and 10 fF load\n`timescale 1ns/1ps\n\nmodule nand_case (A, B, Y);\n")
    assert "(A => Y) = (0.0400, 0.0500);" in text
    assert (build / "verilog" / "fill_case.v").read_text().endswith("module fill_case;\nendmodule\n")


def test_main_writes_a_cell_without_inputs_with_constant_outputs_and_no_path(tmp_path):
    build = typical_build(tmp_path)
    assert verilog.main(["--config", str(CONFIG), "--build", str(build), "tie_case", "buf_case"]) == 0
    text = (build / "verilog" / "tie_case.v").read_text()
    assert text == ("// written by scolt/verilog.py from the typical Liberty; the cell has no input and so no path delay\n"
                    "`timescale 1ns/1ps\n\nmodule tie_case (HI, LO);\n  output HI;\n  output LO;\n\n"
                    "  assign HI = 1'b1;\n  assign LO = 1'b0;\nendmodule\n")
    # a cell with one input keeps its path delays
    assert (build / "verilog" / "buf_case.v").read_text().startswith("// written by scolt/verilog.py; path delays")
    assert "specify" in (build / "verilog" / "buf_case.v").read_text()


@pytest.mark.parametrize("change, message", [(None, "cannot read"), ("cell", "has no cell absent_case"),
                                             ("unit", "no capacitive_load_unit")])
def test_main_fails_on_a_missing_configuration_cell_or_unit(tmp_path, capsys, change, message):
    config = CONFIG if change else tmp_path / "absent.toml"
    text = CASE.read_text().replace("  capacitive_load_unit (1, pf);\n", "") if change == "unit" else None
    build = typical_build(tmp_path, text)
    names = ["nand_case", "absent_case"] if change == "cell" else ["nand_case"]
    assert verilog.main(["--config", str(config), "--build", str(build), *names]) == 1
    assert message in capsys.readouterr().err


def test_a_buffer_is_a_gate_primitive(library):
    text = verilog.module(cell(library, "buf_case"), library, 0.05, 0.01)
    assert "  buf (X, A);\n" in text and "assign" not in text


def test_flip_flop_is_a_state_table_with_its_edge_path_and_checks(library):
    text = verilog.module(cell(library, "flop_case"), library, 0.05, 0.01)
    assert text.startswith("primitive flop_case_state (IQ, D, CK);\n")
    assert "  flop_case_state next (IQ, D, CK);\n  buf (Q, IQ);\n" in text
    assert "module flop_case (D, CK, Q);" in text
    assert "    (posedge CK => (Q +: D)) = (0.1300, 0.2300);" in text
    assert "    $setup(posedge D, posedge CK, 0.0400);\n    $hold(posedge CK, posedge D, 0.0200);" in text
    assert "    $width(posedge CK, 0.1500);\n    $width(negedge CK, 0.1200);" in text


def test_a_negative_limit_goes_into_setuphold(library):
    text = verilog.module(cell(library, "flop_case"), library, 0.05, 0.01)
    assert "    $setuphold(posedge CK, negedge D, 0.0500, -0.0250);" in text
    assert "$setup(negedge D" not in text and "$hold(posedge CK, negedge D" not in text


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "hold_falling timing group"),
    ('values ("0.080, 0.160");', "", "has no values"),
    ('values ("0.080, 0.160");', 'values ("0.080, 0.160, 0.2");', "does not fit"),
    ('next_state : "D";', 'next_state : "!D";', "one data pin"),
    ('function : "IQ";', 'function : "D";', "function 'D'"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "other than rising_edge"),
])
def test_a_flip_flop_the_model_cannot_take_fails(tmp_path, old, new, message):
    path = tmp_path / "case.lib"
    text = CASE.read_text()
    head, flop = text.split("  cell (flop_case) {")
    path.write_text(head + "  cell (flop_case) {" + flop.replace(old, new, 1))
    library = verilog.read(path)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.module(cell(library, "flop_case"), library, 0.05, 0.01)


def test_two_bit_flip_flop_has_one_state_per_bit_on_one_table(library):
    text = verilog.module(cell(library, "flop2_case"), library, 0.05, 0.01)
    assert text.count("primitive ") == 1 and text.startswith("primitive flop2_case_state (Q, D, CK);\n")
    assert "module flop2_case (D0, D1, CK, Q0, Q1);" in text and "  wire IQ0, IQ1;\n" in text
    assert "  flop2_case_state next0 (IQ0, D0, CK);\n  flop2_case_state next1 (IQ1, D1, CK);\n" in text
    assert "  buf (Q0, IQ0);\n  not (Q1, IQ1);\n" in text
    assert "    (posedge CK => (Q0 +: D0)) = (0.1000, 0.2000);\n    (posedge CK => (Q1 -: D1)) = (0.3000, 0.4000);" in text
    assert "    $setup(posedge D0, posedge CK, 0.0100);\n    $hold(posedge CK, posedge D0, 0.0120);" in text
    assert "    $setup(negedge D1, posedge CK, 0.0210);\n    $hold(posedge CK, negedge D1, 0.0230);" in text
    assert text.count("$width(") == 2


@pytest.mark.parametrize("old, new, message", [
    ('next_state : "D1";', 'next_state : "D0";', "one data pin per bit"),
    ('clocked_on : "CK";\n      next_state : "D1";', 'clocked_on : "D0";\n      next_state : "D1";', "share one clock"),
    ('function : "IQN1";', 'function : "IQ2";', "function 'IQ2'"),
])
def test_a_two_bit_flip_flop_the_model_cannot_take_fails(tmp_path, old, new, message):
    path = tmp_path / "case.lib"
    head, flop = CASE.read_text().split("  cell (flop2_case) {")
    assert old in flop
    path.write_text(head + "  cell (flop2_case) {" + flop.replace(old, new, 1))
    library = verilog.read(path)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.module(cell(library, "flop2_case"), library, 0.05, 0.01)


def test_flip_flop_checks_outside_the_table_fail(library):
    with pytest.raises(verilog.VerilogError, match="outside"):
        verilog.module(cell(library, "flop_case"), library, 0.0901, 0.01)
