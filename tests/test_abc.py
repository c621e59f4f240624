import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from scolt import characterise, libwrite, spice
from test_libwrite import CORNER, SMALL, flop, inverter, shifter

ROOT = Path(__file__).resolve().parent.parent
CONVERTERS = ("lsup_x1", "lsdcvs_x1")
CELL_ROW = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+\d+\s+A\s*=", re.M)
LIBRARY_LINE = re.compile(r'^Library "(\S+)" from .* has \d+ cells', re.M)
MAPPED = re.compile(r"^\s*\\?(\S+) _DFF_P_ \(", re.M)
REGISTER = "module reg1 (input clk, input d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n"


def kit_library():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    assert path.exists(), f"no kit Liberty at {path}"
    return path


def print_lib(*libraries):
    """What yosys-abc's print_lib lists after reading the libraries together, with the skipped cells named."""
    if shutil.which("yosys-abc") is None:
        raise AssertionError("yosys-abc is not on the PATH")
    script = f"read_lib -w {' '.join(str(path) for path in libraries)}; print_lib"
    done = subprocess.run(["yosys-abc", "-c", script], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def usable_cells(output, libraries):
    """Cells that print_lib files in a gate class; the output must say that every library was read."""
    read = LIBRARY_LINE.findall(output)
    if sorted(read) != sorted(libraries):
        raise AssertionError(f"yosys-abc read the libraries {read}, expected {libraries}")
    if "Class" not in output:
        raise AssertionError("print_lib listed no gate class")
    return set(CELL_ROW.findall(output))


def skipped_as_dont_use(output):
    return set(re.findall(r'skipped cell "(\S+)" due to dont_use attribute', output))


def test_committed_typical_library_leaves_the_converters_out():
    typical = next(corner for corner in spice.Config(ROOT / "signoff" / "central.toml", ROOT).corners if corner.process == "tt")
    ours = ROOT / "lib" / f"scolt_{typical.name}.lib"
    output = print_lib(kit_library(), ours)
    cells = usable_cells(output, ["sg13g2_stdcell_typ_1p20V_25C", f"scolt_{typical.name}"])
    assert {"sg13g2_buf_1", "sg13g2_inv_1", "inv_x1"} <= cells
    assert not cells & set(CONVERTERS), f"usable converters: {sorted(cells & set(CONVERTERS))}"
    assert set(CONVERTERS) <= skipped_as_dont_use(output)


def test_written_level_shifter_is_not_usable(tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(libwrite.library(CORNER, [shifter(), inverter()], characterise.Settings(SMALL)))
    output = print_lib(kit_library(), path)
    cells = usable_cells(output, ["sg13g2_stdcell_typ_1p20V_25C", f"scolt_{CORNER.name}"])
    assert "inv_case" in cells
    assert "shift_case" not in cells
    assert "shift_case" in skipped_as_dont_use(output)


@pytest.mark.parametrize("output", ["", 'Library "kit" from "kit.lib" has 1 cells\nClass 0 : Cells = 1\n    0   : a  0   A = 1\n',
                                    "garbled\n"])
def test_output_without_both_libraries_or_classes_fails(output):
    with pytest.raises(AssertionError):
        usable_cells(output, ["kit", "ours"])


def dff_mapping(library, folder):
    """The cell that Yosys's dfflibmap puts in place of $_DFF_P_, after reading the library with read_liberty -lib;
    None where it finds none and stops."""
    if shutil.which("yosys") is None:
        raise AssertionError("yosys is not on the PATH")
    (folder / "reg1.v").write_text(REGISTER)
    script = f"read_liberty -lib {library}; read_verilog {folder / 'reg1.v'}; synth -top reg1; dfflibmap -liberty {library}; stat"
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=120)
    if "cannot be legalized" in done.stderr:
        return None
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    found = MAPPED.findall(done.stdout)
    assert len(found) <= 1, f"dfflibmap names {found}"
    return found[0] if found else None


def test_committed_typical_library_maps_a_rising_edge_register_onto_dff_x1(tmp_path):
    typical = next(corner for corner in spice.Config(ROOT / "signoff" / "central.toml", ROOT).corners if corner.process == "tt")
    assert dff_mapping(ROOT / "lib" / f"scolt_{typical.name}.lib", tmp_path) == "dff_x1"


def test_written_flip_flop_maps_and_a_library_without_one_does_not(tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(libwrite.library(CORNER, [flop(), inverter()], characterise.Settings(SMALL)))
    assert dff_mapping(path, tmp_path) == "flop_case"
    path.write_text(libwrite.library(CORNER, [inverter()], characterise.Settings(SMALL)))
    assert dff_mapping(path, tmp_path) is None


def test_written_flip_flop_is_read_by_abc_as_a_sequential_cell(tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(libwrite.library(CORNER, [flop(), inverter()], characterise.Settings(SMALL)))
    output = print_lib(kit_library(), path)
    assert "inv_case" in usable_cells(output, ["sg13g2_stdcell_typ_1p20V_25C", f"scolt_{CORNER.name}"])
    assert 'skipped sequential cell "flop_case"' in output
