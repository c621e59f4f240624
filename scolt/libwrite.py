import numpy as np

TIME, CAPACITANCE, ENERGY, POWER = 1e-9, 1e-12, 1e-12, 1e-12


class LibertyError(ValueError):
    pass


def _number(value):
    if not np.isfinite(value):
        raise LibertyError(f"{value} cannot go into Liberty")
    return f"{value:.6g}"


def _index(values, scale):
    return '"' + ", ".join(_number(value / scale) for value in values) + '"'


def _table(kind, template, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  values ( \\"]
    body = [f'{pad}    "' + ", ".join(_number(value / scale) for value in row) + '"' for row in rows]
    lines += [line + ", \\" for line in body[:-1]] + [body[-1] + " \\", f"{pad}  );", f"{pad}}}"]
    return lines


def _main_rail(cell):
    """The supply of a level shifter's outputs, which a power-intent flow places the cell by."""
    rails = {entry["related"][0] for entry in cell["outputs"].values()}
    if len(rails) != 1:
        raise LibertyError(f"{cell['cell']}: a level shifter needs its outputs on one supply, not {sorted(rails) or 'none'}")
    return rails.pop()


def _pg_pins(cell, main_rail=None):
    lines = []
    for port, supply in cell["supplies"].items():
        kind = "primary_ground" if supply["ground"] else "primary_power"
        lines += [f"    pg_pin ({port}) {{", f"      voltage_name : {port};", f"      pg_type : {kind};",
                  *["      std_cell_main_rail : true;"] * (port == main_rail), "    }"]
    return lines


def _power_down(cell, entry):
    """An output is off when any supply that the cell draws on, or its own, is off, or its ground is not."""
    power, ground = entry["related"]
    supplies = cell["supplies"]
    for port in (power, ground):
        if port not in supplies:
            raise LibertyError(f"{cell['cell']}: an output is related to {port}, which is no pg_pin")
    offs = [port for port, supply in supplies.items() if not supply["ground"] and (supply["used"] or port == power)]
    return " + ".join([f"!{port}" for port in offs] + [ground])


def _leakage(cell):
    lines = []
    totals = []
    for state in cell["leakage"]:
        totals.append(sum(state["power"].values()))
        for port, watts in state["power"].items():
            lines += ["    leakage_power () {", f'      when : "{state["when"]}";' if state["when"] else None,
                      f"      related_pg_pin : {port};", f"      value : {_number(watts / POWER)};", "    }"]
    mean = sum(totals) / len(totals) if totals else 0.0
    return [f"    cell_leakage_power : {_number(mean / POWER)};"] + [line for line in lines if line is not None]


def _flop_pin(cell, pin, entry):
    """Constraint timing groups and internal energy of a flip-flop's input pin."""
    clock = cell["ff"]["clocked_on"]
    lines = ["      clock : true;"] * bool(entry.get("clock")) + ["      nextstate_type : data;"] * ("constraints" in entry)
    if "min_pulse_width" in entry:
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        for edge in ("rise", "fall"):
            lines += _table(f"{edge}_constraint", "pulse_template", [entry["min_pulse_width"][edge]], TIME, 8)
        lines.append("      }")
    for kind, tables in entry.get("constraints", {}).items():
        lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind};"]
        for edge in ("rise", "fall"):
            lines += _table(f"{edge}_constraint", "constraint_template", tables[edge], TIME, 8)
        lines.append("      }")
    for group in entry.get("internal", []):
        ports = sorted({key.split("_", 1)[1] for key in group if key != "when"})
        for port in ports:
            lines += ["      internal_power () {", f'        when : "{group["when"]}";', f"        related_pg_pin : {port};"]
            for edge in ("rise", "fall"):
                lines += _table(f"{edge}_power", "passive_energy_template", [group[f"{edge}_{port}"]], ENERGY, 8)
            lines.append("      }")
    return lines


def _clock_arc(arc):
    """A flip-flop output's timing and internal energy from its clock edge."""
    lines = ["      timing () {", f'        related_pin : "{arc["related"]}";', f"        timing_type : {arc['type']};"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += _table(kind, "delay_template", arc[kind if kind.startswith("cell") else f"transition_{kind.split('_')[0]}"], TIME, 8)
    lines.append("      }")
    for port in sorted({key.split("_", 1)[1] for key in arc["internal"]}):
        lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";', f"        related_pg_pin : {port};"]
        for edge in ("rise", "fall"):
            lines += _table(f"{edge}_power", "energy_template", arc["internal"][f"{edge}_{port}"], ENERGY, 8)
        lines.append("      }")
    return lines


def _cell(cell):
    lines = [f"  cell ({cell['cell']}) {{", f"    area : {_number(cell['area'])};", f'    cell_footprint : "{cell["footprint"]}";']
    if cell["role"] in ("tap", "fill"):
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if cell["role"] == "fill":
        lines.append("    is_filler_cell : true;")
    shifter = cell.get("level_shifter")
    main_rail = None
    if shifter:
        # a converter is placed by netlist, never picked by synthesis or a resizer as a buffer
        main_rail = _main_rail(cell)
        lines += ["    dont_use : true;", "    is_level_shifter : true;", f"    level_shifter_type : {shifter['type']};",
                  "    input_voltage_range ({}, {});".format(*map(_number, shifter["input_volts"])),
                  "    output_voltage_range ({}, {});".format(*map(_number, shifter["output_volts"]))]
    lines += _pg_pins(cell, main_rail) + _leakage(cell)
    for pin, entry in cell["inputs"].items():
        power, ground = entry["related"]
        lines += [f"    pin ({pin}) {{", "      direction : input;", *["      level_shifter_data_pin : true;"] * bool(shifter),
                  f"      related_power_pin : {power};",
                  f"      related_ground_pin : {ground};",
                  f"      capacitance : {_number(entry['capacitance'] / CAPACITANCE)};",
                  f"      rise_capacitance : {_number(entry['rise_capacitance'] / CAPACITANCE)};",
                  f"      fall_capacitance : {_number(entry['fall_capacitance'] / CAPACITANCE)};",
                  f"      max_transition : {_number(entry['max_transition'] / TIME)};"]
        lines += (_flop_pin(cell, pin, entry) if cell.get("ff") else []) + ["    }"]
    for pin, entry in cell["outputs"].items():
        power, ground = entry["related"]
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{entry["function"]}";',
                  f'      power_down_function : "{_power_down(cell, entry)}";',
                  f"      related_power_pin : {power};", f"      related_ground_pin : {ground};",
                  f"      max_capacitance : {_number(entry['max_capacitance'] / CAPACITANCE)};"]
        for arc in entry["arcs"]:
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";', f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                key = kind if kind.startswith("cell") else f"transition_{kind.split('_')[0]}"
                lines += _table(kind, "delay_template", arc[key], TIME, 8)
            lines.append("      }")
            ports = sorted({key.split("_", 1)[1] for key in arc["internal"]})
            for port in ports:
                lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";', f"        related_pg_pin : {port};"]
                for edge in ("rise", "fall"):
                    lines += _table(f"{edge}_power", "energy_template", arc["internal"][f"{edge}_{port}"], ENERGY, 8)
                lines.append("      }")
        for arc in entry.get("clock_arcs", []):
            lines += _clock_arc(arc)
        lines.append("    }")
    if flop := cell.get("ff"):
        for bit in flop["bits"]:
            lines += [f"    ff ({bit['state']}, {bit['inverse']}) {{", f'      clocked_on : "{flop["clocked_on"]}";',
                      f'      next_state : "{bit["next_state"]}";', "    }"]
    lines.append("  }")
    return lines


def library(corner, cells, settings):
    """The text of one corner's Liberty file."""
    if not cells:
        raise LibertyError(f"no cell for corner {corner.name}")
    volts = {}
    for cell in cells:
        for port, supply in cell["supplies"].items():
            if volts.setdefault(port, supply["volts"]) != supply["volts"]:
                raise LibertyError(f"{port} stands at two voltages at {corner.name}")
    marks = settings.thresholds
    lines = [f"library (scolt_{corner.name}) {{",
             '  comment : "written by scolt/characterise.py from ngspice runs on the netlists of signoff extract";',
             "  delay_model : table_lookup;", "  capacitive_load_unit (1, pf);", '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {_number(100 * marks['input'])};",
                  f"  output_threshold_pct_{edge} : {_number(100 * marks['output'])};",
                  f"  slew_lower_threshold_pct_{edge} : {_number(100 * marks['slew_lower'])};",
                  f"  slew_upper_threshold_pct_{edge} : {_number(100 * marks['slew_upper'])};"]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {_number(corner.temp)};",
              f"  nom_voltage : {_number(corner.vdd)};"]
    lines += [f"  voltage_map ({port}, {_number(value)});" for port, value in volts.items()]
    lines += [f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    temperature : {_number(corner.temp)};",
              f"    voltage : {_number(corner.vdd)};", "  }", f"  default_operating_conditions : {corner.name};"]
    for kind, name, first in (("lu_table_template", "delay_template", "input_net_transition"),
                              ("power_lut_template", "energy_template", "input_transition_time")):
        lines += [f"  {kind} ({name}) {{", f"    variable_1 : {first};", "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({_index(settings.slews, TIME)});", f"    index_2 ({_index(settings.loads, CAPACITANCE)});", "  }"]
    flops = [cell for cell in cells if cell.get("ff")]
    if flops:
        grids = {tuple(cell["constraint_slews"]) for cell in flops}
        if len(grids) != 1:
            raise LibertyError(f"the flip-flops at {corner.name} have {len(grids)} constraint grids, and one template serves them")
        grid = list(grids.pop())
        lines += ["  power_lut_template (passive_energy_template) {", "    variable_1 : input_transition_time;",
                  f"    index_1 ({_index(settings.slews, TIME)});", "  }",
                  "  lu_table_template (constraint_template) {", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;", f"    index_1 ({_index(grid, TIME)});", f"    index_2 ({_index(grid, TIME)});", "  }",
                  "  lu_table_template (pulse_template) {", "    variable_1 : constrained_pin_transition;", f"    index_1 ({_index(grid, TIME)});", "  }"]
    for cell in sorted(cells, key=lambda cell: cell["cell"]):
        lines += _cell(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"
