import argparse
import re
import sys
from pathlib import Path

ORIENTATIONS = ["N", "FN", "S", "FS"]
SECTIONS = ["design", "placed", "pins", "access"]
NUMBER = r"-?\d+(?:\.\d+)?"
BBOX = re.compile(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer (\S+)")


class ChainCheckError(ValueError):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ChainCheckError(f"cannot read the {what} {path}: {error.strerror}") from None


def read_drc(path):
    """[(violation type, layer)] from the detailed router's DRC report, which is empty when clean."""
    violations = []
    current = None
    for number, line in enumerate(read_text(path, "DRC report").splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if line.startswith("violation type:"):
            if current and current[1] is None:
                raise ChainCheckError(f"{path}:{number}: violation {current[0]} has no bbox")
            current = [line.split(":", 1)[1].strip(), None]
            violations.append(current)
            continue
        if current is None or not line[0].isspace():
            raise ChainCheckError(f"{path}:{number}: cannot parse {text!r}")
        if text.startswith(("srcs:", "comment:")):
            continue
        match = BBOX.fullmatch(text)
        if not match or current[1] is not None:
            raise ChainCheckError(f"{path}:{number}: cannot parse {text!r}")
        current[1] = match.group(1)
    if current and current[1] is None:
        raise ChainCheckError(f"{path}: violation {current[0]} has no bbox")
    return [tuple(violation) for violation in violations]


def read_log(path):
    """The lines of the OpenROAD log that report an error."""
    return [line.strip() for line in read_text(path, "OpenROAD log").splitlines()
            if "[ERROR" in line or line.startswith("Error:")]


def integer(text, where):
    try:
        return int(text)
    except ValueError:
        raise ChainCheckError(f"{where}: {text!r} is not a whole number") from None


def read_access(path):
    """The access point dump of block/access.tcl, as a dict."""
    sections = {}
    current = None
    for number, line in enumerate(read_text(path, "access point dump").splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 1 and re.fullmatch(r"\[\w+\]", fields[0]):
            current = fields[0][1:-1]
            if current not in SECTIONS or current in sections:
                raise ChainCheckError(f"{where}: unexpected section {fields[0]}")
            sections[current] = []
        elif current is None:
            raise ChainCheckError(f"{where}: {line.strip()!r} stands before any section")
        else:
            sections[current].append((where, fields))
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ChainCheckError(f"{path}: no section {', '.join(f'[{name}]' for name in missing)}")

    design = {}
    for where, fields in sections["design"]:
        if len(fields) != 2 or fields[0] not in ("instances", "rows") or fields[0] in design:
            raise ChainCheckError(f"{where}: cannot parse {' '.join(fields)!r}")
        design[fields[0]] = integer(fields[1], where)
    for key in ("instances", "rows"):
        if key not in design:
            raise ChainCheckError(f"{path}: [design] gives no {key}")

    placed = {}
    for where, fields in sections["placed"]:
        if len(fields) != 3:
            raise ChainCheckError(f"{where}: cannot parse {' '.join(fields)!r}")
        master, orientation, number = fields
        if orientation in placed.get(master, {}):
            raise ChainCheckError(f"{where}: {master} in {orientation} is listed twice")
        placed.setdefault(master, {})[orientation] = integer(number, where)
    total = sum(number for orientations in placed.values() for number in orientations.values())
    if total != design["instances"]:
        raise ChainCheckError(f"{path}: [placed] holds {total} instances, [design] {design['instances']}")

    pins = {}
    for where, fields in sections["pins"]:
        if len(fields) != 2 or fields[0] not in placed:
            raise ChainCheckError(f"{where}: cannot parse {' '.join(fields)!r} as a pin of a placed master")
        pins.setdefault(fields[0], []).append(fields[1])
    if not placed or not pins:
        raise ChainCheckError(f"{path}: no placed master or no signal pin, so nothing can be judged")

    # a pin has one access class per orientation and track offset, and the least of them counts
    access = {}
    for where, fields in sections["access"]:
        if len(fields) != 5:
            raise ChainCheckError(f"{where}: cannot parse {' '.join(fields)!r}")
        master, pin, orientation, access_class, number = fields
        if pin not in pins.get(master, []) or orientation not in placed[master]:
            raise ChainCheckError(f"{where}: {master}/{pin} in {orientation} is not a placed signal pin")
        integer(access_class, where)
        found = integer(number, where)
        key = (master, pin, orientation)
        access[key] = min(access[key], found) if key in access else found

    return {"instances": design["instances"], "rows": design["rows"], "placed": placed, "pins": pins,
            "access": access}


def orientation_order(orientation):
    return (ORIENTATIONS.index(orientation) if orientation in ORIENTATIONS else len(ORIENTATIONS), orientation)


def check(drc_path, access_path, log_path):
    """(summary, problems) for one routed block."""
    problems = []
    try:
        errors = read_log(log_path)
    except ChainCheckError as error:
        problems.append(str(error))
    else:
        if any("DRT-0073" in line for line in errors):
            problems.append("openroad logged DRT-0073 (a pin without access points)")
        problems += [f"openroad logged: {line}" for line in errors if "DRT-0073" not in line]

    parts = []
    try:
        violations = read_drc(drc_path)
    except ChainCheckError as error:
        problems.append(str(error))
    else:
        parts.append(f"{len(violations)} DRC violations")
        if violations:
            kinds = sorted({f"{kind} on {layer}" for kind, layer in violations})
            problems.append(f"the router left {len(violations)} violations: {', '.join(kinds)}")

    try:
        dump = read_access(access_path)
    except ChainCheckError as error:
        problems.append(str(error))
    else:
        parts.append(f"{dump['instances']} instances in {dump['rows']} rows")
        pins = []
        for master in sorted(dump["pins"]):
            # the block must exercise every pin in every orientation that a flipped or mirrored row can give
            unplaced = [orientation for orientation in ORIENTATIONS if orientation not in dump["placed"][master]]
            if unplaced:
                problems.append(f"{master} is not placed in {', '.join(unplaced)}")
            for pin in dump["pins"][master]:
                counts = []
                for orientation in sorted(dump["placed"][master], key=orientation_order):
                    found = dump["access"].get((master, pin, orientation))
                    if found is None:
                        problems.append(f"no access point count for {master}/{pin} in {orientation}")
                    elif found < 1:
                        problems.append(f"{master}/{pin} has no access point in {orientation}")
                    counts.append(f"{orientation} {'-' if found is None else found}")
                pins.append(f"{master}/{pin} {' '.join(counts)}")
        parts.append(f"access points {'; '.join(pins)}")
    return "chain: " + (", ".join(parts) or "nothing could be read"), problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="judge a routed block from its DRC report and access point dump")
    parser.add_argument("--drc", required=True)
    parser.add_argument("--access", required=True)
    parser.add_argument("--log", required=True)
    args = parser.parse_args(argv)
    summary, problems = check(args.drc, args.access, args.log)
    print(summary)
    for problem in problems:
        print(f"chain: FAIL {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
