import argparse
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import characterise, logic, spice

UNITS = {"1ns": 1e-9, "1ps": 1e-12, "1pf": 1e-12, "1ff": 1e-15}


class VerilogError(ValueError):
    pass


def _text(value):
    return str(value).strip().strip('"')


def read(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise VerilogError(f"cannot read {path}: {error.strerror}") from None
    except Exception as error:  # the parser raises lark's own errors on a garbled file
        raise VerilogError(f"{path} is no readable Liberty: {type(error).__name__}") from None


def unit(library, name):
    if name == "capacitive_load_unit":
        pairs = library.get_attributes(name)
        if not pairs:
            raise VerilogError("the library has no capacitive_load_unit")
        number, prefix = pairs[0]
        if f"1{str(prefix).lower()}" not in UNITS:
            raise VerilogError(f"the library's capacitive_load_unit {prefix!r} is not pf or ff")
        return float(number) * UNITS[f"1{str(prefix).lower()}"]
    value = _text(library[name]) if library[name] is not None else ""
    if value.lower() not in UNITS:
        raise VerilogError(f"the library's {name} {value!r} is not one of {', '.join(UNITS)}")
    return UNITS[value.lower()]


def interpolate(group, template, slew, load):
    """The table's value at (slew, load), both in library units, by bilinear interpolation inside the grid."""
    values = np.array(group.get_array("values"), float)
    first = np.array(template.get_array("index_1"), float).ravel()
    second = np.array(template.get_array("index_2"), float).ravel()
    if values.shape != (len(first), len(second)):
        raise VerilogError(f"a table of shape {values.shape} does not fit its {len(first)} by {len(second)} template")
    if not (first[0] <= slew <= first[-1] and second[0] <= load <= second[-1]):
        raise VerilogError(f"the point ({slew:g}, {load:g}) lies outside the table")
    along = np.array([np.interp(load, second, row) for row in values])
    return float(np.interp(slew, first, along))


AXES = {"input_net_transition": "slew", "constrained_pin_transition": "slew", "related_pin_transition": "slew",
        "total_output_net_capacitance": "load"}

# Q takes D on a rising clock edge and holds on a falling one or a data edge. Every other clock edge, including one to
# or from x or z (which a UDP reads as x), and a rising edge with D unknown, leave the table and so give x.
STATE_TABLE = """  table
    // D  CK   : state : next
       0  (01) : ?     : 0;
       1  (01) : ?     : 1;
       ?  (?0) : ?     : -;
      (??) ?   : ?     : -;
  endtable"""


def lookup(group, templates, point):
    """A table's value at point ({"slew": .., "load": ..} in library units), by linear interpolation inside its grid."""
    template = templates.get(_text(group.args[0]))
    if template is None:
        raise VerilogError(f"there is no template {_text(group.args[0])}")
    if group["values"] is None:
        raise VerilogError(f"a {group.group_name} table has no values")
    values = np.array(group.get_array("values"), float)
    axes = []
    for at in (1, 2):
        variable = template[f"variable_{at}"]
        if variable is None:
            break
        if _text(variable) not in AXES:
            raise VerilogError(f"the template {_text(group.args[0])} has the unknown variable {_text(variable)}")
        axes.append((AXES[_text(variable)], np.array(template.get_array(f"index_{at}"), float).ravel()))
    if len(axes) == 1:
        values = values.reshape(-1, 1)
        axes.append(("none", np.array([0.0])))
    if values.shape != tuple(len(index) for _, index in axes):
        raise VerilogError(f"a table of shape {values.shape} does not fit its template {_text(group.args[0])}")
    (first_name, first), (second_name, second) = axes
    at = point.get(first_name, 0.0), point.get(second_name, 0.0)
    if not (first[0] <= at[0] <= first[-1] and second[0] <= at[1] <= second[-1]):
        raise VerilogError(f"the point ({at[0]:g}, {at[1]:g}) lies outside the table")
    along = np.array([np.interp(at[1], second, row) for row in values])
    return float(np.interp(at[0], first, along))


def flop_module(cell, library, slew, load, to_ns):
    """A flip-flop as one UDP and a buffer per bit, with its clock-to-output delays, setup, hold and width checks."""
    name = _text(cell.args[0])
    groups = cell.get_groups("ff")
    bits = []
    for group in groups:
        if len(group.args) != 2:
            raise VerilogError(f"{name} needs ff groups with two state names each")
        state, inverse = (_text(arg) for arg in group.args)
        clock, data = (_text(group[key]) if group[key] is not None else "" for key in ("clocked_on", "next_state"))
        bits.append({"state": state, "inverse": inverse, "clock": clock, "data": data})
    clocks = {bit["clock"] for bit in bits}
    if len(clocks) != 1:
        raise VerilogError(f"{name}: the model takes a flip-flop whose bits share one clock, not {' '.join(sorted(clocks))}")
    clock = clocks.pop()
    data_pins = [bit["data"] for bit in bits]
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    pins = {_text(pin.args[0]): pin for pin in cell.get_groups("pin")}
    inputs = [pin for pin, group in pins.items() if _text(group["direction"]) == "input"]
    outputs = [pin for pin, group in pins.items() if _text(group["direction"]) == "output"]
    if sorted(inputs) != sorted([clock, *data_pins]) or len(set(data_pins)) != len(data_pins) or not outputs:
        raise VerilogError(f"{name}: the model takes a flip-flop whose inputs are its clock and one data pin per bit, "
                           f"not clocked_on {clock!r} and next_state {' '.join(repr(pin) for pin in data_pins)} with inputs {' '.join(inputs)}")
    point = {"slew": slew, "load": load}
    states = [bit["state"] for bit in bits]
    lines = [f"primitive {name}_state (Q, D, CK);", "  output Q;", "  input D, CK;", "  reg Q;", "", STATE_TABLE, "endprimitive", "",
             f"module {name} ({', '.join(inputs + outputs)});"]
    if len(bits) == 1:
        lines[:4] = [f"primitive {name}_state ({states[0]}, {data_pins[0]}, {clock});", f"  output {states[0]};",
                     f"  input {data_pins[0]}, {clock};", f"  reg {states[0]};"]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {pin};" for pin in outputs] + ["", f"  wire {', '.join(states)};", ""]
    for index, bit in enumerate(bits):
        instance = "next" if len(bits) == 1 else f"next{index}"
        lines.append(f"  {name}_state {instance} ({bit['state']}, {bit['data']}, {clock});")
    paths = []
    for pin in outputs:
        function = _text(pins[pin]["function"]) if pins[pin]["function"] is not None else ""
        shown = [bit for bit in bits if function in (bit["state"], bit["inverse"], f"!{bit['state']}")]
        if not shown:
            raise VerilogError(f"{name}/{pin} has the function {function!r}, and a flip-flop's output is one of "
                               f"{' '.join(name for bit in bits for name in (bit['state'], bit['inverse']))}")
        bit = shown[0]
        lines.append(f"  buf ({pin}, {bit['state']});" if function == bit["state"] else f"  not ({pin}, {bit['state']});")
        for timing in pins[pin].get_groups("timing"):
            if _text(timing["timing_type"]) != "rising_edge" or _text(timing["related_pin"]) != clock:
                raise VerilogError(f"{name}/{pin} has a timing group other than rising_edge from {clock}")
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                if not timing.get_groups(kind):
                    raise VerilogError(f"{name}: {clock} to {pin} has no {kind}")
                delays.append(lookup(timing.get_groups(kind)[0], templates, point) * to_ns)
            polarity = "+" if function == bit["state"] else "-"
            paths.append(f"    (posedge {clock} => ({pin} {polarity}: {bit['data']})) = ({delays[0]:.4f}, {delays[1]:.4f});")
    limits = {}
    for pin, kinds in [(data, ("setup_rising", "hold_rising")) for data in data_pins] + [(clock, ("min_pulse_width",))]:
        for timing in pins[pin].get_groups("timing"):
            kind = _text(timing["timing_type"])
            if kind not in kinds:
                raise VerilogError(f"{name}/{pin} has a {kind} timing group, which the model does not take")
            for edge in ("rise", "fall"):
                if not timing.get_groups(f"{edge}_constraint"):
                    raise VerilogError(f"{name}/{pin}: {kind} has no {edge}_constraint")
                limits[pin, kind, edge] = lookup(timing.get_groups(f"{edge}_constraint")[0], templates, point) * to_ns
    wanted = [(data, kind) for data in data_pins for kind in ("setup_rising", "hold_rising")] + [(clock, "min_pulse_width")]
    missing = [f"{pin} {kind} {edge}" for pin, kind in wanted for edge in ("rise", "fall") if (pin, kind, edge) not in limits]
    if missing:
        raise VerilogError(f"{name} has no {', '.join(missing)}")
    for data in data_pins:
        for edge, word in (("rise", "posedge"), ("fall", "negedge")):
            setup, hold = limits[data, "setup_rising", edge], limits[data, "hold_rising", edge]
            # $setup and $hold take no negative limit, and $setuphold does
            if min(setup, hold) < 0:
                paths.append(f"    $setuphold(posedge {clock}, {word} {data}, {setup:.4f}, {hold:.4f});")
            else:
                paths += [f"    $setup({word} {data}, posedge {clock}, {setup:.4f});", f"    $hold(posedge {clock}, {word} {data}, {hold:.4f});"]
    paths += [f"    $width(posedge {clock}, {limits[clock, 'min_pulse_width', 'rise']:.4f});",
              f"    $width(negedge {clock}, {limits[clock, 'min_pulse_width', 'fall']:.4f});"]
    lines += ["", "  specify", *paths, "  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def module(cell, library, slew, load, to_ns=1.0):
    """The Verilog text of one Liberty cell, with path delays in ns at (slew, load) in library units."""
    name = _text(cell.args[0])
    if cell.get_groups("ff"):
        return flop_module(cell, library, slew, load, to_ns)
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    inputs, outputs = [], {}
    for pin in cell.get_groups("pin"):
        pin_name, direction = _text(pin.args[0]), _text(pin["direction"])
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            if pin["function"] is None:
                raise VerilogError(f"{name}/{pin_name} has no function")
            outputs[pin_name] = pin
        else:
            raise VerilogError(f"{name}/{pin_name} has direction {direction!r}")
    ports = inputs + list(outputs)
    lines = [f"module {name}" + (f" ({', '.join(ports)});" if ports else ";")]
    lines += [f"  input {pin};" for pin in inputs] + [f"  output {pin};" for pin in outputs]
    if outputs:
        lines.append("")
    paths = []
    for pin_name, pin in outputs.items():
        try:
            function = logic.Function(_text(pin["function"]))
        except logic.FunctionError as error:
            raise VerilogError(f"{name}/{pin_name}: {error}") from None
        if function.tree[0] == "pin":
            # a continuous assignment would pass a floating input through as z, where a cell drives x
            lines.append(f"  buf ({pin_name}, {function.tree[1]});")
        else:
            lines.append(f"  assign {pin_name} = {function.verilog()};")
        for timing in pin.get_groups("timing"):
            related = _text(timing["related_pin"])
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                table = timing.get_group(kind)
                if table is None:
                    raise VerilogError(f"{name}: {related} to {pin_name} has no {kind}")
                template = templates.get(_text(table.args[0]))
                if template is None:
                    raise VerilogError(f"{name}: there is no template {_text(table.args[0])}")
                delays.append(interpolate(table, template, slew, load) * to_ns)
            paths.append(f"    ({related} => {pin_name}) = ({delays[0]:.4f}, {delays[1]:.4f});")
    if paths:
        lines += ["", "  specify", *paths, "  endspecify"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models with path delays from a Liberty file.")
    parser.add_argument("--config", default="signoff/central.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--lib-dir", help="folder of the Liberty files, BUILD/lib when absent")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        settings = characterise.Settings()
        typical = [corner for corner in spice.Config(args.config, characterise.ROOT).corners if corner.process == "tt"]
        if len(typical) != 1:
            raise VerilogError(f"{args.config} has {len(typical)} typical corners, and one is needed")
        source = (Path(args.lib_dir) if args.lib_dir else Path(args.build) / "lib") / f"scolt_{typical[0].name}.lib"
        library = read(source)
        time_unit = unit(library, "time_unit")
        load_unit = unit(library, "capacitive_load_unit")
        found = {_text(cell.args[0]): cell for cell in library.get_groups("cell")}
        out = Path(args.build) / "verilog"
        out.mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            if name not in found:
                raise VerilogError(f"{source} has no cell {name}")
            text = module(found[name], library, settings.verilog_slew / time_unit, settings.verilog_load / load_unit, time_unit / 1e-9)
            header = (f"// written by scolt/verilog.py; path delays from the typical Liberty at "
                      f"{settings.verilog_slew * 1e12:g} ps input slew and {settings.verilog_load * 1e15:g} fF load")
            if not any(_text(pin["direction"]) == "input" for pin in found[name].get_groups("pin")):
                header = "// written by scolt/verilog.py from the typical Liberty; the cell has no input and so no path delay"
            elif found[name].get_groups("ff"):
                header += f", and timing checks at {settings.verilog_slew * 1e12:g} ps on every pin"
            header += "\n"
            (out / f"{name}.v").write_text(header + "`timescale 1ns/1ps\n\n" + text)
    except (VerilogError, characterise.CharError, spice.SpiceError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
