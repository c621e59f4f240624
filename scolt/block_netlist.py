import argparse
import re
import sys
from pathlib import Path

# the kit's MOSFET subcircuits; without pre_layout=0 their models add overlap and fringe capacitance of their own to
# the capacitance that Magic has already extracted (design review, finding 18)
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PRE_LAYOUT = re.compile(r"\bpre_layout\s*=\s*(\S+)", re.I)
CAPACITANCE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[fpnu]?", re.I)


class NetlistError(ValueError):
    pass


def _joined(lines):
    """(line number, text) with '+' continuations joined on."""
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.rstrip()))
    return joined


def rewrite(text, where="the netlist"):
    """(netlist, ports, MOSFET count) of a flat Magic netlist with pre_layout=0 on every MOSFET line.

    The netlist must hold one subcircuit of MOSFETs and capacitors only. Any other element, a second subcircuit, a
    MOSFET that already sets pre_layout, a capacitor whose value cannot be read, or no MOSFET at all raises.
    """
    lines = _joined(text.split("\n"))
    out, ports, count, opened, closed = [], None, 0, False, False
    for number, line in lines:
        words = line.split()
        place = f"{where}:{number}"
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if opened:
                raise NetlistError(f"{place}: a second .subckt; the block must be one flat subcircuit")
            if len(words) < 3:
                raise NetlistError(f"{place}: .subckt without ports")
            opened, ports = True, words[2:]
        elif keyword == ".ends":
            if not opened or closed:
                raise NetlistError(f"{place}: .ends without its .subckt")
            closed = True
        elif not opened or closed:
            raise NetlistError(f"{place}: {line.strip()[:60]!r} lies outside the subcircuit")
        elif keyword.startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) != 5 or terminals[-1] not in MOSFETS:
                raise NetlistError(f"{place}: {line.strip()[:60]!r} is no MOSFET of the kit (d g s b model)")
            if PRE_LAYOUT.search(line):
                raise NetlistError(f"{place}: the MOSFET already sets pre_layout")
            line = f"{line} pre_layout=0"
            count += 1
        elif keyword.startswith("c"):
            if len(words) < 4 or not CAPACITANCE.fullmatch(words[3]):
                raise NetlistError(f"{place}: {line.strip()[:60]!r} is no capacitor with a value")
        else:
            raise NetlistError(f"{place}: {line.strip()[:60]!r} is neither a MOSFET nor a capacitor")
        out.append(line)
    if not opened or not closed:
        raise NetlistError(f"{where} holds no complete .subckt")
    if not count:
        raise NetlistError(f"{where} holds no MOSFET")
    return "\n".join(out), ports, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Give every MOSFET of a flat Magic netlist pre_layout=0.")
    parser.add_argument("raw")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.raw).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {args.raw}: {error.strerror}") from None
        netlist, ports, count = rewrite(text, args.raw)
    except NetlistError as error:
        print(f"block_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(netlist)
    print(f"{args.out}: {count} MOSFETs with pre_layout=0, ports {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
