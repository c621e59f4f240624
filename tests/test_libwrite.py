import math
import types
from pathlib import Path

import pytest

from scolt import characterise, libwrite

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
