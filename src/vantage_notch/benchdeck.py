import argparse
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, ngspice
from .bias import bias_ports, bias_spice, read_bias_size
from .cmfb import NODES, cmfb_size, cmfb_spice
from .gm_in import gm_in_spice, read_gm_in_size
from .layout.cells import PairSize, pair_cc
from .restore import restore
from .transconductor import gm_unit_spice, read_size

BENCHES = Path(__file__).resolve().parents[2] / "benches"
THD_FREQUENCY = 100e3
THD_AMPLITUDE = 0.05       # volts peak, differential: 100 mVpp
THD_PERIODS = (1, 4)       # settle, then analyse the rest
THD_STEPS = 100            # per period; 500 steps over (4, 12) gave the same THD within 0.03 dB
THD_HARMONICS = range(2, 10)
CM_PASSES = 2              # the second pass already lands within a few uV
CM_TOLERANCE = 1e-3        # V, input common mode against the output's
CM_BAND = 0.05             # V, X and Y against vcm at the operating point
NOISE_TOLERANCE = 1e-3     # the device parts must add up to the total within this fraction
NOISE_PREFIX = "onoise_"   # ngspice writes onoise_ before a resistor and onoise. before a MOS device
PART_SUFFIXES = ("_thermal", "_1overf")    # a resistor's parts; a MOS device's parts follow a dot
RESTORE_PREFIX = re.compile(r"^r(restore|cancel)_(head|body)_")
SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
SIGNOFF_HELP = ("Run by signoff, it takes SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_SEED, SIGNOFF_HEADER, SIGNOFF_NETLIST "
                "and SIGNOFF_DIR from the environment, and --corner, --vdd, --seed, --netlist and --work must then be "
                "left out.")
SUPPLY_TOLERANCE_V = 1e-6
BITS = 5                        # trim bits, trim4 the MSB
# The section's nets where Newton's method starts, each with its key in the sizes file: X, Y, the load gates,
# the tail bias, the references' gates, each vctrl at the middle code, each vgate and the sources of the loops'
# error amplifiers; the loops' sensed midpoints start at X and Y. Without the bias cell's three, Newton's method
# fell back to gmin stepping at every code at tt_cold; without the vctrl pair it found at ff_cold, code 20, a
# state with taps beyond the rails that draws -117 mA, and without the vgate pair such states at one or two
# codes of most corners; without the amplifiers' sources it fell back at every code at the hot corners.
NODESETS = (("xp", "x_v"), ("xn", "x_v"), ("yp", "y_v"), ("yn", "y_v"), ("vbpx", "vbpx_v"), ("vbpy", "vbpy_v"),
            ("xcx.cm", "x_v"), ("xcy.cm", "y_v"), ("vbn", "vbn_v"), ("xbias.rg1", "rg1_v"), ("xbias.rg2", "rg2_v"),
            ("vctrl1", "vctrl1_v"), ("vctrl2", "vctrl2_v"), ("xcx.sa", "x_sources_v"), ("xcx.sb", "x_sources_v"),
            ("xcy.sa", "y_sources_v"), ("xcy.sb", "y_sources_v"), ("vgate1", "vgate1_v"), ("vgate2", "vgate2_v"))
CORE_KEYS = ("x_v", "y_v", "vbpx_v", "vbpy_v", "vbn_v", "rg1_v", "rg2_v", "vctrl1_v", "vctrl2_v", "x_sources_v",
             "y_sources_v", "vgate1_v", "vgate2_v")


class BenchError(RuntimeError):
    pass


def finished_run(folder, bench):
    """A run of a bench that is already in its folder, such as one the sizing made, read back from its log."""
    log = Path(folder) / "ngspice.log"
    if not log.exists():
        raise BenchError(f"no run of the {bench} in {folder}")
    return ngspice.Run(Path(folder), log.read_text())


# ONE RUN, FROM SIGNOFF OR FROM OPTIONS

@dataclass(frozen=True)
class Setting:
    """The corner, supply, sample, models, netlist and folder of one bench run."""
    corner: corners.Corner
    vdd: float
    seed: int | None          # a mismatch sample, or None for the corner's typical devices
    netlist: Path
    folder: Path
    header: Path | None       # signoff's model lines; None takes the corner's from the kit

    def __str__(self):
        sample = f" sample {self.seed}" if self.seed is not None else ""
        return f"{self.corner.name}{sample} at {self.vdd:g} V"

    def header_text(self):
        if self.header is not None:
            return self.header.read_text()
        return corners.header(self.corner, mismatch=self.seed is not None, seed=self.seed or 1)


def setting(options, netlist, work, environment=None):
    """One run's setting from signoff's variables when they are set, or else from the options.

    options holds corner, vdd, seed, netlist and work as typed (None when
    left out). netlist and work are the defaults of a run outside signoff, and
    the run folder is then work/CORNER or work/CORNER_sample_SEED.
    """
    environment = os.environ if environment is None else environment
    typed = {f"--{name}": getattr(options, name, None) for name in ("corner", "vdd", "seed", "netlist", "work")}
    found = [name for name in SIGNOFF_VARIABLES + ("SIGNOFF_SEED",) if name in environment]
    if found:
        given = [name for name, value in typed.items() if value is not None]
        if given:
            raise BenchError(f"{found[0]} is set, so the run is signoff's and {', '.join(given)} cannot be given")
        missing = [name for name in SIGNOFF_VARIABLES if not environment.get(name)]
        if missing:
            raise BenchError(f"signoff's variables are set in part: {', '.join(missing)} missing or empty")
        source = {"corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "seed": "SIGNOFF_SEED",
                  "netlist": "SIGNOFF_NETLIST"}
        values = {key: environment.get(name) for key, name in source.items()}
        values["seed"] = values["seed"] or None       # signoff leaves it empty outside a sample
        header = Path(environment["SIGNOFF_HEADER"])
        if not header.is_file():
            raise BenchError(f"SIGNOFF_HEADER names {header}, which is not a file")
    else:
        if typed["--corner"] is None:
            raise BenchError("--corner is needed when signoff's variables are not set")
        source = {"corner": "--corner", "vdd": "--vdd", "seed": "--seed", "netlist": "--netlist"}
        values = {key: typed[name] for key, name in source.items()}
        values["netlist"] = values["netlist"] or str(netlist)
        header = None
    corner = corner_named(values["corner"], source["corner"])
    vdd = supply(values["vdd"], source["vdd"], corner)
    seed = sample(values["seed"], source["seed"])
    path = Path(values["netlist"])
    if not path.is_file():
        raise BenchError(f"{source['netlist']} names {path}, which is not a file")
    if found:
        folder = Path(environment["SIGNOFF_DIR"])
    else:
        folder = Path(typed["--work"] or work) / (corner.name + (f"_sample_{seed}" if seed is not None else ""))
    return Setting(corner, vdd, seed, path, folder, header)


def run_options(parser, cell, work):
    """Options of a bench command that signoff runs, for a run outside signoff."""
    parser.epilog = SIGNOFF_HELP
    options = (
        ("--corner", "corner of the specification to run at"),
        ("--vdd", "supply in volts, which must be the corner's (default: the corner's)"),
        ("--seed", "mismatch sample of this seed, 1 or more (default: none)"),
        ("--netlist", f"netlist of the cell (default: cells/{cell}.spice)"),
        ("--work", f"folder of the runs (default: {work}); a run goes to CORNER or CORNER_sample_SEED inside it"),
    )
    # left out, an option stays off the namespace, so the help shows no default of None
    for name, text in options:
        parser.add_argument(name, default=argparse.SUPPRESS, help=text)


def corner_named(name, source):
    known = corners.read()
    for corner in known:
        if corner.name == name:
            return corner
    raise BenchError(f"{source} is {name!r}, not a corner of the specification "
                     f"({', '.join(corner.name for corner in known)})")


def supply(text, source, corner):
    """The run's supply, which must be the corner's, because every reference value was taken there."""
    if text is None:
        return corner.vdd
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"{source} is {text!r}, not a number of volts") from None
    if not math.isfinite(vdd) or abs(vdd - corner.vdd) > SUPPLY_TOLERANCE_V:
        raise BenchError(f"{source} is {text} V, but corner {corner.name} is at {corner.vdd:g} V")
    return vdd


def sample(text, source):
    """A mismatch seed of 1 or more, or None for no sample."""
    if text is None:
        return None
    try:
        seed = int(text)
    except ValueError:
        raise BenchError(f"{source} is {text!r}, not a whole number") from None
    if seed < 1:
        raise BenchError(f"{source} is {seed}, but a mismatch seed is 1 or more")
    return seed


# DECKS

def bit_lines(vdd):
    """Control lines that set every trim bit from the vector code."""
    lines = []
    for bit in range(BITS):
        lines += [f"let bit = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})",
                  f"let level = bit * {vdd:g}",
                  f"alter Vtrim{bit} dc = $&level"]
    return lines


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"bench template has unfilled fields {', '.join(sorted(set(left)))}")
    return text


def bias_placement(design, bias):
    """Bench fields that place the bias cell as Xbias: its ports on the bench's nets, and the nodes that start it.

    The bias cell takes its own supply, vddb, and ground; its other ports
    keep their names on the bench.
    """
    return {
        "BIAS_NODES": " ".join("vddb" if port == "vdd" else "0" if port == "vss" else port
                               for port in bias_ports(bias)),
        "NODESET": f"v(vbn)=0.75 v(xbias.rg1)={design.operating.output_cm - 0.1:g} "
                   f"v(xbias.rg2)={design.operating.core_cm - 0.05:g}",
    }


def output_cm_stand_in(size):
    """gm_in's output node as the bias cell's replica models it, at full scale: R_P carrying I0.

    R_P is the replica's resistor over ocm_ratio, and I0 flows in ocm_ratio
    branches, each a stack of ocm_stack tail devices, as the replica's one.
    """
    lines = [f"XRP vddo ocm 0 sky130_fd_pr__res_xhigh_po w={size.resistor_w:g} l={size.ocm_l / size.ocm_ratio:.6g}"]
    for branch in range(size.ocm_ratio):
        nodes = ["ocm"] + [f"i0_{branch}_{k}" for k in range(1, size.ocm_stack)] + ["0"]
        lines += [f"XI0_{branch}_{k} {nodes[k]} vbn {nodes[k + 1]} 0 sky130_fd_pr__nfet_01v8 "
                  f"w={size.diode_w:g} l={size.diode_l:g}" for k in range(size.ocm_stack)]
    return "\n".join(lines)


def output_cm_field(bias):
    """The stand-in of gm_in's output, every res_xhigh_po restored, as a bench field."""
    return restore(output_cm_stand_in(bias) + "\n").rstrip()


def core_nodeset(design, midpoints):
    """Nodesets that start X, Y and the loops' sensed midpoints at the core's common mode.

    The voltage coefficient of the kit's res_xhigh_po turns a body's
    resistance negative beyond a few hundred volts, and a restored body
    then passes no current at some tens of kilovolts. An operating point
    with a sensed midpoint that far away and its loop open also solves.
    """
    return " ".join(f"v({node})={design.operating.core_cm:g}" for node in ("xp", "xn", "yp", "yn", *midpoints))


# THE SIZES FILE'S OPERATING POINT

@dataclass(frozen=True)
class Committed:
    """What the sizes file gives at a corner: where the nets of NODESETS sit, and the currents."""
    nodes: dict                # CORE_KEYS
    tail: float                # A, one tail of a gm_unit
    bias_supply: float         # A


def committed(sizes, corner):
    try:
        data = tomllib.loads(Path(sizes).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {sizes}: {error}") from None
    core = data.get("core_operating", {}).get(corner)
    point = data.get("operating", {}).get(corner)
    if not isinstance(core, dict) or not isinstance(point, dict):
        raise BenchError(f"{sizes} holds no operating values of the section core and bias cell at {corner}")
    values = {}
    for key, table in [(key, core) for key in CORE_KEYS] + [("tail_a", point), ("supply_a", point)]:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not value > 0:
            raise BenchError(f"{sizes}: {key} at {corner} is {value!r}")
        values[key] = float(value)
    return Committed({key: values[key] for key in CORE_KEYS}, values["tail_a"], values["supply_a"])



# CELL FILES

def write_cells(size, folder, generator="vantage-notch size", bias=None):
    """Schematics of gm_unit and its pair for a size, in a folder, and of the bias cell if given.

    The bias cell is written with its res_xhigh_po restored, as every bench needs it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gm_unit.spice").write_text(gm_unit_spice(size, generator))
    (folder / "gm_unit_iso.spice").write_text(gm_unit_spice(size, generator, isolated=True))
    pair = pair_cc(PairSize(size.pair_w, size.pair_l, size.pair_fingers))
    (folder / "pair_cc.spice").write_text(pair.spice)
    if bias is not None:
        schematic = bias_spice(bias, generator)
        (folder / "bias_schematic.spice").write_text(schematic)
        (folder / "bias.spice").write_text(restore(schematic))
    return folder


def section_cells(design, sizes, folder):
    """Every cell of the section core with its res_xhigh_po restored, in one folder."""
    gm_size, bias, gm_in = read_size(sizes), read_bias_size(sizes), read_gm_in_size(sizes)
    folder = write_cells(gm_size, folder, bias=bias)
    (folder / "gm_in.spice").write_text(restore(gm_in_spice(gm_in, "vantage-notch size")))
    loops = "".join(cmfb_spice(cmfb_size(design.cmfb, gm_size, bias, node), "vantage-notch size", node)
                    for node in NODES)
    (folder / "cmfb.spice").write_text(restore(loops))
    return folder, bias, gm_in


# RESULTS

def read_wrdata(path, columns, holds):
    """The rows of a wrdata file with its header, at least three of them and each of exactly columns values."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != columns or len(data) < 3:
        raise BenchError(f"{path} holds {data.shape} values, not {holds}")
    return data


def thd_of(path, frequency, periods):
    """THD of harmonics 2 to 9 (dBc) over the whole periods after settling, from a wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the transient {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise BenchError(f"{path} holds no usable waveform")
    time, signal = data[:, 0], data[:, 1]
    start = periods[0] / frequency
    stop = periods[1] / frequency
    keep = (time >= start - 1e-15) & (time < stop - 1e-15)
    time, signal = time[keep], signal[keep]
    cycles = periods[1] - periods[0]
    points = len(time)
    if points < 64 * cycles:
        raise BenchError(f"{path}: {points} points over {cycles} periods is too coarse")
    spectrum = np.abs(np.fft.rfft(signal - signal.mean())) / points * 2
    fundamental = spectrum[cycles]
    if not fundamental > 0:
        raise BenchError(f"{path}: no fundamental")
    harmonics = {n: spectrum[n * cycles] / fundamental for n in THD_HARMONICS if n * cycles < len(spectrum)}
    if len(harmonics) != len(THD_HARMONICS):
        raise BenchError(f"{path}: the sampling reaches only harmonic {max(harmonics, default=1)}")
    total = math.sqrt(sum(value**2 for value in harmonics.values()))
    return 20 * math.log10(total), {n: 20 * math.log10(max(v, 1e-300)) for n, v in harmonics.items()}


def one_point(path):
    """Every vector of a text raw file that holds one real point, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    for index, line in enumerate(lines):
        if line.startswith(("Variables:", "Values:")):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BenchError(f"{path} has no variables")
    if header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise BenchError(f"{path} is not one real point (flags {header.get('Flags')!r}, "
                         f"points {header.get('No. Points')!r})")
    try:
        count = int(header.get("No. Variables", ""))
        start = lines.index("Values:")
    except ValueError:
        raise BenchError(f"{path} has no variable count or no values") from None
    names = [line.split()[1] for line in lines[index + 1:start] if len(line.split()) >= 2]
    fields = " ".join(lines[start + 1:]).split()
    if len(names) != count or len(fields) != count + 1 or fields[0] != "0":
        raise BenchError(f"{path}: {len(names)} names and {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    return dict(zip((name.lower() for name in names), values))


def noise_parts(path):
    """Every device's part of the output noise (V/rtHz) and the total, from the noise analysis's text raw file."""
    vectors = one_point(path)
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{path} holds no onoise_spectrum")
    contributions = {name: value for name, value in vectors.items()
                     if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    return contributions, vectors["onoise_spectrum"]


def split_noise(contributions, total, group_of, groups, owners):
    """Noise of each group, V^2/Hz, from every device's part and the group that group_of gives it.

    contributions maps each device's vector to its density (V/rtHz), with
    the parts of each device (thermal, flicker, each of a MOS device's
    noise sources) beside it, which are not counted again. The groups' sum
    must equal the total, so a device left out fails.
    """
    if not contributions:
        raise BenchError("the noise analysis gave no device parts")
    names = set(contributions)
    found = {group: 0.0 for group in groups}
    for name, density in contributions.items():
        if is_part(name, names):
            continue
        if isinstance(density, bool) or not isinstance(density, (int, float)) or not math.isfinite(density) \
                or density < 0:
            raise BenchError(f"{name}: {density!r} is not a noise density")
        group = group_of(name)
        if group is None:
            raise BenchError(f"{name} belongs to {owners}")
        found[group] += density ** 2
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) \
            or not total > 0:
        raise BenchError(f"the total output noise is {total!r}")
    summed = sum(found.values())
    if abs(summed / total ** 2 - 1) > NOISE_TOLERANCE:
        raise BenchError(f"the devices' noise adds up to {summed:.4g} V^2/Hz, the total is {total ** 2:.4g} V^2/Hz")
    return found


def is_part(name, names):
    """Whether a noise vector is a part of another vector's device."""
    if name.rpartition(".")[0] in names:
        return True
    return any(name.endswith(suffix) and name[:-len(suffix)] in names for suffix in PART_SUFFIXES)


# CHECKS

def number(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{label} is {value!r}, not a number")
    return float(value)


def check_common_modes(nodes, band=CM_BAND):
    """X and Y must sit within band of vcm; a state with a loop open is not the section's operating point."""
    for name in ("vcm", "xp", "xn", "yp", "yn"):
        value = nodes.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} is {value!r}, not a voltage")
    for pair in NODES:
        offset = (nodes[f"{pair}p"] + nodes[f"{pair}n"]) / 2 - nodes["vcm"]
        if not abs(offset) <= band:
            raise BenchError(f"the common mode of {pair.upper()} sits {offset * 1e3:+.0f} mV from vcm, "
                             f"more than {band * 1e3:g} mV, so its loop is not holding it")


@dataclass(frozen=True)
class Verdict:
    figure: float
    limit: float
    where: str
    least: bool = False        # the limit is a floor, not a ceiling

    @property
    def met(self):
        return self.figure >= self.limit if self.least else self.figure <= self.limit
