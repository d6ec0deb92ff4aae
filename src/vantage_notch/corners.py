import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/notch1m.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def kelvin(self):
        return self.temp + 273.15


def read(path=LIMITS):
    """The corners of the specification, in its order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read corners from {path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise ValueError(f"{path}: a corner lacks {key}")
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"))
        if corner.process not in PROCESSES:
            raise ValueError(f"{path}: corner {corner.name} has process {corner.process!r}")
        if corner.res not in PASSIVES or corner.cap not in PASSIVES:
            raise ValueError(f"{path}: corner {corner.name} has res {corner.res!r} and cap {corner.cap!r}")
        found.append(corner)
    if not found:
        raise ValueError(f"{path} names no corner")
    return found


def by_name(name, path=LIMITS):
    for corner in read(path):
        if corner.name == name:
            return corner
    raise ValueError(f"no corner {name!r} in {path}")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.exists():
        raise ValueError(f"no sky130 model library at {path}")
    return path


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise ValueError(f"{path} has no section {name}")
    for line in found.group(1).splitlines():
        words = line.split()
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1].strip("\"'"), words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1].strip(chr(34) + chr(39))}"
        elif line.startswith("."):
            yield line


def model_lines(corner, mismatch=False):
    """Lines that load the kit's models for a corner.

    The kit's sections pair each transistor corner with typical passives,
    so the passive parameter files are exchanged for the corner's own.
    """
    section = corner.process + ("_mm" if mismatch else "")
    lines = list(_section(kit_library(), section))
    if corner.res != "typ" or corner.cap != "typ":
        res = "nom" if corner.res == "typ" else corner.res
        cap = "nom" if corner.cap == "typ" else corner.cap
        swapped = []
        for line in lines:
            line = line.replace("parameters_res_nom", f"parameters_res_{res}")
            line = line.replace("parameters_cap_nom", f"parameters_cap_{cap}")
            line = line.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}"
                                if corner.res != "typ" else "res_typical__cap_typical")
            swapped.append(line)
        lines = swapped
    return lines


def header(corner, mismatch=False, seed=1):
    """Model, temperature and supply lines of a deck at a corner."""
    lines = model_lines(corner, mismatch)
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
