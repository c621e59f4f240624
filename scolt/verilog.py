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


def module(cell, library, slew, load, to_ns=1.0):
    """The Verilog text of one Liberty cell, with path delays in ns at (slew, load) in library units."""
    name = _text(cell.args[0])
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
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        settings = characterise.Settings()
        typical = [corner for corner in spice.Config(args.config, characterise.ROOT).corners if corner.process == "tt"]
        if len(typical) != 1:
            raise VerilogError(f"{args.config} has {len(typical)} typical corners, and one is needed")
        source = Path(args.build) / "lib" / f"scolt_{typical[0].name}.lib"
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
                      f"{settings.verilog_slew * 1e12:g} ps input slew and {settings.verilog_load * 1e15:g} fF load\n")
            (out / f"{name}.v").write_text(header + "`timescale 1ns/1ps\n\n" + text)
    except (VerilogError, characterise.CharError, spice.SpiceError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
