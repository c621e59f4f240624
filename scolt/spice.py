import dataclasses
import os
import re
import subprocess
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open|"
                    r"undefined parameter|too (few|many) parameters|singular matrix|could not find", re.I | re.M)


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()
    lib: tuple = ()

    def param(self, name):
        for key, value in self.params:
            if key.lower() == name.lower():
                return float(value)
        raise SpiceError(f"corner {self.name} has no parameter {name}")


def _load(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None


class Config:
    """The signoff configuration with its included limits: corners, supplies and the [spice] table."""

    def __init__(self, path, root=None):
        self.path = Path(path)
        self.root = Path(root) if root else self.path.resolve().parent.parent
        data = _load(self.path)
        parts = [_load(self.root / include) for include in _listed(data.get("include", []))] + [data]
        entries = {}
        for part in parts:
            for entry in part.get("corner", []):
                entries.setdefault(entry["name"], {}).update(entry)
        if not entries:
            raise SpiceError(f"{self.path} and its includes name no [[corner]]")
        self.corners = []
        for name, entry in entries.items():
            missing = [key for key in ("process", "vdd", "temp") if key not in entry]
            if missing:
                raise SpiceError(f"corner {name} has no {', '.join(missing)}")
            self.corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                       tuple(entry.get("params", {}).items()), tuple(entry.get("lib", ()))))
        # included files add up, and a key that two of them give differently is an error, as in signoff
        self.bias, self.spice = {}, {}
        for part in parts:
            for merged, table, what in ((self.bias, part.get("library", {}).get("bias", {}), "library.bias"),
                                        (self.spice, part.get("spice", {}), "spice")):
                for key, value in table.items():
                    if merged.setdefault(key, value) != value:
                        raise SpiceError(f"{self.path} and its includes give {what}.{key} twice")

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpiceError(f"{self.path} has no corner {name}")

    def supply(self, port, corner):
        """A supply port's volts: VDD is the corner's vdd, VSS is 0, and bias names the rest."""
        given = {key.upper(): value for key, value in self.bias.items()}.get(port.upper())
        if given is None:
            if port.upper() == "VDD":
                return corner.vdd
            if port.upper() == "VSS":
                return 0.0
            raise SpiceError(f"{self.path} gives no voltage for the supply {port}")
        if isinstance(given, (int, float)):
            return float(given)
        if str(given).lower() == "vdd":
            return corner.vdd
        return corner.param(str(given))


def _listed(value):
    return [value] if isinstance(value, str) else list(value)


def header(config, corner):
    """The same model, option and parameter lines that signoff puts before a cell's netlist."""
    folder = f"{os.environ['PDK_ROOT']}/{KIT}/libs.tech/ngspice/models"
    process = corner.process
    sections = [("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", "res_typ"), ("CAP", "cap_typ"),
                ("HBT", "hbt_typ"), ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections]
    lines.append(f".include {folder}/sg13g2_bondpad.lib")
    lines.append(f".option seed=1 {config.spice.get('options', '')}".rstrip())
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    lines += [f'.include "{config.root / path}"' for path in config.spice.get("include", [])]
    return "\n".join(lines) + "\n"


def spiceinit(folder, config=None):
    """A start-up file that loads the kit's compact models, and the configuration's own, on one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = sorted(Path(os.environ["PDK_ROOT"], KIT, "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SpiceError(f"no compact models (*.osdi) under $PDK_ROOT/{KIT}/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    if config:
        lines += [f"osdi '{config.root / path}'" for path in config.spice.get("osdi", [])]
        lines += [f"setcs sourcepath = ( $sourcepath '{config.root}' )", *map(str, config.spice.get("init", []))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


class Session:
    """One ngspice process in pipe mode, fed commands one group at a time, so that a search can choose each
    transient from the ones before it. Everything it prints goes to ngspice.log in its folder."""

    def __init__(self, deck, folder, init_folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(Path(init_folder).resolve()), OMP_NUM_THREADS="1")
        self.log = open(self.folder / "ngspice.log", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=environment, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise SpiceError("ngspice is not on the PATH") from None
        try:
            self.command("echo loaded")
        except SpiceError:
            self.close()
            raise

    def command(self, *lines):
        """What ngspice prints while it runs the lines; an error line or an early exit raises."""
        self.count += 1
        mark = f"@@scolt_done_{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"ngspice in {self.folder} stopped before {lines[0]!r}") from None
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(printed))
                raise SpiceError(f"ngspice in {self.folder} stopped during {lines[0]!r}")
            if line.strip() == mark:
                break
            printed.append(line)
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        if found := ERRORS.search(text):
            raise SpiceError(f"ngspice failed in {self.folder}: {found.group(0).strip()}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("set noaskquit\nquit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
        try:
            self.log.write(self.process.stdout.read())
        except (OSError, ValueError):
            pass
        code = self.process.wait()
        self.log.close()
        return code

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        code = self.close()
        if kind is None and code:
            raise SpiceError(f"ngspice in {self.folder} exited with code {code}")


def run(deck, folder, init_folder):
    """Run one deck in batch mode in its own folder; any error line in the log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(Path(init_folder).resolve()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    log = folder / "ngspice.log"
    log.write_text(done.stdout)
    found = ERRORS.search(done.stdout)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return done.stdout
