import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from scolt import block_template, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "floorplan"
ROWS, SITES = 3, 150
FINISHED = "case finished"


def tech_lef():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    assert path.is_file(), f"no tech LEF at {path}"
    return path


def run(tmp_path, *steps):
    """OpenROAD's output after the floorplan steps and then STEPS on a block without instances."""
    if shutil.which("openroad") is None:
        raise AssertionError("openroad is not on the PATH")
    settings = tmp_path / "template.tcl"
    settings.write_text(block_template.tcl(template.load()))
    lines = [f"source {{{settings}}}", f"source {{{ROOT / 'block' / 'floorplan.tcl'}}}",
             f"source {{{CASES / 'edits.tcl'}}}", f"read_lef {{{tech_lef()}}}"]
    lines += [f"read_lef {{{ROOT / 'lef' / name}}}" for name in ("scolt_site.lef", "tap_x1.lef")]
    lines += [f"read_verilog {{{CASES / 'top.v'}}}", "link_design top", f"scolt_floorplan {ROWS} {SITES}", *steps,
              f'puts "{FINISHED}"']
    script = tmp_path / "case.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True, timeout=60,
                          cwd=tmp_path)
    return done.returncode, done.stdout + done.stderr


def passes(tmp_path, *steps):
    status, output = run(tmp_path, *steps)
    assert status == 0 and FINISHED in output.splitlines() and "Error" not in output, output
    return output


def stops(tmp_path, message, *steps):
    status, output = run(tmp_path, *steps)
    assert status != 0 and FINISHED not in output.splitlines(), output
    assert re.search(r"^Error: .*" + re.escape(message), output, re.M), output


def gaps(output):
    """{row: [tap gaps in dbu]} from case_report_gaps."""
    found = {}
    for line in output.splitlines():
        if line.startswith("tap gaps "):
            name, *values = line.split()[2:]
            found[name] = [int(value) for value in values]
    return found


def limit_dbu():
    return round(float(template.load().tap["max_spacing"]) * 1000)


def test_floorplan_and_taps_pass(tmp_path):
    output = passes(tmp_path, "scolt_taps", f"scolt_check_rows {ROWS} {SITES}", "scolt_check_taps",
                    "case_report_gaps")
    found = gaps(output)
    assert sorted(found) == ["ROW_0", "ROW_1", "ROW_2"]
    assert all(0 < gap <= limit_dbu() for row in found.values() for gap in row)


@pytest.mark.parametrize("edit, message", [
    ("case_replace_row 2 420 R0 150", "row ROW_2 starts at y 33.1800, not a whole multiple of the row height"),
    ("case_replace_row 1 1 MX 150", "row ROW_1 starts at y 21.8410, not a whole multiple of the row height"),
    ("case_replace_row 1 0 R0 150", "row ROW_1 is R0, not MX, so rows do not flip alternately"),
    ("case_replace_row 0 0 MX 150", "row ROW_0 is MX, not R0, so rows do not flip alternately"),
    ("case_replace_row 2 0 R0 149", "row ROW_2 has 149 sites, not 150"),
    ("case_replace_row 0 0 R0 151", "row ROW_0 has 151 sites, not 150"),
    ("case_drop_row 1", "floorplan has 2 rows, not 3"),
    ("case_shift_row 1 1 0", "row ROW_1 starts at (11.0410, 21.8400), not straight above the row below"),
    ("case_shift_row 2 480 0", "row ROW_2 starts at (11.5200, 32.7600), not straight above the row below"),
    ("case_shift_row 2 0 10920", "row ROW_2 starts at (11.0400, 43.6800), not straight above the row below"),
    ("case_shift_row 0 1 0", "row ROW_0 starts at x 11.0410, not a whole number of sites from the origin"),
], ids=["one_track_up", "one_dbu_up", "second_row_r0", "first_row_mx", "one_site_short", "one_site_long",
        "row_missing", "one_dbu_right", "one_site_right", "gap_of_a_row", "first_row_off_the_sites"])
def test_row_off_the_template_grid_stops(tmp_path, edit, message):
    stops(tmp_path, message, edit, f"scolt_check_rows {ROWS} {SITES}")


@pytest.mark.parametrize("row", [0, 1])
def test_tap_gap_at_the_limit_passes(tmp_path, row):
    output = passes(tmp_path, "scolt_taps", f"case_tap_gap {row} {limit_dbu()}", "scolt_check_taps", "case_report_gaps")
    assert max(gaps(output)[f"ROW_{row}"]) == limit_dbu()


@pytest.mark.parametrize("row", [0, 1])
def test_tap_gap_one_site_past_the_limit_stops(tmp_path, row):
    site = round(template.load().site_width * 1000)
    limit = float(template.load().tap["max_spacing"])
    stops(tmp_path, f"row ROW_{row} has taps {(limit_dbu() + site) / 1000:.4f} um apart, more than {limit} um",
          "scolt_taps", f"case_tap_gap {row} {limit_dbu() + site}", "scolt_check_taps")


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("edit", ["case_drop_end_tap", "case_move_end_tap_in"])
def test_row_without_its_end_tap_stops(tmp_path, edit, side):
    stops(tmp_path, "row ROW_1 does not have tap_x1 at both ends", "scolt_taps", f"{edit} 1 {side}", "scolt_check_taps")
