import math
import tomllib
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from .netlist import Device, subckt
from .transconductor import NFET, PFET

RESISTOR = "sky130_fd_pr__res_xhigh_po"
BIAS_PORTS = ("vbn", "istr", "vcm", "vdd", "vss")
BOLTZMANN_OVER_Q = 8.617333262e-5     # V/K
THERMAL_MULTIPLE = 4                  # a current source keeps 4 V_T of V_DS


@dataclass(frozen=True)
class BiasDevices:
    """Devices of the bias cell that are chosen, W and L in um."""
    # tail reference, no resistor
    mirror_w: float            # each PMOS of a mirror stack
    mirror_l: float
    mirror_stack: int          # PMOS in series per branch
    tail_branches: int         # mirror branches into the vbn diode
    pair_w: float              # weak-inversion pair, one unit
    pair_l: float
    pair_ratio: int            # units on the wide side
    composite_w: float         # self-cascode composite, each device
    composite_l: float
    composite_stack: int       # devices in series in each half
    diode_stack: int           # tail devices in series in the vbn diode
    # string reference over res_xhigh_po
    string_pair_w: float
    string_pair_l: float
    string_pair_ratio: int
    string_mirror_w: float
    string_mirror_l: float
    resistor_w: float          # every res_xhigh_po of the cell and of the strings
    string_resistor_l: float


@dataclass(frozen=True)
class BiasSize(BiasDevices):
    """Every device of the bias cell, with those that `vantage-notch size` derives."""
    diode_w: float             # the tail's W and L
    diode_l: float
    vcm_upper_l: float         # vcm divider from vdd
    vcm_lower_l: float

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name.endswith(("_stack", "_ratio", "_branches")):
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise ValueError(f"{item.name} must be a whole number of at least 1, got {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{item.name} must be positive, got {value!r}")
        if min(self.mirror_w, self.pair_w, self.composite_w, self.diode_w, self.string_pair_w,
               self.string_mirror_w) < 0.42:
            raise ValueError("every MOS width must be at least 0.42 um")


def stack(name, model, drain, gate, source, body, w, l, count):
    """count devices in series from drain to source, on one gate."""
    nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, count)] + [source]
    return [Device(f"{name}{index + 1}" if count > 1 else name, model, (nodes[index], gate, nodes[index + 1], body),
                   {"w": w, "l": l}) for index in range(count)]


def units(name, model, drain, gate, source, body, w, l, count):
    """count devices in parallel, each its own instance so that each has its own mismatch."""
    return [Device(f"{name}{chr(ord('A') + index)}" if count > 1 else name, model, (drain, gate, source, body),
                   {"w": w, "l": l}) for index in range(count)]


def drain_end(devices):
    """Name of the first device of a stack, the one whose V_DS the stack's saturation hangs on."""
    return devices[0].name


def bias_devices(size):
    """Devices of the bias cell, and the names of those that act as current sources."""
    size.check()
    devices, current_sources = [], []

    # TAIL REFERENCE
    mirror = (size.mirror_w, size.mirror_l, size.mirror_stack)
    devices += stack("MPT", PFET, "tgate", "tgate", "vdd", "vdd", *mirror)
    for name, drain in [("MPN", "tpair"), ("MPC", "tcas")] + [(f"MPV{chr(ord('A') + branch)}", "vbn")
                                                            for branch in range(size.tail_branches)]:
        branch = stack(name, PFET, drain, "tgate", "vdd", "vdd", *mirror)
        devices += branch
        current_sources.append(drain_end(branch))
    devices += units("MN2", NFET, "tpair", "tpair", "vss", "vss", size.pair_w, size.pair_l, 1)
    wide = units("MN1", NFET, "tgate", "tpair", "tmid", "vss", size.pair_w, size.pair_l, size.pair_ratio)
    devices += wide
    current_sources.append(wide[0].name)
    composite = (size.composite_w, size.composite_l, size.composite_stack)
    devices += stack("MCT", NFET, "tcas", "tcas", "tmid", "vss", *composite)
    devices += stack("MCB", NFET, "tmid", "tcas", "vss", "vss", *composite)
    devices += stack("MD", NFET, "vbn", "vbn", "vss", "vss", size.diode_w, size.diode_l, size.diode_stack)
    devices += [
        Device("MS1", PFET, ("tkick", "tpair", "tgate", "vdd"), {"w": 1, "l": 1}),
        Device("MS2", NFET, ("tkick", "tpair", "vss", "vss"), {"w": 0.42, "l": 8}),
        Device("MS3", NFET, ("tgate", "tkick", "vss", "vss"), {"w": 1, "l": 1}),
    ]

    # STRING REFERENCE
    smirror = (size.string_mirror_w, size.string_mirror_l, 1)
    devices += stack("MPS", PFET, "sgate", "sgate", "vdd", "vdd", *smirror)
    for name, drain in (("MPR", "spair"), ("MPO", "istr")):
        devices += stack(name, PFET, drain, "sgate", "vdd", "vdd", *smirror)
        current_sources.append(name)
    devices += units("MNR", NFET, "spair", "spair", "vss", "vss", size.string_pair_w, size.string_pair_l, 1)
    wide = units("MNS", NFET, "sgate", "spair", "ssource", "vss", size.string_pair_w, size.string_pair_l,
                 size.string_pair_ratio)
    devices += wide
    current_sources.append(wide[0].name)
    devices.append(Device("RS", RESISTOR, ("ssource", "vss", "vss"),
                          {"w": size.resistor_w, "l": size.string_resistor_l}))
    # the kick node must power up low, so MSC only holds it there and has no DC path of its own
    devices += [
        Device("MSS", PFET, ("spair", "skick", "vdd", "vdd"), {"w": 0.42, "l": 4}),
        Device("MSK", PFET, ("skick", "sgate", "vdd", "vdd"), {"w": 0.42, "l": 10}),
        Device("MSC", NFET, ("vss", "skick", "vss", "vss"), {"w": 4, "l": 4}),
    ]

    # VCM DIVIDER
    devices.append(Device("RU", RESISTOR, ("vdd", "vcm", "vss"), {"w": size.resistor_w, "l": size.vcm_upper_l}))
    devices.append(Device("RL", RESISTOR, ("vcm", "vss", "vss"), {"w": size.resistor_w, "l": size.vcm_lower_l}))
    return devices, current_sources


def bias_spice(size, generator):
    """Schematic of the bias cell: tail reference with no resistor, string reference, vcm divider."""
    devices, _ = bias_devices(size)
    return subckt("bias", BIAS_PORTS, devices, generator)


def current_sources(size):
    return bias_devices(size)[1]


def thermal_voltage(kelvin):
    return BOLTZMANN_OVER_Q * kelvin


def headroom(devices, kelvin):
    """V_DS less what each current source needs: 4 V_T, and no less than V_DSAT.

    devices maps a name to its 'vds' and 'vdsat'; the result maps each
    name to its margin in volts, and a negative margin fails.
    """
    if not devices:
        raise ValueError("no current source to check")
    floor = THERMAL_MULTIPLE * thermal_voltage(kelvin)
    margins = {}
    for name, values in devices.items():
        try:
            vds, vdsat = abs(float(values["vds"])), abs(float(values["vdsat"]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{name}: no V_DS and V_DSAT to check ({values!r})") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise ValueError(f"{name}: V_DS {vds} or V_DSAT {vdsat} is not finite")
        margins[name] = vds - max(floor, vdsat)
    return margins


def worst(margins):
    """The source with the least margin, and that margin."""
    if not margins:
        raise ValueError("no margins to compare")
    name = min(sorted(margins), key=lambda key: margins[key])
    return name, margins[name]


def read_bias_size(path):
    """The bias size that `vantage-notch size` wrote into the sizes file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        size = BiasSize(**data["bias"])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read bias sizes from {path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: [bias] is missing or has wrong keys ({error})") from None
    size.check()
    return size


def bias_lines(size):
    lines = ["", "[bias]"]
    lines += [f"{key} = {value!r}" for key, value in asdict(size).items()]
    return lines
