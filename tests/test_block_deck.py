from pathlib import Path

import pytest

from scolt import block_deck

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "block_deck"


def edited(tmp_path, name, edit):
    path = tmp_path / name
    path.write_text(edit((CASE / name).read_text()))
    return path


@pytest.fixture(scope="module")
def design():
    return block_deck.read_verilog(CASE / "standin.v")


@pytest.fixture(scope="module")
def nets():
    return block_deck.read_spef(CASE / "standin.spef")


@pytest.fixture(scope="module")
def cells():
    return block_deck.subcircuits(CASE / "cells.spice")


# the routed netlist

def test_routed_netlist_ports_wires_and_instances(design):
    assert design.name == "standin"
    assert design.ports == (("CK", "input"), ("D", "input"), ("X0", "output"), ("VSS", "inout"), ("VDD", "inout"),
                            ("VDDH", "inout"))
    assert design.signal_ports == ["CK", "D", "X0"] and design.wires == ("late",)
    assert [(instance.name, instance.master, instance.pins) for instance in design.instances] == [
        ("FILLER_0_0", "fill_2", ()), ("load", "clock_x1", (("CK", "CK"),)),
        ("line", "late_x1", (("A", "D"), ("Y", "late"))), ("out0", "drive_x1", (("A", "late"), ("X", "X0")))]
    assert design.connections() == {"CK": {"CK", "load/CK"}, "D": {"D", "line/A"}, "X0": {"X0", "out0/X"},
                                    "late": {"line/Y", "out0/A"}}


def test_escaped_names_and_comments_are_read(tmp_path):
    path = edited(tmp_path, "standin.v", lambda text: text.replace("wire late;", "// a comment\n wire \\late ;")
                  .replace(".Y(late)", ".Y(\\late )").replace("module standin", "/* routed\n */ module standin"))
    assert block_deck.read_verilog(path).wires == ("late",)


def test_an_unconnected_pin_is_left_out(tmp_path):
    path = edited(tmp_path, "standin.v", lambda text: text.replace(" clock_x1 load (.CK(CK));",
                                                                   " clock_x1 load (.CK(CK),\n    .Z());"))
    load = block_deck.read_verilog(path).instances[1]
    assert load.pins == (("CK", "CK"),)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("wire late;", "wire [1:0] late;"), "only scalar names"),
    (lambda text: text.replace("wire late;", "wire late;\n assign late = D;"), "cannot read 'assign"),
    (lambda text: text.replace(".A(D)", ".A(1'b0)"), "cannot read the connections of line"),
    (lambda text: text.replace(".A(D)", "D"), "cannot read the connections of line"),
    (lambda text: text.replace(".Y(late)", ".Y(early)"), "early, which is no signal port or wire"),
    (lambda text: text.replace("fill_2 FILLER_0_0 ();", "fill_2 line ();"), "instance name is used twice"),
    (lambda text: text.replace(" input D;\n", ""), "port list and the port declarations"),
    (lambda text: text.replace("wire late;", "wire late;\n wire late;"), "declared twice"),
    (lambda text: text + "module other ();\nendmodule\n", "expected one"),
    (lambda text: text.replace("endmodule", ""), "0 readable modules"),
    (lambda text: text.replace(".A(late),", ".A(late),\n    .A(late),"), "connects a pin twice"),
])
def test_a_garbled_routed_netlist_fails(tmp_path, edit, words):
    with pytest.raises(block_deck.DeckError, match=words):
        block_deck.read_verilog(edited(tmp_path, "standin.v", edit))


def test_a_missing_routed_netlist_fails(tmp_path):
    with pytest.raises(block_deck.DeckError, match="cannot read the routed netlist"):
        block_deck.read_verilog(tmp_path / "none.v")


# the SPEF

def test_spef_nets_in_farads_with_coupling_on_both_sides(nets):
    assert set(nets) == {"CK", "D", "X0", "late"}
    assert nets["X0"].total == pytest.approx(45e-15)
    assert nets["X0"].ground == pytest.approx(40e-15)
    assert nets["X0"].pins == {"X0", "out0/X"}
    assert nets["CK"].ground == pytest.approx(10e-15)
    assert nets["CK"].coupling == {"X0": pytest.approx(5e-15)}
    assert nets["X0"].coupling == {"CK": pytest.approx(5e-15)}
    assert nets["late"].pins == {"line/Y", "out0/A"} and nets["late"].coupling == {}


def test_spef_in_femtofarads(tmp_path):
    def femto(text):
        for value in ("0.015", "0.045", "0.010", "0.005", "0.004", "0.006", "0.003", "0.002"):
            text = text.replace(f" {value}\n", f" {float(value) * 1000:g}\n")
        return text.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    nets = block_deck.read_spef(edited(tmp_path, "standin.spef", femto))
    assert nets["X0"].ground == pytest.approx(40e-15) and nets["CK"].coupling["X0"] == pytest.approx(5e-15)


def test_coupling_listed_by_one_net_only_counts_for_both(tmp_path):
    path = edited(tmp_path, "standin.spef", lambda text: text.replace("*D_NET *3 0.045", "*D_NET *3 0.040")
                  .replace("4 *3:2 *1:3 0.005\n", ""))
    nets = block_deck.read_spef(path)
    assert nets["X0"].coupling == {"CK": pytest.approx(5e-15)} and nets["CK"].coupling == {"X0": pytest.approx(5e-15)}


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("*D_NET *3 0.045", "*D_NET *3 0.046"), "add up to"),
    (lambda text: text.replace("*D_NET *3 0.045", "*D_NET *3 0.04501"), "add up to"),
    (lambda text: text.replace("*D_NET *1 0.015", "*D_NET *1 0.016").replace("4 *1:3 *3:2 0.005", "4 *1:3 *3:2 0.006"),
     "CK lists 6e-15 F to X0"),
    (lambda text: text.replace("3 *3:2 0.015", "3 *9:2 0.015"), r"\*9 is not in the name map"),
    (lambda text: text.replace("3 *3:2 0.015", "3 *5:Q 0.015"), "belongs to no net"),
    (lambda text: text.replace("3 *3:2 0.015", "3 *1:3 0.015"), "to ground at a node of CK"),
    (lambda text: text.replace("3 *3:2 0.015", "3 *3:2 O.015"), "cannot read"),
    (lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 NF"), "capacitance unit"),
    (lambda text: text.replace("*C_UNIT 1 PF\n", ""), "before \\*C_UNIT"),
    (lambda text: text.replace("*D_NET *4 0.004", "*R_NET *4 0.004"), "R_NET"),
    (lambda text: text.rstrip("\n").rsplit("\n", 1)[0], "has no \\*END"),
    (lambda text: text.replace("*I *7:A I *D drive_x1", "*I *7:X I *D drive_x1"), "on both X0 and late"),
    (lambda text: text.replace("2 *7:A 0.002", "2 *7:A -0.002").replace("*D_NET *4 0.004", "*D_NET *4 0"),
     "negative"),
    (lambda text: text.split("*D_NET")[0], "no \\*D_NET"),
    (lambda text: text + "*D_NET *4 0.004\n*END\n", "comes twice"),
])
def test_a_garbled_spef_fails(tmp_path, edit, words):
    with pytest.raises(block_deck.DeckError, match=words):
        block_deck.read_spef(edited(tmp_path, "standin.spef", edit))


def test_a_missing_spef_fails(tmp_path):
    with pytest.raises(block_deck.DeckError, match="cannot read the SPEF"):
        block_deck.read_spef(tmp_path / "none.spef")


# the cells

def test_cell_ports_are_read_without_parameters(tmp_path, cells):
    assert cells == {"clock_x1": ["CK", "VDD", "VDDH", "VSS"], "late_x1": ["A", "Y", "VDD", "VDDH", "VSS"],
                     "drive_x1": ["A", "X", "VDD", "VDDH", "VSS"], "fill_2": ["VDD", "VDDH", "VSS"]}
    path = tmp_path / "cells.spice"
    path.write_text(".SUBCKT inv A Y VDD VSS w=1\n.ends\n")
    assert block_deck.subcircuits(path) == {"inv": ["A", "Y", "VDD", "VSS"]}


@pytest.mark.parametrize("text, words", [
    ("* nothing\n", "no subcircuit"),
    (".subckt inv A Y\n.ends\n.subckt inv A Y\n.ends\n", "twice"),
])
def test_garbled_cell_netlists_fail(tmp_path, text, words):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(block_deck.DeckError, match=words):
        block_deck.subcircuits(path)
    with pytest.raises(block_deck.DeckError, match="cannot read the cell netlist"):
        block_deck.subcircuits(tmp_path / "none.spice")


# the composed subcircuit

def test_composed_subcircuit(design, nets, cells):
    lines = block_deck.compose(design, nets, cells)
    assert lines[0] == ".subckt standin CK D X0 VDD VDDH VSS" and lines[-1] == ".ends standin"
    assert lines[1:5] == ["xFILLER_0_0 VDD VDDH VSS fill_2", "xload CK VDD VDDH VSS clock_x1",
                          "xline D late VDD VDDH VSS late_x1", "xout0 late X0 VDD VDDH VSS drive_x1"]
    capacitors = sorted(line.split()[1:] for line in lines if line.startswith("c"))
    assert capacitors == sorted([["CK", "VSS", "1.000000e-14"], ["D", "VSS", "6.000000e-15"],
                                 ["X0", "VSS", "4.000000e-14"], ["late", "VSS", "4.000000e-15"],
                                 ["CK", "X0", "5.000000e-15"]])


def test_a_net_of_the_netlist_that_the_spef_lacks_fails(design, nets, cells):
    short = {name: net for name, net in nets.items() if name != "late"}
    with pytest.raises(block_deck.DeckError, match="net late is not in the SPEF"):
        block_deck.compose(design, short, cells)


def test_a_spef_net_that_matches_no_netlist_net_fails(design, nets, cells):
    more = dict(nets, early=block_deck.Net(1e-15, {"line/Y"}, 1e-15))
    with pytest.raises(block_deck.DeckError, match="SPEF's net early matches no net"):
        block_deck.compose(design, more, cells)


@pytest.mark.parametrize("pins, words", [
    ({"X0"}, "pin out0/X is in the netlist and not in the SPEF"),
    ({"X0", "out0/X", "line/Y"}, "pin line/Y is in the SPEF and not in the netlist"),
])
def test_a_net_whose_pins_differ_fails(design, nets, cells, pins, words):
    changed = dict(nets, X0=block_deck.Net(nets["X0"].total, pins, nets["X0"].ground, nets["X0"].coupling))
    with pytest.raises(block_deck.DeckError, match=words):
        block_deck.compose(design, changed, cells)


def test_a_cell_missing_from_the_cell_netlist_fails(design, nets, cells):
    with pytest.raises(block_deck.DeckError, match="cell fill_2 of FILLER_0_0 is not in the cell netlist"):
        block_deck.compose(design, nets, {name: ports for name, ports in cells.items() if name != "fill_2"})


@pytest.mark.parametrize("ports, words", [
    (["A", "Y", "Z", "VDD", "VDDH", "VSS"], "the port Z of late_x1 is on no net"),
    (["A", "VDD", "VDDH", "VSS"], "late_x1 has no port Y"),
])
def test_a_cell_whose_ports_differ_from_its_instance_fails(design, nets, cells, ports, words):
    with pytest.raises(block_deck.DeckError, match=words):
        block_deck.compose(design, nets, dict(cells, late_x1=ports))


def test_nets_that_share_a_node_name_fail(tmp_path, nets, cells):
    path = edited(tmp_path, "standin.v", lambda text: text.replace("wire late;", "wire late;\n wire LATE;")
                  .replace("fill_2 FILLER_0_0 ();", "fill_2 FILLER_0_0 ();\n late_x1 other (.A(D), .Y(LATE));"))
    design = block_deck.read_verilog(path)
    more = dict(nets, LATE=block_deck.Net(1e-15, {"other/Y"}, 1e-15))
    more["D"] = block_deck.Net(nets["D"].total, nets["D"].pins | {"other/A"}, nets["D"].ground)
    with pytest.raises(block_deck.DeckError, match="share a node name"):
        block_deck.compose(design, more, cells)
