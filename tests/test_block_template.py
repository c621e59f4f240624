import pytest

from scolt import block_template, chain_netlist, template


def test_block_settings_come_from_the_template():
    text = block_template.tcl(template.load())
    for line in ["set scolt_site_name ScoltSite", "set scolt_row_height 10.92", "set scolt_track_pitch 0.42",
                 "set scolt_metal2_pitch 0.48", "set scolt_tap_cell tap_x1", "set scolt_tap_distance 18.0",
                 "set scolt_tap_max_spacing 36.0"]:
        assert line in text.splitlines()


def test_rails_and_fill_cells_come_from_the_template():
    lines = block_template.tcl(template.load()).splitlines()
    for line in ["set scolt_fill_cells {fill_4 fill_1}", "set scolt_rail_VSS_offset 0.0", "set scolt_rail_VSS_width 0.44",
                 "set scolt_rail_VDD_offset 3.78", "set scolt_rail_VDDH_offset 6.3", "set scolt_rail_VDDH_width 0.44"]:
        assert line in lines


@pytest.mark.parametrize("order", [["VSS", "VSS_top"], ["VSS_top", "VSS"]])
def test_ground_offset_is_the_lower_of_its_two_rails_in_either_order(order):
    rules = template.load()
    rules.rails = {name: rules.rails[name] for name in order} | {
        name: rail for name, rail in rules.rails.items() if name not in order}
    assert dict(block_template.rails(rules))["rail_VSS_offset"] == 0.0


def test_rail_moved_one_track_moves_its_offset():
    rules = template.load()
    rules.rails["VDD"] = rules.rails["VDD"] | {"track": 10}
    assert dict(block_template.rails(rules))["rail_VDD_offset"] == 4.2


def test_strap_settings_come_from_the_template():
    lines = block_template.tcl(template.load()).splitlines()
    for line in ["set scolt_strap_layer TopMetal1", "set scolt_strap_width 2.2", "set scolt_strap_spacing 2.0",
                 "set scolt_strap_pitch 30.0", "set scolt_strap_offset 4.0"]:
        assert line in lines


def test_template_without_a_strap_pitch_fails():
    rules = template.load()
    del rules.grid["strap_pitch"]
    with pytest.raises(template.TemplateError, match="grid.strap_pitch"):
        block_template.tcl(rules)


def test_unreadable_strap_width_fails():
    rules = template.load()
    rules.grid["strap_width"] = "wide"
    with pytest.raises(template.TemplateError, match="grid.strap_width unreadable"):
        block_template.tcl(rules)


def test_template_without_a_tap_distance_fails():
    rules = template.load()
    del rules.tap["tapcell_distance"]
    with pytest.raises(template.TemplateError, match="tap.tapcell_distance"):
        block_template.tcl(rules)


def test_chain_of_40_inverters_runs_from_a_to_y():
    lines = chain_netlist.netlist(40).splitlines()
    stages = [line for line in lines if line.strip().startswith("inv_x1 ")]
    assert len(stages) == 40
    assert stages[0].strip() == "inv_x1 stage0 (.A(A), .Y(n1));"
    assert stages[-1].strip() == "inv_x1 stage39 (.A(n39), .Y(Y));"


@pytest.mark.parametrize("stages", [0, 39])
def test_odd_or_empty_chain_fails(stages):
    with pytest.raises(ValueError, match="even number"):
        chain_netlist.netlist(stages)


def test_shift_register_follows_the_chain():
    lines = [line.strip() for line in chain_netlist.netlist(4, flops=3).splitlines()]
    assert "module chain (A, Y, CK, Q);" in lines
    assert [line for line in lines if line.startswith("dff_x1 ")] == [
        "dff_x1 bit0 (.D(Y), .CK(CK), .Q(q1));", "dff_x1 bit1 (.D(q1), .CK(CK), .Q(q2));", "dff_x1 bit2 (.D(q2), .CK(CK), .Q(Q));"]


def test_single_flip_flop_runs_from_y_to_q():
    lines = [line.strip() for line in chain_netlist.netlist(2, flops=1).splitlines()]
    assert [line for line in lines if line.startswith("dff_x1 ")] == ["dff_x1 bit0 (.D(Y), .CK(CK), .Q(Q));"]


def test_two_bit_flip_flops_shift_on_from_the_last_flip_flop_bit_0_first():
    lines = [line.strip() for line in chain_netlist.netlist(2, flops=1, banks=[("dff2_x1", 2)]).splitlines()]
    assert lines[0].endswith(", and 1 dff_x1 and 2 dff2_x1 shift Y to Q on CK")
    assert [line for line in lines if line.startswith("dff")] == [
        "dff_x1 bit0 (.D(Y), .CK(CK), .Q(q1));", "dff2_x1 bank0 (.D0(q1), .D1(q2), .CK(CK), .Q0(q2), .Q1(q3));",
        "dff2_x1 bank1 (.D0(q3), .D1(q4), .CK(CK), .Q0(q4), .Q1(Q));"]


def test_two_bit_flip_flop_alone_runs_from_y_to_q():
    lines = [line.strip() for line in chain_netlist.netlist(2, banks=[("dff2_x1", 1)]).splitlines()]
    assert "module chain (A, Y, CK, Q);" in lines
    assert [line for line in lines if line.startswith("dff")] == ["dff2_x1 bank0 (.D0(Y), .D1(q1), .CK(CK), .Q0(q1), .Q1(Q));"]


def test_empty_bank_group_fails():
    with pytest.raises(ValueError, match="dff2_x1 joins the chain as 0 two-bit flip-flops"):
        chain_netlist.netlist(2, banks=[("dff2_x1", 0)])


def test_chain_without_flip_flops_has_no_clock():
    assert "CK" not in chain_netlist.netlist(2)


def test_negative_flip_flop_count_fails():
    with pytest.raises(ValueError, match="-1 flip-flops"):
        chain_netlist.netlist(2, flops=-1)


def test_inverters_and_buffers_are_spread_through_the_chain_in_turn():
    lines = [line.strip() for line in chain_netlist.netlist(4, inverters=[("inv_x4", 2)], buffers=[("buf_x2", 1)]).splitlines()]
    assert lines[0].endswith(": 4 inv_x1, 2 inv_x4 and 1 buf_x2 in series, so Y follows A")
    assert [line for line in lines if line.startswith(("inv_", "buf_"))] == [
        "inv_x1 stage0 (.A(A), .Y(n1));", "inv_x4 stage1 (.A(n1), .Y(n2));", "inv_x1 stage2 (.A(n2), .Y(n3));",
        "buf_x2 stage3 (.A(n3), .X(n4));", "inv_x1 stage4 (.A(n4), .Y(n5));", "inv_x4 stage5 (.A(n5), .Y(n6));",
        "inv_x1 stage6 (.A(n6), .Y(Y));"]


@pytest.mark.parametrize("inverters, buffers, message", [([("inv_x4", 3)], [], "inv_x4 joins the chain as 3 inverters"),
                                                         ([("inv_x4", 0)], [], "inv_x4 joins the chain as 0 inverters"),
                                                         ([], [("buf_x2", 0)], "buf_x2 joins the chain as 0 buffers")])
def test_odd_inverter_group_or_empty_group_fails(inverters, buffers, message):
    with pytest.raises(ValueError, match=message):
        chain_netlist.netlist(2, inverters=inverters, buffers=buffers)


def test_garbled_group_on_the_command_line_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        chain_netlist.main(["--inverters", "inv_x4:8", str(tmp_path / "chain.v")])
    assert "'inv_x4:8' is no CELL=COUNT" in capsys.readouterr().err
    assert not (tmp_path / "chain.v").exists()


def test_hv_buffers_run_from_ah_to_xh_and_each_tie_drives_its_own_ports():
    lines = [line.strip() for line in chain_netlist.netlist(2, hv_buffers=[("bufhv_x2", 2)], ties=[("tiehilo_x1", 2)]).splitlines()]
    assert lines[0].endswith(": 2 inv_x1 in series, so Y follows A, 2 bufhv_x2 from AH to XH, 2 tiehilo_x1 tying ports")
    assert "module chain (A, Y, AH, XH, HI0, LO0, HI1, LO1);" in lines
    assert [line for line in lines if line.startswith(("bufhv_x2", "tiehilo_x1"))] == [
        "bufhv_x2 high0 (.A(AH), .X(h1));", "bufhv_x2 high1 (.A(h1), .X(XH));",
        "tiehilo_x1 tie0 (.HI(HI0), .LO(LO0));", "tiehilo_x1 tie1 (.HI(HI1), .LO(LO1));"]
    assert {"input AH;", "output XH;", "output HI1;", "output LO0;"} <= set(lines)


@pytest.mark.parametrize("options, message", [({"hv_buffers": [("bufhv_x2", 0)]}, "bufhv_x2 joins the chain as 0 3.3 V buffers"),
                                              ({"ties": [("tiehilo_x1", 0)]}, "tiehilo_x1 joins the chain as 0 tie cells")])
def test_empty_hv_or_tie_group_fails(options, message):
    with pytest.raises(ValueError, match=message):
        chain_netlist.netlist(2, **options)
