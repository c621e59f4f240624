import pytest

from scolt import block_netlist

HEAD = "* NGSPICE file created from central.ext - technology: ihp-sg13g2\n\n.subckt central CK D X0 VDD VDDH VSS\n"
NMOS = "X0 a D VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=0.82u l=0.13u"
PMOS = "X1 X0 a VDDH VDDH sg13_hv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.45u"
CAP = "C0 a VSS 1.25f"


def netlist(*body):
    return HEAD + "\n".join(body) + "\n.ends\n"


def test_every_mosfet_gets_pre_layout_0_and_nothing_else_changes():
    text, ports, count = block_netlist.rewrite(netlist(NMOS, CAP, PMOS))
    lines = text.split("\n")
    assert count == 2
    assert ports == ["CK", "D", "X0", "VDD", "VDDH", "VSS"]
    assert f"{NMOS} pre_layout=0" in lines and f"{PMOS} pre_layout=0" in lines
    assert CAP in lines
    assert sum("pre_layout" in line for line in lines) == 2


def test_a_continued_mosfet_line_is_joined_and_rewritten():
    first, rest = NMOS.split(" ad=")
    text, _, count = block_netlist.rewrite(netlist(first, f"+ ad={rest}"))
    assert count == 1
    assert f"{NMOS} pre_layout=0" in text.split("\n")


def test_all_four_kinds_of_mosfet_are_rewritten():
    lines = [NMOS.replace("sg13_lv_nmos", model).replace("X0 ", f"X{index} ", 1)
             for index, model in enumerate(block_netlist.MOSFETS)]
    text, _, count = block_netlist.rewrite(netlist(*lines))
    assert count == 4
    assert text.count("pre_layout=0") == 4


@pytest.mark.parametrize("line, words", [
    ("X2 a b c d sg13_lv_nmos_rf w=1u l=0.13u", "no MOSFET"),
    ("X2 a b c sg13_lv_nmos w=1u l=0.13u", "no MOSFET"),
    ("X2 a b inv_x1", "no MOSFET"),
    (f"{NMOS} pre_layout=1", "already sets pre_layout"),
    ("R0 a b 10", "neither a MOSFET nor a capacitor"),
    ("C1 a VSS", "no capacitor with a value"),
    ("C1 a VSS lots", "no capacitor with a value"),
    (".subckt other A B", "a second .subckt"),
])
def test_a_line_that_is_not_a_plain_mosfet_or_capacitor_fails(line, words):
    with pytest.raises(block_netlist.NetlistError, match=words):
        block_netlist.rewrite(netlist(NMOS, line))


@pytest.mark.parametrize("text, words", [
    ("", "no complete .subckt"),
    (HEAD + NMOS + "\n", "no complete .subckt"),
    (netlist(CAP), "no MOSFET"),
    (netlist(NMOS) + CAP + "\n", "outside the subcircuit"),
    ("+ w=1u\n" + netlist(NMOS), "continuation with no line before it"),
])
def test_a_garbled_or_empty_netlist_fails(text, words):
    with pytest.raises(block_netlist.NetlistError, match=words):
        block_netlist.rewrite(text)


def test_main_writes_the_rewritten_netlist_and_fails_on_a_missing_one(tmp_path, capsys):
    raw, out = tmp_path / "central.raw.spice", tmp_path / "central.spice"
    raw.write_text(netlist(NMOS, CAP))
    assert block_netlist.main([str(raw), str(out)]) == 0
    assert f"{NMOS} pre_layout=0" in out.read_text()
    assert block_netlist.main([str(tmp_path / "missing.spice"), str(tmp_path / "other.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "other.spice").exists()
