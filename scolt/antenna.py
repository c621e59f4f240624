import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import draw

# the kit's antenna models: thin gate oxide, and gates under ThickGateOx
MODELS = ("OXIDE1", "OXIDE2")
TOLERANCE = 0.01


class AntennaError(ValueError):
    pass


def layout_areas(layout, cell, nets):
    """{net: {"OXIDE1": um2, "OXIDE2": um2, "diff": um2}}: gate and diffusion area that each labelled net reaches."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(key, text=False):
        index = layout.find_layer(*draw.LAYERS[key])
        if index is None:
            index = layout.layer(*draw.LAYERS[key])
        return (l2n.make_text_layer if text else l2n.make_polygon_layer)(index, key)

    activ, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")
    metal1_text, metal2_text = layer("Metal1.text", True), layer("Metal2.text", True)
    thick = layer("ThickGateOx")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for single in (diffusion, poly, cont, metal1, via1, metal2):
        l2n.connect(single)
    for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1), (via1, metal2),
                         (metal1, metal1_text), (metal2, metal2_text)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = {}
    for name in nets:
        net = circuit.net_by_name(name) if circuit else None
        if net is None:
            raise AntennaError(f"{cell.name}: no net {name} in the layout")
        gate = l2n.shapes_of_net(net, poly, True) & activ
        thick_gate = gate & thick
        found[name] = {"OXIDE1": area(gate - thick_gate, layout), "OXIDE2": area(thick_gate, layout),
                       "diff": area(l2n.shapes_of_net(net, diffusion, True), layout)}
    return found


def area(region, layout):
    return region.merged().area() * layout.dbu * layout.dbu


def lef_lines(areas, direction):
    """LEF antenna statements for one pin; an input must reach a gate, or a diffusion as through a transmission
    gate, and an output a diffusion."""
    if direction == "INPUT" and not (any(areas[model] > 0 for model in MODELS) or areas["diff"] > 0):
        return None
    if direction == "OUTPUT" and not areas["diff"] > 0:
        return None
    lines = []
    if areas["diff"] > 0:
        lines.append(f"    ANTENNADIFFAREA {areas['diff']:.4f} LAYER Metal1 ;")
    for model in MODELS:
        if areas[model] > 0:
            lines += [f"    ANTENNAMODEL {model} ;", f"      ANTENNAGATEAREA {areas[model]:.4f} LAYER Metal1 ;"]
    return lines


# cross-check against an extracted netlist

UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
VALUE = re.compile(r"([-+0-9.eE]+)([munpf]?)$")


def number(text, what):
    match = VALUE.match(text)
    if not match:
        raise AntennaError(f"unreadable {what} {text!r}")
    try:
        return float(match.group(1)) * UNITS[match.group(2)]
    except ValueError:
        raise AntennaError(f"unreadable {what} {text!r}") from None


def netlist_areas(text, cell):
    """{net: {"OXIDE1", "OXIDE2", "diff"}} in um2, from the MOS devices of one subcircuit of a flat SPICE netlist."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(start) != 1:
        raise AntennaError(f"netlist holds {len(start)} subcircuits {cell}")
    found = {}
    for line in lines[start[0] + 1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0][0].upper()
        if words[0].lower() == ".ends":
            return found
        if head in "CR":
            continue
        if head != "X" or len(words) < 6 or not DEVICE.match(words[5]):
            raise AntennaError(f"unexpected line in {cell}: {line.strip()}")
        drain, gate, source = words[1:4]
        params = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        try:
            size = {key: number(params[key], key) for key in ("w", "l", "ad", "as")}
        except KeyError as missing:
            raise AntennaError(f"device {words[0]} of {cell} has no {missing}") from None
        multiplier = number(params.get("m", "1"), "m")
        model = "OXIDE2" if DEVICE.match(words[5]).group(1) == "hv" else "OXIDE1"
        for net, key, value in ((gate, model, size["w"] * size["l"]), (drain, "diff", size["ad"]),
                                (source, "diff", size["as"])):
            entry = found.setdefault(net, {"OXIDE1": 0.0, "OXIDE2": 0.0, "diff": 0.0})
            entry[key] += multiplier * value * 1e12
    raise AntennaError(f"subcircuit {cell} has no .ends")


def lef_areas(text, cell):
    """{signal pin: {"OXIDE1", "OXIDE2", "diff"}} from the antenna statements of one LEF macro."""
    found, pin, model = {}, None, "OXIDE1"
    supplies = set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif not inside:
            continue
        elif words[:2] == ["END", cell]:
            return {name: areas for name, areas in found.items() if name not in supplies}
        elif words[:2] == ["USE", "POWER"] or words[:2] == ["USE", "GROUND"]:
            supplies.add(pin)
        elif words[:1] == ["PIN"]:
            pin, model = words[1], "OXIDE1"
            found[pin] = {"OXIDE1": 0.0, "OXIDE2": 0.0, "diff": 0.0}
        elif words[:1] == ["ANTENNAMODEL"]:
            model = words[1]
            if model not in MODELS:
                raise AntennaError(f"{cell} pin {pin}: unknown antenna model {model}")
        elif words[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]):
            if pin is None or len(words) != 5 or words[2:] != ["LAYER", "Metal1", ";"]:
                raise AntennaError(f"{cell}: unreadable antenna line {line.strip()!r}")
            key = "diff" if words[0] == "ANTENNADIFFAREA" else model
            found[pin][key] = number(words[1], words[0])
    raise AntennaError(f"LEF holds no complete macro {cell}")


def compare(lef, netlist):
    """Differences, one line each, between the LEF's areas and the netlist's on every signal pin of the LEF."""
    problems = []
    for pin in lef:
        expected = netlist.get(pin, {"OXIDE1": 0.0, "OXIDE2": 0.0, "diff": 0.0})
        for key in ("OXIDE1", "OXIDE2", "diff"):
            written, extracted = lef[pin][key], expected[key]
            if not math.isclose(written, extracted, rel_tol=TOLERANCE, abs_tol=0.0):
                problems.append(f"pin {pin} {key}: LEF {written:.4f} um2, extracted netlist {extracted:.4f} um2")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare a LEF's antenna areas with an extracted netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--extracted", required=True)
    args = parser.parse_args(argv)
    try:
        lef = lef_areas(Path(args.lef).read_text(), args.cell)
        netlist = netlist_areas(Path(args.extracted).read_text(), args.cell)
    except OSError as error:
        raise AntennaError(f"cannot read {error.filename}: {error.strerror}") from None
    problems = compare(lef, netlist)
    if problems:
        raise AntennaError(f"{args.cell}: " + "; ".join(problems))
    if not lef:
        print(f"antenna {args.cell}: no signal pins")
    for pin in lef:
        areas = ", ".join(f"{key} {lef[pin][key]:.4f}" for key in ("OXIDE1", "OXIDE2", "diff") if lef[pin][key])
        print(f"antenna {args.cell} {pin}: {areas or 'none'} um2, as in the extracted netlist")


if __name__ == "__main__":
    try:
        main()
    except AntennaError as error:
        raise SystemExit(f"antenna: {error}")
