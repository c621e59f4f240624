import dataclasses
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import measure, spice


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Context:
    """Where a bench finds its models and cells, where it runs, and the supplies of its corner."""

    header: Path
    netlist: Path
    folder: Path
    init: Path
    corner: str
    vdd: float
    vddh: float
    temp: float

    def run(self, name, title, lines, control):
        """Run one deck in its own folder; returns the folder."""
        body = [f"* {title}", f'.include "{self.header.resolve()}"', f'.include "{self.netlist.resolve()}"', *lines,
                ".control", *control, "quit", ".endc", ".end", ""]
        folder = self.folder / name
        spice.run("\n".join(body), folder, self.init)
        return folder


def _number(environ, name):
    text = environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set; this bench runs under signoff, or with --config and --corner")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is no number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text!r} is not finite")
    return value


def from_signoff(environ=os.environ):
    """The context that signoff hands a command bench in its environment."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR"):
        if not environ.get(key):
            raise BenchError(f"{key} is not set; this bench runs under signoff, or with --config and --corner")
        paths[key] = Path(environ[key])
    return Context(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"], paths["SPICE_USERINIT_DIR"],
                   environ.get("SIGNOFF_CORNER", ""), _number(environ, "SIGNOFF_VDD"), _number(environ, "SIGNOFF_VDDH"),
                   _number(environ, "SIGNOFF_TEMP"))


def from_config(config_path, corner_name, netlists, folder):
    """The same context built here from the configuration and the extracted netlists, for runs outside signoff."""
    config = spice.Config(config_path)
    corner = config.corner(corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(config, corner))
    netlist = folder / "cells.spice"
    try:
        netlist.write_text("\n".join(Path(path).read_text() for path in netlists))
    except OSError as error:
        raise BenchError(f"cannot read a netlist: {error}") from None
    init = spice.spiceinit(folder / "spice", config)
    return Context(header, netlist, folder, init, corner.name, corner.vdd, corner.param("vddh"), corner.temp)


def figure(value, scale=1.0):
    """A printed figure: the value in the unit that its name gives, or 'failed' where nothing was measured."""
    if value is None or not math.isfinite(value):
        return "failed"
    return f"{value * scale:.6g}"


def main(measure_figures, description, argv=None):
    """Parse the cells and, outside signoff, the configuration; print 'name = value' lines; 1 on any failure."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--config", help="run outside signoff, with this configuration's corner")
    parser.add_argument("--corner")
    parser.add_argument("--netlist", nargs="+", default=[])
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.config:
            if not args.corner or not args.netlist:
                raise BenchError("--config needs --corner and --netlist")
            context = from_config(args.config, args.corner, args.netlist, Path(args.out) / args.corner)
        else:
            context = from_signoff()
        figures = measure_figures(context, args.cells)
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
