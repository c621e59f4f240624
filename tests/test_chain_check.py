from pathlib import Path

import pytest

from scolt import chain_check

CASES = Path(__file__).resolve().parent / "cases" / "chain"


def run(drc="drc_clean.rpt", access="access_clean.txt", log="log_clean.txt"):
    return chain_check.check(CASES / drc, CASES / access, CASES / log)


def test_clean_run_passes_and_reports_counts():
    summary, problems = run()
    assert problems == []
    assert "0 DRC violations" in summary and "57 instances in 5 rows" in summary
    assert "inv_x1/A N 3 FN 3 S 3 FS 3" in summary and "inv_x1/Y N 6 FN 6 S 6 FS 6" in summary


@pytest.mark.parametrize("case, expected", [
    ({"drc": "drc_one.rpt"}, "1 violations: Short on Metal1"),
    ({"access": "access_zero.txt"}, "inv_x1/A has no access point in FS"),
    ({"log": "log_drt0073.txt"}, "DRT-0073"),
    ({"drc": "missing.rpt"}, "cannot read the DRC report"),
    ({"access": "missing.txt"}, "cannot read the access point dump"),
    ({"log": "missing.txt"}, "cannot read the OpenROAD log"),
    ({"drc": "drc_garbled.rpt"}, "cannot parse"),
    ({"access": "access_garbled.txt"}, "'six' is not a whole number"),
])
def test_faults_fail(case, expected):
    _, problems = run(**case)
    assert any(expected in problem for problem in problems), problems


def write_access(tmp_path, replace, by):
    text = (CASES / "access_clean.txt").read_text()
    assert replace in text
    path = tmp_path / "access.txt"
    path.write_text(text.replace(replace, by))
    return path


def test_missing_section_fails(tmp_path):
    path = write_access(tmp_path, "[pins]\ninv_x1 A\ninv_x1 Y\n", "")
    with pytest.raises(chain_check.ChainCheckError, match=r"no section \[pins\]"):
        chain_check.read_access(path)


def test_missing_orientation_fails(tmp_path):
    path = write_access(tmp_path, "inv_x1 Y S 2 6\n", "")
    _, problems = chain_check.check(CASES / "drc_clean.rpt", path, CASES / "log_clean.txt")
    assert problems == ["no access point count for inv_x1/Y in S"]


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_least_class_counts(tmp_path, first, second):
    path = write_access(tmp_path, "inv_x1 A N 1 3\n", f"inv_x1 A N 1 {first}\ninv_x1 A N 4 {second}\n")
    assert chain_check.read_access(path)["access"][("inv_x1", "A", "N")] == 2


def test_orientation_never_placed_fails(tmp_path):
    path = write_access(tmp_path, "inv_x1 FN 9\n", "")
    text = path.read_text().replace("instances 57", "instances 48")
    text = text.replace("inv_x1 A FN 0 3\ninv_x1 Y FN 0 6\n", "")
    path.write_text(text)
    _, problems = chain_check.check(CASES / "drc_clean.rpt", path, CASES / "log_clean.txt")
    assert problems == ["inv_x1 is not placed in FN"]


def test_placement_listed_twice_fails(tmp_path):
    path = write_access(tmp_path, "inv_x1 FN 9\n", "inv_x1 FN 4\ninv_x1 FN 5\n")
    with pytest.raises(chain_check.ChainCheckError, match="inv_x1 in FN is listed twice"):
        chain_check.read_access(path)


@pytest.mark.parametrize("line", ["inv_x1 A N 1", "inv_x1 A N 1 3 3"], ids=["four_fields", "six_fields"])
def test_access_line_with_too_few_or_too_many_fields_fails(tmp_path, capsys, line):
    path = write_access(tmp_path, "inv_x1 A N 1 3\n", f"{line}\n")
    _, problems = chain_check.check(CASES / "drc_clean.rpt", path, CASES / "log_clean.txt")
    assert problems == [f"{path}:19: cannot parse {line!r}"]
    assert chain_check.main(["--drc", str(CASES / "drc_clean.rpt"), "--access", str(path), "--log", str(CASES / "log_clean.txt")]) == 1
    assert f"chain: FAIL {path}:19: cannot parse" in capsys.readouterr().out
