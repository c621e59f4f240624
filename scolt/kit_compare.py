import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import bench, convert

KIT_CELL = "sg13g2_LevelUp"
# the kit's pin of each converter port
KIT_PORTS = {"A": "i", "X": "o", "VDD": "vdd", "VDDH": "iovdd", "VSS": "vss"}


def kit_netlist():
    path = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi")
    if not path.is_file():
        raise bench.BenchError(f"the kit's I/O netlist {path} is missing")
    return path


def kit_instance(path):
    """The instance line of sg13g2_LevelUp, with its own pins put on the bench's nodes."""
    found = re.search(rf"^\.subckt\s+{KIT_CELL}\s+(.*)$", Path(path).read_text(), re.M | re.I)
    if not found:
        raise bench.BenchError(f"{path} has no .subckt {KIT_CELL}")
    pins = found.group(1).split()
    node = {kit: port.lower() for port, kit in KIT_PORTS.items()}
    if sorted(pin.lower() for pin in pins) != sorted(node):
        raise bench.BenchError(f"{KIT_CELL} has the pins {' '.join(pins)}, not {' '.join(sorted(node))}")
    return f"xdut {' '.join(node[pin.lower()] for pin in pins)} {KIT_CELL}"


def mean_delay(found):
    if found["delay_rise"] is None or found["delay_fall"] is None:
        return None
    return (found["delay_rise"] + found["delay_fall"]) / 2


def cycle_energy(found):
    return sum(found[f"energy_{supply}_{edge}"] for supply in ("vdd", "vddh") for edge in ("rise", "fall"))


def ratio(ours, kit):
    if ours is None or kit is None or not math.isfinite(ours) or not math.isfinite(kit) or kit <= 0:
        return None
    return ours / kit


def figures(context, cells, spec=None):
    spec = spec or convert.edges()
    path = kit_netlist()
    kit_context = bench.Context(context.header, path, context.folder, context.init, context.corner, context.vdd,
                                context.vddh, context.temp)
    kit = convert.edge_figures(convert.transient(kit_context, spec, KIT_CELL, kit_instance(path)), context, spec)
    printed = {"kit_tplh_ps": bench.figure(kit["delay_rise"], 1e12), "kit_tphl_ps": bench.figure(kit["delay_fall"], 1e12),
               "kit_energy_fj": bench.figure(cycle_energy(kit), 1e15),
               "kit_evdd_fj": bench.figure(kit["energy_vdd_rise"] + kit["energy_vdd_fall"], 1e15),
               "kit_evddh_fj": bench.figure(kit["energy_vddh_rise"] + kit["energy_vddh_fall"], 1e15),
               "kit_cin_ff": bench.figure((kit["capacitance_rise"] + kit["capacitance_fall"]) / 2, 1e15)}
    for cell in cells:
        ours = convert.edge_figures(convert.transient(context, spec, cell, convert.instance(context.netlist, cell)), context, spec)
        name = convert.short(cell)
        printed[f"{name}_delay_vs_kit"] = bench.figure(ratio(mean_delay(ours), mean_delay(kit)))
        printed[f"{name}_energy_vs_kit"] = bench.figure(ratio(cycle_energy(ours), cycle_energy(kit)))
        printed[f"{name}_cin_vs_kit"] = bench.figure(ratio(ours["capacitance_rise"] + ours["capacitance_fall"],
                                                           kit["capacitance_rise"] + kit["capacitance_fall"]))
    return printed


if __name__ == "__main__":
    sys.exit(bench.main(figures, "Delay and energy of the converters over the kit's sg13g2_LevelUp, pre-layout."))
