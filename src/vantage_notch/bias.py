import math
from dataclasses import asdict, dataclass, fields

from .design import BiasDevices
from .netlist import Device, read_sized, subckt
from .transconductor import NFET, PFET

RESISTOR = "sky130_fd_pr__res_xhigh_po"
CHAINS = ("1", "2")                   # chain 1 serves Gm1, chain 2 serves Gm2 and Gm3
BOLTZMANN_OVER_Q = 8.617333262e-5     # V/K
THERMAL_MULTIPLE = 4                  # a current source keeps 4 V_T of V_DS
SEGMENT_L = 60.0                      # um, the longest res_xhigh_po body of the cell
START_COPIES = 4                      # copies of the string pair's diode against one tail branch in the start-up


@dataclass(frozen=True)
class BiasSize(BiasDevices):
    """Every device of the bias cell, with those that `vantage-notch size` derives."""
    diode_w: float             # the tail's W and L
    diode_l: float
    vcm_upper_l: float         # vcm divider from vdd
    vcm_lower_l: float
    follower_w: float          # one finger of the gm_unit pair
    follower_l: float
    follower_stack: int        # tail devices in series that carry one finger's current
    replica_w: float           # M9 of gm_unit
    replica_l: float
    ocm_l: float               # the output common-mode replica's resistor
    vgate_l: float             # each string from the replica's gate to vgate, in bodies of at most SEGMENT_L
    code0_l: float             # from vgate to code 0, likewise
    step_l: tuple              # one body from each code to the next
    middle_code: int           # the code at which M9 is tuned and the section core is held before trim

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "gm1_well":
                if value not in ("isolated", "substrate"):
                    raise ValueError(f"gm1_well must be isolated or substrate, got {value!r}")
            elif item.name == "step_l":
                if (not isinstance(value, (tuple, list)) or not value
                        or any(isinstance(l, bool) or not isinstance(l, (int, float)) or not l > 0 for l in value)):
                    raise ValueError(f"step_l must be a list of positive lengths, got {value!r}")
            elif item.name == "middle_code":
                if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < len(self.step_l) + 1:
                    raise ValueError(f"middle_code must be a code of the string, got {value!r}")
            elif item.name.endswith(("_stack", "_ratio", "_branches")):
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise ValueError(f"{item.name} must be a whole number of at least 1, got {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{item.name} must be positive, got {value!r}")
        if min(self.mirror_w, self.pair_w, self.composite_w, self.diode_w, self.string_pair_w,
               self.string_mirror_w, self.follower_w, self.replica_w) < 0.42:
            raise ValueError("every MOS width must be at least 0.42 um")

    @property
    def codes(self):
        return len(self.step_l) + 1


def bias_ports(size):
    """Ports of the bias cell: the tail bias, vcm, and for each chain vgate and the code taps of its string."""
    ports = ["vbn", "vcm"]
    for chain in CHAINS:
        ports += [f"vgate{chain}"] + [code_port(chain, index) for index in range(size.codes)]
    return tuple(ports + ["vdd", "vss"])


def code_port(chain, index):
    return f"ctrl{chain}_{index}"


def string_nodes(size, chain):
    """Nodes of one chain inside the cell: the replica's gate and source, vgate, each code tap and the string top."""
    nodes = {"rg": f"rg{chain}", "rs": f"rs{chain}", "vgate": f"vgate{chain}"}
    for index in range(size.codes):
        nodes[f"code{index}"] = code_port(chain, index)
    nodes["top"] = code_port(chain, size.codes - 1)
    return nodes


def stack(name, model, drain, gate, source, body, w, l, count):
    """count devices in series from drain to source, on one gate."""
    nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, count)] + [source]
    return [Device(f"{name}{index + 1}" if count > 1 else name, model, (nodes[index], gate, nodes[index + 1], body),
                   {"w": w, "l": l}) for index in range(count)]


def units(name, model, drain, gate, source, body, w, l, count):
    """count devices in parallel, each its own instance so that each has its own mismatch."""
    return [Device(f"{name}{chr(ord('A') + index)}" if count > 1 else name, model, (drain, gate, source, body),
                   {"w": w, "l": l}) for index in range(count)]


def segments(name, upper, lower, w, l, longest=SEGMENT_L):
    """A res_xhigh_po of length l as equal bodies in series, none longer than longest, so that a layout can fold it."""
    count = max(1, math.ceil(l / longest - 1e-9))
    nodes = [upper] + [f"{name.lower()}_{index}" for index in range(1, count)] + [lower]
    return [Device(f"{name}{index + 1}" if count > 1 else name, RESISTOR, (nodes[index], nodes[index + 1], "vss"),
                   {"w": w, "l": round(l / count, 4)}) for index in range(count)]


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
    smirror = (size.string_mirror_w, size.string_mirror_l, size.string_mirror_stack)
    devices += stack("MPS", PFET, "sgate", "sgate", "vdd", "vdd", *smirror)
    branch = stack("MPR", PFET, "spair", "sgate", "vdd", "vdd", *smirror)
    devices += branch
    current_sources.append(drain_end(branch))
    devices += units("MNR", NFET, "spair", "spair", "vss", "vss", size.string_pair_w, size.string_pair_l, 1)
    wide = units("MNS", NFET, "scas", "spair", "ssource", "vss", size.string_pair_w, size.string_pair_l,
                 size.string_pair_ratio)
    devices += wide
    current_sources.append(wide[0].name)
    # a cascode on vbn holds the wide side's drain, so that the supply does not move its V_GS
    devices.append(Device("MNC", NFET, ("sgate", "vbn", "scas", "vss"),
                          {"w": size.string_pair_w, "l": size.string_pair_l}))
    current_sources.append("MNC")
    devices += segments("RS", "ssource", "vss", size.resistor_w, size.string_resistor_l)
    # start-up: a branch of the tail reference pulls sdown high, which pulls the mirror's gate down,
    # until four copies of the pair's diode carry more than that branch; a kick through the pair alone
    # took 300 us to charge the mirror's gates
    start = stack("MSU", PFET, "sdown", "tgate", "vdd", "vdd", *mirror)
    devices += start
    devices += units("MSN", NFET, "sdown", "spair", "vss", "vss", size.string_pair_w, size.string_pair_l,
                     START_COPIES)
    devices.append(Device("MSD", NFET, ("sgate", "sdown", "vss", "vss"), {"w": 0.42, "l": 1}))

    # VCM DIVIDER
    devices += segments("RU", "vdd", "vcm", size.resistor_w, size.vcm_upper_l)
    devices += segments("RL", "vcm", "vss", size.resistor_w, size.vcm_lower_l)

    # OUTPUT COMMON-MODE REPLICA: ocm_ratio R_P from vdd carrying I0/ocm_ratio, for Gm1's chain
    devices += segments("RO", "vdd", "ocm", size.resistor_w, size.ocm_l)
    sink = stack("MO", NFET, "ocm", "vbn", "vss", "vss", size.diode_w, size.diode_l, size.ocm_stack)
    devices += sink
    current_sources.append(drain_end(sink))

    # REPLICA CHAINS
    for chain, gate in (("1", "ocm"), ("2", "vcm")):
        chain_devices, chain_sources = replica_chain(size, chain, gate)
        devices += chain_devices
        current_sources += chain_sources
    return devices, current_sources


def replica_chain(size, chain, gate):
    """A copy of a gm_unit's degeneration midpoint, with its DAC string stacked on a copy of M9.

    The follower is one finger of the pair at the pair's current density, its
    gate at the cell's input common mode. The diode copy of M9 takes one
    tail-reference branch; the string takes the string reference's current,
    which a copy of the string pair's diode returns at the diode's gate, so
    that neither current changes the follower's density.
    """
    source, gate_node = f"rs{chain}", f"rg{chain}"
    devices, sources = [], []
    devices.append(Device(f"MF{chain}", NFET, ("vdd", gate, source, "vss"),
                          {"w": size.follower_w, "l": size.follower_l}))
    finger = stack(f"MK{chain}", NFET, source, "vbn", "vss", "vss", size.diode_w, size.diode_l,
                   size.follower_stack)
    devices += finger
    sources.append(drain_end(finger))
    # returns the replica branch's current at the follower's source
    devices += units(f"MT{chain}", NFET, source, "tpair", "vss", "vss", size.pair_w, size.pair_l, 1)
    sources.append(f"MT{chain}")
    body = source if chain == "1" and size.gm1_well == "isolated" else "vss"
    devices.append(Device(f"MC{chain}", NFET, (gate_node, gate_node, source, body),
                          {"w": size.replica_w, "l": size.replica_l}))
    branch = stack(f"MR{chain}", PFET, gate_node, "tgate", "vdd", "vdd", size.mirror_w, size.mirror_l,
                   size.mirror_stack)
    devices += branch
    sources.append(drain_end(branch))
    # returns the string's current at the diode's gate
    devices += units(f"MQ{chain}", NFET, gate_node, "spair", "vss", "vss", size.string_pair_w,
                     size.string_pair_l, 1)
    sources.append(f"MQ{chain}")
    devices += string_bodies(size, chain, gate_node)
    node = code_port(chain, size.codes - 1)
    source_stack = stack(f"MP{chain}", PFET, node, "sgate", "vdd", "vdd", size.string_mirror_w,
                         size.string_mirror_l, size.string_mirror_stack)
    devices += source_stack
    sources.append(drain_end(source_stack))
    return devices, sources


def string_bodies(size, chain, bottom):
    """A chain's DAC string from the diode's gate up: vgate, code 0, then one body per step of the trim.

    The steps are graded, so each has its own length; the stretches below
    code 0 are split into bodies of at most SEGMENT_L like the cell's other
    resistors.
    """
    devices = []
    for label, upper, lower, length in (("V", f"vgate{chain}", bottom, size.vgate_l),
                                        ("C", code_port(chain, 0), f"vgate{chain}", size.code0_l)):
        count = max(1, math.ceil(length / SEGMENT_L - 1e-9))
        nodes = [lower] + [f"s{chain}{label.lower()}_{index}" for index in range(1, count)] + [upper]
        devices += [Device(f"RS{chain}_{label}{index + 1}", RESISTOR, (nodes[index + 1], nodes[index], "vss"),
                           {"w": size.resistor_w, "l": round(length / count, 4)}) for index in range(count)]
    for step, length in enumerate(size.step_l, start=1):
        devices.append(Device(f"RS{chain}_{step}", RESISTOR, (code_port(chain, step), code_port(chain, step - 1), "vss"),
                              {"w": size.resistor_w, "l": length}))
    return devices


def bias_spice(size, generator):
    """Schematic of the bias cell: tail reference with no resistor, string reference, vcm divider."""
    devices, _ = bias_devices(size)
    return subckt("bias", bias_ports(size), devices, generator)


def current_sources(size):
    return bias_devices(size)[1]


def string_source(size, chain="2"):
    """The device whose drain current is a chain's string current: the drain end of its source stack."""
    return f"MP{chain}1" if size.string_mirror_stack > 1 else f"MP{chain}"


def device_kinds(size):
    """Each MOS device's name and whether it is an nfet or a pfet."""
    return {device.name: "pfet" if device.model == PFET else "nfet"
            for device in bias_devices(size)[0] if device.model in (NFET, PFET)}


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
    def tuples(values):
        if isinstance(values.get("step_l"), list):
            values["step_l"] = tuple(values["step_l"])
        return values

    return read_sized(path, "bias", BiasSize, tuples)


def bias_lines(size):
    lines = ["", "[bias]"]
    for key, value in asdict(size).items():
        if isinstance(value, (tuple, list)):
            value = list(value)
        lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
    return lines


def rail_margins(voltages, vdd, margin):
    """How far each node sits below VDD less the margin, in volts; a negative value fails.

    voltages maps a node to its voltage; a missing or unusable value fails.
    """
    if not voltages:
        raise ValueError("no node voltages to check against the rail")
    found = {}
    for name, value in voltages.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a voltage")
        found[name] = (vdd - margin) - value
    return found
