import argparse
import csv
import re
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scolt import measure

CONVERTERS = ("lsup_x1", "lsdcvs_x1")
KIT = "sg13g2_LevelUp"
FLOP = "dff_x1"
FLOPS = ("dff_x1", "dff2_x1")
KIT_FLOP = "sg13g2_dfrbp_1"
LATCHES = ("master", "slave")
DEVICE = re.compile(r"^[xm](\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+.*?\bw=([\d.]+)u?\s+l=([\d.]+)u?\b", re.I)


class DatasheetError(RuntimeError):
    pass


def read_figures(path):
    """{name: value or None} of a bench's 'name = number' lines; 'failed' is None, anything else fails."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError:
        raise DatasheetError(f"{path} was not written") from None
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({measure.NUMBER}|failed)\s*", line)
        if not match:
            raise DatasheetError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        if match.group(1) in found:
            raise DatasheetError(f"{path}: {match.group(1)} is printed twice")
        found[match.group(1)] = None if match.group(2) == "failed" else float(match.group(2))
    if not found:
        raise DatasheetError(f"{path} holds no figure")
    return found


class Run:
    """The figures of one signoff run's spec folder."""

    def __init__(self, folder, log="command.log"):
        self.folder, self.log = Path(folder), log
        self.spec = self.folder / "spec"
        try:
            with open(self.spec / "values.csv", newline="") as stream:
                self.values = list(csv.DictReader(stream))
        except OSError:
            raise DatasheetError(f"{self.spec / 'values.csv'} was not written") from None
        if not self.values or set(self.values[0]) != {"row", "where", "value", "unit", "netlist"}:
            raise DatasheetError(f"{self.spec / 'values.csv'} has no rows or other columns than signoff writes")

    def bench(self, name, point):
        return read_figures(self.spec / name / point / self.log)

    def samples(self, name, corner):
        folders = sorted(self.spec.glob(f"{name}/{corner}_sample_*"))
        return [read_figures(folder / self.log) for folder in folders]

    def points(self, name):
        return sorted(path.name for path in (self.spec / name).iterdir() if path.is_dir()) if (self.spec / name).is_dir() else []


def need(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} printed no {name}")
    return figures[name]


def number(value, digits=1):
    return "failed" if value is None else f"{value:.{digits}f}"


def table(header, rows, title=None):
    lines = [f".. list-table::{(' ' + title) if title else ''}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def condition_words(label):
    """'ss_m40c_3p6v' as 'ss, -40 C, 3.6 V'."""
    match = re.fullmatch(r"(s[fs])_(m?)(\d+)c_(\d+)p(\d+)v", label)
    if not match:
        raise DatasheetError(f"cannot read the condition {label}")
    process, minus, degrees, volts, tenths = match.groups()
    return f"{process}, {'-' if minus else ''}{degrees} C, {volts}.{tenths} V"


def converter_rows(run, corner):
    convert = run.bench("convert", corner)
    kit = run.bench("kit_compare", corner)
    rows = []
    for cell in CONVERTERS:
        short = cell.split("_")[0]
        where = f"convert at {corner}"
        energy = {supply: sum(need(convert, f"{short}_e{supply}_{edge}_fj", where) for edge in ("rise", "fall"))
                  for supply in ("vdd", "vddh")}
        rows.append([cell, number(need(convert, f"{short}_cin_ff", where), 2), number(need(convert, f"{short}_tplh_ps", where)),
                     number(need(convert, f"{short}_tphl_ps", where)), number(energy["vdd"]), number(energy["vddh"]),
                     number(need(convert, f"{short}_ivddh_low_na", where) * 1e3, 2),
                     number(need(convert, f"{short}_ivddh_high_na", where) * 1e3, 2)])
    where = f"kit_compare at {corner}"
    rows.append([f"{KIT} (pre-layout)", number(need(kit, "kit_cin_ff", where), 2), number(need(kit, "kit_tplh_ps", where)),
                 number(need(kit, "kit_tphl_ps", where)), number(need(kit, "kit_evdd_fj", where)),
                 number(need(kit, "kit_evddh_fj", where)), "not measured", "not measured"])
    return rows, convert, kit


def comparison(convert, corner):
    """One sentence on lsup_x1 against lsdcvs_x1 at a corner, as measured."""
    parts = []
    for name, label in (("tplh_ps", "rise delay"), ("tphl_ps", "fall delay"), ("energy_fj", "energy per input cycle"),
                        ("cin_ff", "input capacitance")):
        ours, reference = convert.get(f"lsup_{name}"), convert.get(f"lsdcvs_{name}")
        if ours is None or reference is None or reference == 0:
            raise DatasheetError(f"convert at {corner} has no {name} of both converters")
        change = ours / reference - 1
        parts.append(f"{label} {abs(change) * 100:.1f} % {'higher' if change > 0 else 'lower'}")
    return f"At {corner}, lsup_x1 has its " + ", ".join(parts[:-1]) + f" and {parts[-1]} than lsdcvs_x1."


def verdict(convert_by_corner):
    slower = all(convert[f"lsup_{name}"] > convert[f"lsdcvs_{name}"] for convert in convert_by_corner.values()
                 for name in ("tplh_ps", "tphl_ps"))
    costlier = all(convert["lsup_energy_fj"] > convert["lsdcvs_energy_fj"] for convert in convert_by_corner.values())
    if slower and costlier:
        return "lsup_x1 does not beat lsdcvs_x1 at either corner: it is slower on both edges and spends more energy."
    faster = all(convert[f"lsup_{name}"] < convert[f"lsdcvs_{name}"] for convert in convert_by_corner.values()
                 for name in ("tplh_ps", "tphl_ps"))
    cheaper = all(convert["lsup_energy_fj"] < convert["lsdcvs_energy_fj"] for convert in convert_by_corner.values())
    if faster and cheaper:
        return "lsup_x1 beats lsdcvs_x1 at both corners: it is faster on both edges and spends less energy."
    return "Neither converter is ahead in both delay and energy at both corners."


def connections(netlist):
    try:
        lines = Path(netlist).read_text().split("\n")
    except OSError:
        raise DatasheetError(f"cannot read {netlist}") from None
    rows = []
    for line in lines:
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, _, kind, width, length = match.groups()
            rows.append([name, kind, f"{float(width):.2f}/{float(length):.2f}", gate, drain, source])
    if not rows:
        raise DatasheetError(f"{netlist} holds no sg13 device")
    return rows


def flip_flop(run, corners, flops=FLOPS):
    """The clock energy of each flip-flop against the kit's flip-flop and dff_x1, per bit, and the retention of each
    bit, at each corner."""
    lines = ["Flip-flops", "----------", "",
             "The flop_clock bench runs a 100 MHz clock with 50 ps edges into each flip-flop and the kit's sg13g2_dfrbp_1 "
             "(RESET_B high), all extracted by ``signoff extract``, with every D held and 10 fF on every Q. Clock energy "
             "per cycle is what VDD delivers over one period, less leakage, plus VDD times the charge that the clock "
             "source delivers on its rising edge. Per bit, it is divided by the cell's bits. Each ratio is the greater "
             "of the two D levels' ratios per bit. The stretch rows hold dff_x1's to at most 0.6 and dff2_x1's to at "
             "most 0.45 of the kit's.", ""]
    rows = []
    for corner in corners:
        where = f"flop_clock at {corner}"
        figures = run.bench("flop_clock", corner)
        for cell in (*flops, KIT_FLOP):
            short = "kit" if cell == KIT_FLOP else cell
            energies = [number(need(figures, f"{short}_{name}_fj", where), 2) for name in ("d0", "d1", "mean")]
            if cell == KIT_FLOP:
                rows.append([corner, cell, *energies, energies[-1], "", ""])
            elif cell == FLOP:
                rows.append([corner, cell, *energies, energies[-1], number(need(figures, f"{FLOP}_vs_kit", where), 3), ""])
            else:
                rows.append([corner, cell, *energies, number(need(figures, f"{cell}_bit_mean_fj", where), 2),
                             number(need(figures, f"{cell}_bit_vs_kit", where), 3),
                             number(need(figures, f"{cell}_bit_vs_{FLOP}", where), 3)])
    lines += table(["corner", "cell", "D at 0 (fJ)", "D at 1 (fJ)", "mean (fJ)", "mean per bit (fJ)", "per bit to the kit",
                    f"per bit to {FLOP}"], rows)
    lines += ["The retention bench stores each value, pauses the clock for 10 us in each phase with D opposed, and "
              "draws 1 nA out of (or into) the storage node of the holding latch for 6 us. The bits of dff2_x1 store "
              "opposite values in each run. The excursions are the greatest over both stored values.", ""]
    rows = []
    for corner in corners:
        where = f"retention at {corner}"
        figures = run.bench("retention", corner)
        for cell in flops:
            bits = [(cell, f"{cell}_")]
            if cell != FLOP:
                numbers = sorted(int(found.group(1)) for name in figures if (found := re.fullmatch(rf"{cell}_bit(\d+)_holds", name)))
                if len(numbers) < 2 or numbers != list(range(len(numbers))):
                    raise DatasheetError(f"{where} printed the bits {numbers} of {cell}, and a cell of several bits needs 0, 1 and on")
                bits = [(f"{cell} bit {bit}", f"{cell}_bit{bit}_") for bit in numbers]
            for label, prefix in bits:
                holds = need(figures, f"{prefix}holds", where)
                cells = [corner, label, "failed" if holds is None else ("yes" if holds == 1 else "no")]
                for latch in LATCHES:
                    for kind in ("q", "droop"):
                        values = [need(figures, f"{prefix}{latch}_stored{stored}_{kind}_uv", where) for stored in (0, 1)]
                        cells.append("failed" if None in values else number(max(values), 2))
                rows.append(cells)
    lines += table(["corner", "cell", "holds", "Q, master pause (uV)", "master node (uV)", "Q, slave pause (uV)",
                    "slave node (uV)"], rows)
    return lines


def worst_edge(convert_by_corner, kit_by_corner):
    """{row: (ratio, corner)} of each converter's slower edge over sg13g2_LevelUp's delay on the same edge, the
    greatest over the corners."""
    found = {}
    for corner, convert in convert_by_corner.items():
        kit = kit_by_corner[corner]
        for cell in CONVERTERS:
            short = cell.split("_")[0]
            delays = {edge: need(convert, f"{short}_{edge}_ps", f"convert at {corner}") for edge in ("tplh", "tphl")}
            reference = {edge: need(kit, f"kit_{edge}_ps", f"kit_compare at {corner}") for edge in delays}
            if any(value is None or value <= 0 for value in (*delays.values(), *reference.values())):
                raise DatasheetError(f"convert and kit_compare at {corner} have no positive delay of both edges of "
                                     f"{cell} and {KIT}")
            edge = max(delays, key=lambda name: delays[name])
            ratio = delays[edge] / reference[edge]
            row = f"{short}_worst_edge_vs_kit"
            if row not in found or ratio > found[row][0]:
                found[row] = (ratio, corner)
    return found


def specification(run, limits_path, derived):
    with open(limits_path, "rb") as stream:
        limits = {row["name"]: row for row in tomllib.load(stream).get("spec", [])}
    worst = {}
    for entry in run.values:
        row = limits.get(entry["row"])
        if row is None:
            raise DatasheetError(f"values.csv names a row {entry['row']} that {limits_path} does not hold")
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"values.csv gives {entry['row']} the value {entry['value']!r}") from None
        score = value if "max" in row else -value
        if entry["row"] not in worst or score > worst[entry["row"]][0]:
            worst[entry["row"]] = (score, value, entry["where"])
    rows, used = [], []
    for name, row in limits.items():
        bound = (f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}") + f" {row.get('unit', '')}"
        stretch = " (stretch)" if row.get("stretch") else ""
        if name not in worst and name in derived and "max" in row:
            value, where = derived[name]
            rows.append([name, bound.rstrip(), f"{value:.2f}", where, ("met" if value <= row["max"] else "fails") + stretch])
            used.append(name)
            continue
        if name not in worst:
            rows.append([name, bound.rstrip(), "not measured", "", "open" + stretch])
            continue
        _, value, where = worst[name]
        met = value <= row["max"] if "max" in row else value >= row["min"]
        rows.append([name, bound.rstrip(), f"{value:.6g}", where, ("met" if met else "not met") + stretch])
    return rows, used


def write(run, run_name, netlist, limits_path, corners):
    lines = ["Datasheet", "=========", "",
             f".. generated by scolt/datasheet.py from {run_name}; edit the generator, not this file", "",
             f"Every figure below comes from {run_name}, on the netlists that ``signoff extract`` writes. The converters "
             "are measured with a 10 fF load on X and a 50 ps input slew (20 % to 80 %). Delays run from A's 50 % of VDD to X's 50 % of VDDH. "
             "Energy per input cycle is what each supply delivers over one rising and one falling edge of A, "
             "less leakage, and includes the charge of the load. The kit's sg13g2_LevelUp is simulated from the "
             "kit's I/O netlist, which has no parasitics.", ""]
    convert_by_corner, kit_by_corner = {}, {}
    for corner in corners:
        rows, convert_by_corner[corner], kit_by_corner[corner] = converter_rows(run, corner)
        lines += table(["cell", "A cap (fF)", "A to X rise (ps)", "A to X fall (ps)", "energy from VDD (fJ)",
                        "energy from VDDH (fJ)", "VDDH standby, A low (pA)", "VDDH standby, A high (pA)"], rows, corner)
    lines += ["lsup_x1 against lsdcvs_x1", "-------------------------", ""]
    lines += [" ".join(comparison(convert, corner) for corner, convert in convert_by_corner.items()) + " "
              + verdict(convert_by_corner) + " Both converters drive the same hv gate area from A, so they are compared at "
              "equal gate area, and at equal input capacitance only to within the difference above.", ""]
    typical = corners[0]
    samples = run.samples("convert", typical)
    if not samples:
        raise DatasheetError(f"the run holds no mismatch sample of convert at {typical}")
    lines += [f"Under mismatch ({len(samples)} samples at {typical}):", ""]
    rows = []
    for cell in CONVERTERS:
        short = cell.split("_")[0]
        values = {name: [sample.get(f"{short}_{name}") for sample in samples] for name in ("tplh_ps", "tphl_ps", "flips")}
        if any(value is None for group in values.values() for value in group):
            raise DatasheetError(f"a mismatch sample of convert has no figure of {cell}")
        rows.append([cell, f"{min(values['tplh_ps']):.1f} to {max(values['tplh_ps']):.1f}",
                     f"{min(values['tphl_ps']):.1f} to {max(values['tphl_ps']):.1f}",
                     f"{int(sum(values['flips']))} of {len(samples)}"])
    lines += table(["cell", "A to X rise (ps)", "A to X fall (ps)", "samples that flip within 5 ns"], rows)
    margin = run.points("flip_margin")
    if not margin:
        raise DatasheetError("the run holds no flip_margin output")
    figures = run.bench("flip_margin", margin[0])
    lines += ["Lowest VDD", "----------", "",
              "The flip_margin bench finds the lowest VDD at which each converter still switches within 5 ns of each "
              "A edge, at the sf and ss model sections, -40 C and 125 C, and VDDH of 3.0 V and 3.6 V, and then over "
              "mismatch samples at the worst of these conditions. The rows lsup_flip_margin and lsdcvs_flip_margin "
              "hold the greater figure to at most 0.95 V.", ""]
    rows = []
    for cell in CONVERTERS:
        short = cell.split("_")[0]
        where = f"flip_margin at {margin[0]}"
        conditions = {name[len(short) + 1:-len("_vdd_min_v")]: value for name, value in figures.items()
                      if re.fullmatch(rf"{short}_s[fs]_\w+_vdd_min_v", name)}
        if not conditions or None in conditions.values():
            raise DatasheetError(f"{where} has no lowest VDD for every condition of {cell}")
        worst = max(conditions, key=lambda name: conditions[name])
        rows.append([cell, number(need(figures, f"{short}_nominal_vdd_min_v", where), 4), condition_words(worst),
                     number(need(figures, f"{short}_mismatch_vdd_min_v", where), 4)
                     + f" ({int(need(figures, f'{short}_mismatch_samples', where))} samples)",
                     number(need(figures, f"{short}_vdd_min_v", where), 4)])
    lines += table(["cell", "lowest VDD over the conditions (V)", "worst condition", "under mismatch (V)", "figure (V)"], rows)
    lines += ["lsup_x1 as built", "----------------", "",
              "The proposed circuit's figure is missing from the copy of \"A Voltage Level Converter Circuit Design with "
              "Low Power Consumption\" that the project holds, so its connections are rebuilt from the text. MP5 and MP6 "
              "are read as PMOS in series paths from node A and node B to the pull-downs MN2 and MN3. The table is "
              "read from the schematic netlist.", ""]
    lines += table(["device", "type", "W/L (um)", "gate", "drain", "source"], connections(netlist))
    lines += ["At 3.3 V, MP5 and MP6 see 1.2 V on their gates with a source near VDDH, so they stay on during a "
              "transition and do not cut the cross-coupled pull-up as they would at the paper's 1.8 V and 0.8 V.", ""]
    lines += flip_flop(run, corners)
    rows, derived = specification(run, limits_path, worst_edge(convert_by_corner, kit_by_corner))
    lines += ["Specification", "-------------", ""]
    if derived:
        lines += [f"Each figure is the worst that the run recorded for its row, except for {' and '.join(derived)}, "
                  f"which signoff does not judge yet. {'Their figures are' if len(derived) > 1 else 'Its figure is'} "
                  f"taken from the converter tables above: the slower edge of the converter over {KIT}'s delay on the "
                  "same edge, at the corner where that ratio is greatest.", ""]
    lines += table(["row", "limit", "worst", "where", "status"], rows)
    return "\n".join(lines)


def wrapped(text, width=118):
    """Paragraphs wrapped to width; tables, titles, comments and blank lines as they are."""
    lines = []
    for line in text.split("\n"):
        if len(line) > width and not line.startswith((" ", "..")):
            # a number and its unit stay on one line
            joined = re.sub(r"(\d) (%|[munpf]?[VAsJF]\b|C\b)", "\\1\u00a0\\2", line)
            lines += [part.replace("\u00a0", " ") for part in
                      textwrap.wrap(joined, width, break_long_words=False, break_on_hyphens=False)]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run's figures.")
    parser.add_argument("--run", default="build/signoff/scolt")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--netlist", default="build/netlist/lsup_x1.spice")
    parser.add_argument("--limits", default="signoff/scolt.limits.toml")
    parser.add_argument("--corners", nargs="+", default=["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C"])
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--log", default="command.log", help="the name of each bench run's output")
    args = parser.parse_args(argv)
    try:
        text = write(Run(args.run, args.log), args.name, args.netlist, args.limits, args.corners)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(wrapped(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
