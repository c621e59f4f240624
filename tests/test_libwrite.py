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


def shifter(**changes):
    cell = tap(cell="shift_case", role="level_shifter", footprint="ls_lh",
               level_shifter={"type": "LH", "input_volts": (0.95, 1.32), "output_volts": (3.0, 3.6)},
               supplies={"VDD": {"volts": 1.2, "ground": False}, "VDDH": {"volts": 3.3, "ground": False},
                         "VSS": {"volts": 0.0, "ground": True}},
               inputs={"A": {"related": ("VDD", "VSS"), "capacitance": 10e-15, "rise_capacitance": 10e-15,
                             "fall_capacitance": 10e-15, "max_transition": 1.2e-9}})
    return cell | changes


def test_level_shifter_states_its_ranges_and_data_pin():
    text = libwrite.library(CORNER, [shifter()], characterise.Settings(SMALL))
    assert ("    is_level_shifter : true;\n    level_shifter_type : LH;\n"
            "    input_voltage_range (0.95, 1.32);\n    output_voltage_range (3, 3.6);\n") in text
    assert "      direction : input;\n      level_shifter_data_pin : true;\n      related_power_pin : VDD;" in text


def test_other_cells_carry_no_level_shifter_statement():
    text = libwrite.library(CORNER, [shifter(role="logic", level_shifter=None)], characterise.Settings(SMALL))
    assert "level_shifter" not in text and "voltage_range" not in text
