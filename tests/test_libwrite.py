import math
import types
from pathlib import Path

import pytest

from scolt import characterise, libwrite, verilog

SMALL = Path(__file__).resolve().parent / "cases" / "characterisation_small.toml"

CORNER = types.SimpleNamespace(name="typ_case", vdd=1.2, temp=25)


def tap(**changes):
    cell = {"cell": "tap_case", "role": "tap", "footprint": "tap", "area": 10.4832, "inputs": {}, "outputs": {},
            "supplies": {"VDD": {"volts": 1.2, "ground": False}, "VSS": {"volts": 0.0, "ground": True}},
            "leakage": [{"when": "!A", "power": {"VDD": 10e-12}}, {"when": "A", "power": {"VDD": 30e-12}}]}
    return cell | changes


def test_library_has_supplies_units_and_the_mean_leakage():
    text = libwrite.library(CORNER, [tap()], characterise.Settings(SMALL))
    assert "  voltage_map (VDD, 1.2);\n  voltage_map (VSS, 0);" in text
    assert '  time_unit : "1ns";' in text and '  leakage_power_unit : "1pW";' in text
    assert "    cell_leakage_power : 20;" in text
    assert '      when : "A";\n      related_pg_pin : VDD;\n      value : 30;' in text
    assert "    dont_use : true;" in text
    assert '    index_1 ("0.02, 0.1");\n    index_2 ("0.001, 0.03");' in text


def test_fill_is_a_filler_that_is_never_used_or_touched():
    text = libwrite.library(CORNER, [tap(cell="fill_case", role="fill", footprint="fill")], characterise.Settings(SMALL))
    cell = text[text.index("cell (fill_case)"):]
    for line in ("dont_touch : true;", "dont_use : true;", "is_filler_cell : true;"):
        assert line in cell


def test_tap_is_no_filler():
    text = libwrite.library(CORNER, [tap()], characterise.Settings(SMALL))
    assert "is_filler_cell" not in text and "dont_touch : true;" in text


def test_a_value_that_is_not_finite_fails():
    cell = tap(leakage=[{"when": "A", "power": {"VDD": math.nan}}])
    with pytest.raises(libwrite.LibertyError):
        libwrite.library(CORNER, [cell], characterise.Settings(SMALL))


def test_one_supply_at_two_voltages_fails():
    other = tap(cell="tap_other", supplies={"VDD": {"volts": 1.1, "ground": False}, "VSS": {"volts": 0.0, "ground": True}})
    with pytest.raises(libwrite.LibertyError, match="two voltages"):
        libwrite.library(CORNER, [tap(), other], characterise.Settings(SMALL))


def arc(related="A", sense="positive_unate", supplies=("VDD", "VDDH")):
    """One arc on the two by two grid, every table distinct, so that a table written in another's place shows."""
    def table(base):
        return [[base, base + 1e-12], [base + 2e-12, base + 3e-12]]

    return {"related": related, "sense": sense, "cell_rise": table(100e-12), "transition_rise": table(200e-12),
            "cell_fall": table(300e-12), "transition_fall": table(400e-12),
            "internal": {f"{edge}_{port}": table(energy * 1e-3) for (edge, energy) in (("rise", 1e-12), ("fall", 2e-12))
                         for port in supplies}}


def shifter(**changes):
    cell = tap(cell="shift_case", role="level_shifter", footprint="ls_lh",
               level_shifter={"type": "LH", "input_volts": (0.95, 1.32), "output_volts": (3.0, 3.6)},
               supplies={"VDD": {"volts": 1.2, "ground": False, "used": True}, "VDDH": {"volts": 3.3, "ground": False, "used": True},
                         "VSS": {"volts": 0.0, "ground": True, "used": False}},
               inputs={"A": {"related": ("VDD", "VSS"), "capacitance": 10e-15, "rise_capacitance": 10e-15,
                             "fall_capacitance": 10e-15, "max_transition": 1.2e-9}},
               outputs={"X": {"function": "A", "related": ("VDDH", "VSS"), "max_capacitance": 0.03e-12, "arcs": [arc()]}})
    return cell | changes


def inverter(**changes):
    """A VDD cell in a row that carries VDDH, which none of its devices touches."""
    cell = shifter(cell="inv_case", role="logic", footprint="inv", level_shifter=None,
                   outputs={"Y": {"function": "!A", "related": ("VDD", "VSS"), "max_capacitance": 0.03e-12,
                                  "arcs": [arc(sense="negative_unate", supplies=("VDD",))]}})
    cell["supplies"] = cell["supplies"] | {"VDDH": {"volts": 3.3, "ground": False, "used": False}}
    return cell | changes


def test_level_shifter_states_its_ranges_and_data_pin():
    text = libwrite.library(CORNER, [shifter()], characterise.Settings(SMALL))
    assert ("    is_level_shifter : true;\n    level_shifter_type : LH;\n"
            "    input_voltage_range (0.95, 1.32);\n    output_voltage_range (3, 3.6);\n") in text
    assert "      direction : input;\n      level_shifter_data_pin : true;\n      related_power_pin : VDD;" in text


def test_other_cells_carry_no_level_shifter_statement():
    text = libwrite.library(CORNER, [shifter(role="logic", level_shifter=None)], characterise.Settings(SMALL))
    assert "level_shifter" not in text and "voltage_range" not in text


def test_level_shifter_is_not_for_use_and_names_its_main_rail():
    text = libwrite.library(CORNER, [shifter()], characterise.Settings(SMALL))
    assert '    cell_footprint : "ls_lh";\n    dont_use : true;\n    is_level_shifter : true;' in text
    assert "    pg_pin (VDDH) {\n      voltage_name : VDDH;\n      pg_type : primary_power;\n      std_cell_main_rail : true;\n    }" in text
    assert text.count("std_cell_main_rail") == 1
    assert '      function : "A";\n      power_down_function : "!VDD + !VDDH + VSS";' in text


def test_power_down_function_names_only_the_supplies_a_cell_draws_on():
    text = libwrite.library(CORNER, [inverter()], characterise.Settings(SMALL))
    assert '      function : "!A";\n      power_down_function : "!VDD + VSS";' in text
    assert "dont_use" not in text and "std_cell_main_rail" not in text


def test_level_shifter_with_outputs_on_two_supplies_fails():
    outputs = shifter()["outputs"] | {"Y": {"function": "A", "related": ("VDD", "VSS"), "max_capacitance": 0.03e-12, "arcs": []}}
    with pytest.raises(libwrite.LibertyError, match="one supply"):
        libwrite.library(CORNER, [shifter(outputs=outputs)], characterise.Settings(SMALL))


def test_output_related_to_a_supply_without_pg_pin_fails():
    outputs = {"X": shifter()["outputs"]["X"] | {"related": ("VDDX", "VSS")}}
    with pytest.raises(libwrite.LibertyError, match="VDDX"):
        libwrite.library(CORNER, [shifter(outputs=outputs)], characterise.Settings(SMALL))


def test_each_table_is_written_under_its_own_name():
    text = libwrite.library(CORNER, [shifter()], characterise.Settings(SMALL))
    for kind, first in (("cell_rise", "0.1"), ("rise_transition", "0.2"), ("cell_fall", "0.3"), ("fall_transition", "0.4")):
        assert text.count(f"        {kind} (delay_template) {{") == 1
        assert f'        {kind} (delay_template) {{\n          values ( \\\n            "{first}, {float(first) + 0.001:g}", \\' in text


def flop(**changes):
    """A flip-flop on the two by two grid with two constraint slews, every table distinct."""
    def grid(base):
        return [[base, base + 1e-12], [base + 2e-12, base + 3e-12]]

    clock_arc = arc(related="CK", supplies=("VDD",)) | {"type": "rising_edge"}
    del clock_arc["sense"]
    internal = {"rise_VDD": [1e-15, 2e-15], "fall_VDD": [3e-15, 4e-15]}
    cell = inverter(cell="flop_case", footprint="dff", ff={"clocked_on": "CK", "bits": [{"state": "IQ", "inverse": "IQN", "next_state": "D"}]}, constraint_slews=[0.01e-9, 0.5e-9],
                    inputs={"D": {"related": ("VDD", "VSS"), "capacitance": 3e-15, "rise_capacitance": 3e-15, "fall_capacitance": 3e-15,
                                  "max_transition": 1.2e-9,
                                  "internal": [{"when": "!CK", **internal}, {"when": "CK", **internal}],
                                  "constraints": {"setup_rising": {"rise": grid(10e-12), "fall": grid(20e-12)},
                                                  "hold_rising": {"rise": grid(30e-12), "fall": grid(40e-12)}}},
                            "CK": {"related": ("VDD", "VSS"), "capacitance": 1e-15, "rise_capacitance": 1e-15, "fall_capacitance": 1e-15,
                                   "max_transition": 1.2e-9, "clock": True,
                                   "internal": [{"when": "!D", **internal}, {"when": "D", **internal}],
                                   "min_pulse_width": {"rise": [150e-12, 250e-12], "fall": [110e-12, 210e-12]}}},
                    outputs={"Q": {"function": "IQ", "related": ("VDD", "VSS"), "max_capacitance": 0.03e-12, "arcs": [],
                                   "clock_arcs": [clock_arc]}},
                    leakage=[{"when": "!D&!CK&!Q", "power": {"VDD": 100e-12}}, {"when": "D&CK&Q", "power": {"VDD": 200e-12}}])
    return cell | changes


def test_flip_flop_has_its_state_clock_and_edge_arc():
    text = libwrite.library(CORNER, [flop()], characterise.Settings(SMALL))
    assert '    ff (IQ, IQN) {\n      clocked_on : "CK";\n      next_state : "D";\n    }\n  }' in text


def test_each_bit_of_a_two_bit_flip_flop_has_its_own_state():
    cell = flop()
    cell["ff"] = {"clocked_on": "CK", "bits": [{"state": "IQ0", "inverse": "IQN0", "next_state": "D0"},
                                               {"state": "IQ1", "inverse": "IQN1", "next_state": "D1"}]}
    text = libwrite.library(CORNER, [cell], characterise.Settings(SMALL))
    assert ('    ff (IQ0, IQN0) {\n      clocked_on : "CK";\n      next_state : "D0";\n    }\n'
            '    ff (IQ1, IQN1) {\n      clocked_on : "CK";\n      next_state : "D1";\n    }\n  }') in text
    assert "      max_transition : 1.2;\n      clock : true;\n" in text and text.count("clock : true") == 1
    assert "      nextstate_type : data;" in text
    assert '      function : "IQ";' in text
    assert '      timing () {\n        related_pin : "CK";\n        timing_type : rising_edge;\n        cell_rise (delay_template) {' in text
    assert "timing_sense" not in text
    assert '      when : "D&CK&Q";\n      related_pg_pin : VDD;\n      value : 200;' in text


def test_flip_flop_constraints_are_written_under_their_own_names():
    text = libwrite.library(CORNER, [flop()], characterise.Settings(SMALL))
    for kind, first in (("setup_rising", 0.01), ("hold_rising", 0.03)):
        group = text.split(f"timing_type : {kind};\n")[1].split("\n      }\n")[0]
        assert text.count(f"timing_type : {kind};") == 1
        assert f'rise_constraint (constraint_template) {{\n          values ( \\\n            "{first:g}, {first + 0.001:g}", \\' in group
        assert f'fall_constraint (constraint_template) {{\n          values ( \\\n            "{first + 0.01:g}, {first + 0.011:g}", \\' in group
    pulse = text.split("timing_type : min_pulse_width;\n")[1].split("\n      }\n")[0]
    assert '        related_pin : "CK";\n' in text.split("timing_type : min_pulse_width;")[0][-40:]
    assert 'rise_constraint (pulse_template) {\n          values ( \\\n            "0.15, 0.25" \\' in pulse
    assert 'fall_constraint (pulse_template) {\n          values ( \\\n            "0.11, 0.21" \\' in pulse


def test_flip_flop_templates_follow_its_grid_and_only_come_with_it():
    text = libwrite.library(CORNER, [flop()], characterise.Settings(SMALL))
    assert ("  lu_table_template (constraint_template) {\n    variable_1 : constrained_pin_transition;\n"
            "    variable_2 : related_pin_transition;\n    index_1 (\"0.01, 0.5\");\n    index_2 (\"0.01, 0.5\");\n  }") in text
    assert "  lu_table_template (pulse_template) {\n    variable_1 : constrained_pin_transition;\n    index_1 (\"0.01, 0.5\");\n  }" in text
    assert "  power_lut_template (passive_energy_template) {\n    variable_1 : input_transition_time;\n    index_1 (\"0.02, 0.1\");\n  }" in text
    assert '        when : "!D";\n        related_pg_pin : VDD;\n        rise_power (passive_energy_template) {\n          values ( \\\n' \
           '            "0.001, 0.002" \\' in text
    plain = libwrite.library(CORNER, [inverter()], characterise.Settings(SMALL))
    assert "constraint_template" not in plain and "pulse_template" not in plain and "passive_energy_template" not in plain


def test_flip_flops_on_two_constraint_grids_fail():
    other = flop(cell="flop_other", constraint_slews=[0.01e-9, 0.6e-9])
    with pytest.raises(libwrite.LibertyError, match="constraint grids"):
        libwrite.library(CORNER, [flop(), other], characterise.Settings(SMALL))


def test_pin_capacitances_read_back_in_the_library_unit(tmp_path):
    """Three different values, so that one written in another's place or in farads shows."""
    pin = {"related": ("VDD", "VSS"), "capacitance": 3e-15, "rise_capacitance": 2e-15, "fall_capacitance": 4e-15, "max_transition": 0.1e-9}
    path = tmp_path / "case.lib"
    path.write_text(libwrite.library(CORNER, [shifter(inputs={"A": pin})], characterise.Settings(SMALL)))
    library = verilog.read(path)
    assert verilog.unit(library, "capacitive_load_unit") == 1e-12
    group = next(group for group in library.get_groups("cell")[0].get_groups("pin") if verilog._text(group.args[0]) == "A")
    assert [float(group[name]) for name in ("capacitance", "rise_capacitance", "fall_capacitance")] == [0.003, 0.002, 0.004]
