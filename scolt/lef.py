import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import access, antenna, cells, draw, template as template_module

HEADER = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
METALS = {"Metal1": draw.LAYERS["Metal1"], "Metal2": draw.LAYERS["Metal2"]}
SUPPLY_USE = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(ValueError):
    pass


def um(value):
    return f"{value / 1000:.3f}"


def boxes(region):
    """The region as non-overlapping rectangles (it holds only Manhattan shapes)."""
    out = []
    for polygon in region.merged().each():
        if not polygon.is_box():
            pieces = db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
            for piece in pieces.each():
                if not piece.is_box():
                    raise LefError(f"shape {piece} is not a rectangle")
                out.append(piece.bbox())
        else:
            out.append(polygon.bbox())
    return sorted((box.left, box.bottom, box.right, box.top) for box in out)


def pin_directions(netlist):
    """{port: LEF direction}, from the *.PININFO line of an xschem netlist."""
    try:
        return {name: DIRECTIONS[kind] for name, kind in cells.pin_directions(netlist).items()}
    except cells.CellError as error:
        raise LefError(str(error)) from None


def macro(gds, cell_name, netlist, template, landings=None):
    """LEF lines of one cell; landings, if given, receives {signal pin: [(x, y, pad)]} in nm."""
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell_name):
        raise LefError(f"{gds} has no cell {cell_name}")
    cell = layout.cell(cell_name)
    scale = db.ICplxTrans(layout.dbu / 0.001)

    def region(key):
        found = db.Region()
        index = layout.find_layer(*draw.LAYERS[key])
        if index is not None:
            found.insert(cell.begin_shapes_rec(index), scale)
        return found.merged()

    boundary = region("prBoundary").bbox()
    width, height = boundary.width(), boundary.height()
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell_name}: prBoundary does not start at the origin")
    if height != round(template.height * 1000):
        raise LefError(f"{cell_name}: height {height / 1000} um is not the row's {template.height} um")
    if width % round(template.site_width * 1000):
        raise LefError(f"{cell_name}: width {width / 1000} um is not a whole number of sites")

    # a neighbour's Via1 pads keep half of M1.b from its side, so this cell keeps the other half off the rails
    half_space = access.nm(template.rules["metal1_space"]) // 2
    sides = db.Region([db.Box(0, 0, half_space, height), db.Box(width - half_space, 0, width, height)])
    rails = db.Region([db.Box(0, access.nm(low), width, access.nm(high))
                       for low, high in (template.rail(name) for name in template.rails)])
    crowding = (region("Metal1") & sides) - rails
    if not crowding.is_empty():
        raise LefError(f"{cell_name}: Metal1 off the rails at {crowding.bbox()} nm lies within {half_space} nm of a side")

    directions = pin_directions(netlist)
    pins, covered = {}, {name: db.Region() for name in METALS}
    for metal in METALS:
        pin_region = region(metal + ".pin")
        index = layout.find_layer(*draw.LAYERS[metal + ".text"])
        texts = list(db.Texts(cell.shapes(index)).each()) if index is not None else []
        for polygon in pin_region.each():
            names = {text.string for text in texts if polygon.inside(scale * text.position())}
            if len(names) != 1:
                raise LefError(f"{cell_name}: pin shape {polygon.bbox()} on {metal} carries labels {sorted(names) or 'none'}")
            pins.setdefault(names.pop(), {}).setdefault(metal, db.Region()).insert(polygon)
            covered[metal].insert(polygon)
    missing = sorted(set(directions) - set(pins))
    extra = sorted(set(pins) - set(directions))
    if missing or extra:
        raise LefError(f"{cell_name}: schematic ports without pins {missing}, pins not in the schematic {extra}")

    signals = [name for name in directions if name not in SUPPLY_USE]
    # a router takes any shape of a PORT as the whole pin, so a signal pin's fingers must be joined in Metal1
    for name in signals:
        pieces = pins[name].get("Metal1", db.Region()).merged().count()
        if pieces > 1:
            raise LefError(f"{cell_name}: pin {name} is drawn in {pieces} pieces that its Metal1 does not join")
    try:
        areas = antenna.layout_areas(layout, cell, signals)
    except antenna.AntennaError as error:
        raise LefError(str(error)) from None
    antenna_lines = {}
    for name in signals:
        found = access.landings(region("Metal1"), pins[name].get("Metal1", db.Region()), width, template, region("Metal2"))
        if not found:
            raise LefError(f"{cell_name}: pin {name} has no Via1 landing on a Metal2 track with M1.b kept")
        if landings is not None:
            landings[name] = found
        antenna_lines[name] = antenna.lef_lines(areas[name], directions[name])
        if antenna_lines[name] is None:
            reach = "gate or diffusion" if directions[name] == "INPUT" else "diffusion"
            raise LefError(f"{cell_name}: {directions[name].lower()} pin {name} reaches no {reach}")

    kind = "CORE WELLTAP" if cell_name == template.tap["cell"] else "CORE SPACER" if cell_name in template.fill else "CORE"
    lines = [f"MACRO {cell_name}", f"  CLASS {kind} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {um(width)} BY {um(height)} ;", "  SYMMETRY X Y ;", f"  SITE {template.site_name} ;"]
    for name in directions:
        lines += [f"  PIN {name}", f"    DIRECTION {directions[name]} ;", f"    USE {SUPPLY_USE.get(name, 'SIGNAL')} ;"]
        if name in SUPPLY_USE:
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna_lines.get(name, [])
        lines.append("    PORT")
        for metal, shapes in pins[name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in boxes(shapes)]
        lines += ["    END", f"  END {name}"]
    obstructions = []
    for metal in METALS:
        rest = region(metal) - covered[metal]
        if not rest.is_empty():
            obstructions.append(f"    LAYER {metal} ;")
            obstructions += [f"      RECT {um(a)} {um(b)} {um(c)} {um(d)} ;" for a, b, c, d in boxes(rest)]
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]
    lines.append(f"END {cell_name}")
    return lines


def site(template):
    return [f"SITE {template.site_name}", "  CLASS CORE ;", "  SYMMETRY X ;",
            f"  SIZE {template.site_width:.3f} BY {template.height:.3f} ;", f"END {template.site_name}"]


def write(path, body):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(["# written by scolt/lef.py", *HEADER, *body, "", "END LIBRARY", ""]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstracts of SCOLT cells")
    parser.add_argument("--site", help="write the site LEF here")
    parser.add_argument("--cell", help="cell name")
    parser.add_argument("--gds")
    parser.add_argument("--netlist")
    parser.add_argument("--out")
    parser.add_argument("--template", default=str(template_module.TEMPLATE))
    args = parser.parse_args(argv)
    if args.cell and not (args.gds and args.netlist and args.out):
        parser.error("--cell needs --gds, --netlist and --out")
    try:
        template = template_module.load(args.template)
        if args.site:
            write(args.site, site(template))
        if args.cell:
            found = {}
            write(args.out, macro(args.gds, args.cell, args.netlist, template, found))
            for name, places in found.items():
                print(f"lef: {args.cell} pin {name} has {len(places)} Via1 landings")
    except (LefError, template_module.TemplateError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
